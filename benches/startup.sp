capspyk startup bench

.include fixture.spice

.control
set wr_singlescale
set wr_vecnames
alterparam code = 15

* settled pin current from the operating point without the ramp, which the burst is judged against
reset
tran 10n 20n 0 10n
let settled = i(viref)[0]
set settled = "$&settled"
echo "iref = $settled" > settled.txt

alterparam ramp = 1
reset
tran 10n 60u 0 10n
let out = v(xdut.out)
let mem = v(xdut.mem)
let spike = v(spike)
let vddn = v(vddn)
let vddl = v(vddl)
let ivddn = -i(vneuron)
let ivddl = -i(vlogic)
let iref = i(viref)
wrdata wave.txt out mem spike vddn vddl ivddn ivddl iref
.endc
