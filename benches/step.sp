capspyk step bench

.include fixture.spice

.control
set wr_singlescale
set wr_vecnames

* code spans, 35 us at code 15 for 10 cycles at slow
let up1 = 25u
let hold = 25u
let span = 35u
let down1 = up1 + span
let edge = 1n
let late = 0.97

* bit drivers
* the fixture's bit sources are dc levels of the code parameter, which stays 0 for the operating
* point. alter turns them into steps once the deck is read, so the fixture and the other benches
* stay as they are.
let logic = @vweight[dc]
set high = "$&logic"
let up1_end = up1 + edge
set up1 = "$&up1"
set up1_end = "$&up1_end"

* first run, to the first falling edge
foreach bit 0 1 2 3
  alter @vbit{$bit}[pwl] = [ 0 $high $up1 $high $up1_end 0 ]
end
tran 10n $&down1 0 10n

* the first falling edge moves to 97 % of a period after the last cycle, late in the ramp, where
* the cut-off itself can kick mem over the trip; the second finds the cycle at any phase
let vh = 0.5*v(vddn)[length(v(vddn))-1]
let t_early = -1
let t_later = -1
let t_last = -1
meas tran t_early when v(xdut.out)=$&vh rise=5
meas tran t_later when v(xdut.out)=$&vh rise=10
meas tran t_last when v(xdut.out)=$&vh rise=last
if t_early < up1 or t_later < t_early
  echo "error: fewer than 10 membrane cycles in the first code 15 span"
  quit 1
end
let period = (t_later - t_early)/5
let start = t_last - 1.5*period
let t_before = -1
meas tran t_before when v(xdut.out)=$&vh rise=1 td=$&start
if t_before < up1 or t_before >= t_last
  echo "error: no membrane cycle before the last one of the first code 15 span"
  quit 1
end
let down1 = t_last + late*(t_last - t_before)
let down1_end = down1 + edge
let up2 = down1 + hold
let up2_end = up2 + edge
let down2 = up2 + span
let down2_end = down2 + edge
let tstop = down2 + hold
set down1 = "$&down1"
set down1_end = "$&down1_end"
set up2 = "$&up2"
set up2_end = "$&up2_end"
set down2 = "$&down2"
set down2_end = "$&down2_end"

* whole run
reset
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
