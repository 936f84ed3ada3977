capspyk layout rate bench

.include fixture.spice

.control
alterparam code = 15
reset
tran 10n 30u 0 10n
let vh = 0.5*v(vddl)[length(v(vddl))-1]
let t_first = -1
let t_last = -1
meas tran t_first when v(spike)=$&vh rise=3
meas tran t_last when v(spike)=$&vh rise=7
if t_first < 0 or t_last <= t_first
  echo "error: code 15 gave fewer than 7 spikes in 30 us"
  quit 1
end
let rate15_mhz = 4/(t_last - t_first)/1e6
print rate15_mhz
.endc
