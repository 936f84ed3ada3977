capspyk idle bench

.include fixture.spice

.control
set wr_singlescale
set wr_vecnames
alterparam code = 0
reset

* mem leaks to its parking level over milliseconds at slow, and the window opens only once it has parked
tran 100n 12m
let out = v(xdut.out)
let mem = v(xdut.mem)
let spike = v(spike)
let vddn = v(vddn)
let vddl = v(vddl)
let ivddn = -i(vneuron)
let ivddl = -i(vlogic)
let iload = i(vload_supply)
let iref = i(viref)
wrdata wave.txt out mem spike vddn vddl ivddn ivddl iload iref
.endc
