capspyk idle bench

.include fixture.spice

.control
set wr_singlescale
set wr_vecnames
alterparam code = 0
reset
tran 100n 25u
let out = v(xdut.out)
let mem = v(xdut.mem)
let spike = v(spike)
let vddn = v(vddn)
let vddl = v(vddl)
let ivddn = -i(vneuron)
let ivddl = -i(vlogic)
let iref = i(viref)
wrdata wave.txt out mem spike vddn vddl ivddn ivddl iref
echo "t0 = 5e-6" > window.txt
.endc
