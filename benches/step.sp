capspyk step bench

.include fixture.spice

.control
set wr_singlescale
set wr_vecnames

* code spans, 35 us at code 15 for at least 10 cycles at slow
let up1 = 25u
let down1 = 60u
let up2 = 85u
let down2 = 120u
let tstop = 145u
let edge = 1n
let up1_end = up1 + edge
let down1_end = down1 + edge
let up2_end = up2 + edge
let down2_end = down2 + edge
set up1 = "$&up1"
set down1 = "$&down1"
set up2 = "$&up2"
set down2 = "$&down2"
set up1_end = "$&up1_end"
set down1_end = "$&down1_end"
set up2_end = "$&up2_end"
set down2_end = "$&down2_end"

* bit drivers
* the fixture's bit sources are dc levels of the code parameter, which stays 0 for the operating
* point. alter turns them into steps once the deck is read, so the fixture and the other benches
* stay as they are.
let logic = @vweight[dc]
set high = "$&logic"
foreach bit 0 1 2 3
  alter @vbit{$bit}[pwl] = [ 0 $high $up1 $high $up1_end 0 $down1 0 $down1_end $high $up2 $high $up2_end 0 $down2 0 $down2_end $high ]
end

tran 10n $&tstop 0 10n
let out = v(xdut.out)
let outb = v(xdut.outb)
let mem = v(xdut.mem)
let spike = v(spike)
let vddn = v(vddn)
let vddl = v(vddl)
let iref = i(viref)
let w0 = v(w0)
let w1 = v(w1)
let w2 = v(w2)
let w3 = v(w3)
wrdata wave.txt out outb mem spike vddn vddl iref w0 w1 w2 w3
echo "up1 = $up1" > window.txt
echo "down1 = $down1" >> window.txt
echo "up2 = $up2" >> window.txt
echo "down2 = $down2" >> window.txt
.endc
