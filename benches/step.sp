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
let up3 = down2 + hold
let up3_end = up3 + edge
let search_end = up3 + span
let search = search_end - 1.5*period
set down1 = "$&down1"
set down1_end = "$&down1_end"
set up2 = "$&up2"
set up2_end = "$&up2_end"
set down2 = "$&down2"
set down2_end = "$&down2_end"
set up3 = "$&up3"
set up3_end = "$&up3_end"
set search_end = "$&search_end"
set search = "$&search"
set period = "$&period"
set vh = "$&vh"
set edge = "$&edge"
set hold = "$&hold"

* run to the end of the third code 15 span
* the last falling edge goes halfway between the rise of out and the rise of spike of a late
* cycle there. the runs repeat exactly, so the whole run meets that cycle at the same time. the
* bits cross half way 0.5 ns into their edge
reset
foreach bit 0 1 2 3
  alter @vbit{$bit}[pwl] = [ 0 $high $up1 $high $up1_end 0 $down1 0 $down1_end $high $up2 $high $up2_end 0 $down2 0 $down2_end $high $up3 $high $up3_end 0 ]
end
tran 10n $search_end 0 10n
let t_out = -1
meas tran t_out when v(xdut.out)=$vh rise=1 td=$search
if t_out < $search
  echo "error: no membrane cycle in the last 1.5 periods of the third code 15 span"
  quit 1
end
let vl = 0.5*v(vddl)[length(v(vddl))-1]
let t_spike = -1
meas tran t_spike when v(spike)=$&vl rise=1 td=$&t_out
if t_spike < t_out or t_spike > t_out + $period
  echo "error: no spike rise within a period after the rise of out at $&t_out s"
  quit 1
end
let down3 = 0.5*(t_out + t_spike - $edge)
let tstop = down3 + $hold
set down3 = "$&down3"
set tstop = "$&tstop"

* whole run
* the bits take their steps as a vector, because a time written out keeps 6 digits, 1 ns at
* 180 us, and the last edge must land within 2.6 ns at fast
let points = vector(26)
let index = 0
foreach value 0 $high $up1 $high $up1_end 0 $down1 0 $down1_end $high $up2 $high $up2_end 0 $down2 0 $down2_end $high $up3 $high $up3_end 0 0 0 0 $high
  let points[index] = $value
  let index = index + 1
end
let points[22] = down3
let points[24] = down3 + $edge
reset
foreach bit 0 1 2 3
  alter @vbit{$bit}[pwl] = points
end
tran 10n $tstop 0 10n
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
echo "up3 = $up3" >> window.txt
echo "down3 = $down3" >> window.txt
.endc
