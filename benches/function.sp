capspyk function bench

.include fixture.spice

.control
set wr_singlescale
set wr_vecnames
alterparam code = 8
reset
tran 10n 26u 0 10n
let t0 = 6u
let out = v(xdut.out)
let mem = v(xdut.mem)
let spike = v(spike)
let vddn = v(vddn)
let vddl = v(vddl)
let ivddn = -i(vneuron)
let ivddl = -i(vlogic)
let iref = i(viref)
wrdata wave.txt out mem spike vddn vddl ivddn ivddl iref
echo "t0 = $&t0" > window.txt
.endc
