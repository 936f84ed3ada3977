capspyk restart bench

.include fixture.spice

.control
set wr_singlescale
set wr_vecnames
alterparam code = 1
reset

* iref is still settling over this run, so the rate it gives is not the codes bench's. a seed
* whose regeneration restarts the cycle without the dac still runs several times faster
tran 10n 100u 0 10n
let out = v(xdut.out)
let outb = v(xdut.outb)
let o1 = v(xdut.xcore.o1)
let levelb = v(xdut.levelb)
let vddn = v(vddn)
let vddl = v(vddl)
wrdata wave.txt out outb o1 levelb vddn vddl
.endc
