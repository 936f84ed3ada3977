capspyk level shifter bench

.include ../ip/capspyk_ls.spice

* neuron supply and the stand-in for the core output stage
vneuron neuron 0 {vdd}
rneuron neuron vddn 1

* The driver input is held for 230 ns so that out stays above vddn/2 for about 150 ns at slow,
* where the driver's own rise takes about 120 ns.
vdriveout driveout_src 0 pwl(0 {vdd} 200n {vdd} 220n 0 430n 0 450n {vdd}
+ 800n {vdd} 820n 0 1030n 0 1050n {vdd} 1400n {vdd} 1420n 0 1630n 0 1650n {vdd}
+ 2000n {vdd} 2020n 0 2230n 0 2250n {vdd} 8000n {vdd} 8020n 0)
vdriveoutb driveoutb_src 0 pwl(0 0 200n 0 220n {vdd} 430n {vdd} 450n 0
+ 800n 0 820n {vdd} 1030n {vdd} 1050n 0 1400n 0 1420n {vdd} 1630n {vdd} 1650n 0
+ 2000n 0 2020n {vdd} 2230n {vdd} 2250n 0 8000n 0 8020n {vdd})
rdriveout driveout_src driveout 10k
rdriveoutb driveoutb_src driveoutb 10k

xdrvoutn outdrv driveout 0 0 sg13_lv_nmos w=0.6u l=0.5u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdrvoutp outdrv driveout vddn vddn sg13_lv_pmos w=4u l=0.25u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdrvoutbn outb driveoutb 0 0 sg13_lv_nmos w=0.6u l=0.5u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdrvoutbp outb driveoutb vddn vddn sg13_lv_pmos w=4u l=0.25u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
coutdrv outdrv 0 0.5f
coutb outb 0 0.3f

* the input charge is taken from this source
vsense outdrv out 0

* logic supply
vlogic logic 0 {vddl}
rlogic logic vddl 1

xdut out outb 0 level levelb spike vddl 0 capspyk_ls

* load: kit buffer on its own supply, wire, reset enable gates of the core on level
vloadsup loadsup 0 {vddl}
xload bufout spike loadsup 0 sg13g2_buf_1
cbufout bufout 0 1f
cwire spike 0 2f
xack1 0 level 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xack2 0 level 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xack3 0 level 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

.control
save v(out) v(outb) v(spike) v(vddn) v(vddl) i(vlogic) i(vsense)
tran 0.5n 11u 0 1n

let supply_n = v(vddn)[0]
let supply_l = v(vddl)[0]
let half_n = 0.5*supply_n
let half_l = 0.5*supply_l
let low_l = 0.2*supply_l
let high_l = 0.8*supply_l
let failed = 0

* delays and edges, pulses of the train
let starts = vector(4)
let starts[0] = 200n
let starts[1] = 800n
let starts[2] = 1400n
let starts[3] = 2000n
let delay_rise_ns = -1e9
let delay_fall_ns = -1e9
let edge_rise_ns = 0
let edge_fall_ns = 0
let top_min = supply_l
let bottom_max = 0
let k = 1
while k <= 4
  let tin_rise = -1
  let tin_fall = -1
  let tout_rise = -1
  let tout_fall = -1
  let t20_rise = -1
  let t80_rise = -1
  let t20_fall = -1
  let t80_fall = -1
  meas tran tin_rise when v(out)=$&half_n rise=$&k
  meas tran tin_fall when v(out)=$&half_n fall=$&k
  meas tran tout_rise when v(spike)=$&half_l rise=$&k
  meas tran tout_fall when v(spike)=$&half_l fall=$&k
  meas tran t20_rise when v(spike)=$&low_l rise=$&k
  meas tran t80_rise when v(spike)=$&high_l rise=$&k
  meas tran t20_fall when v(spike)=$&low_l fall=$&k
  meas tran t80_fall when v(spike)=$&high_l fall=$&k
  if tin_rise < 0 or tin_fall < 0 or tout_rise < 0 or tout_fall < 0
    let failed = failed + 1
  end
  if t20_rise < 0 or t80_rise < 0 or t20_fall < 0 or t80_fall < 0
    let failed = failed + 1
  end
  let value = (tout_rise - tin_rise)*1e9
  if value > delay_rise_ns
    let delay_rise_ns = value
  end
  let value = (tout_fall - tin_fall)*1e9
  if value > delay_fall_ns
    let delay_fall_ns = value
  end
  let value = (t80_rise - t20_rise)*1e9
  if value > edge_rise_ns
    let edge_rise_ns = value
  end
  let value = (t20_fall - t80_fall)*1e9
  if value > edge_fall_ns
    let edge_fall_ns = value
  end
  let top = -1
  let window_start = tout_rise + 20n
  let window_stop = tout_fall - 20n
  meas tran top min v(spike) from=$&window_start to=$&window_stop
  if top < 0
    let failed = failed + 1
  end
  if top < top_min
    let top_min = top
  end
  let bottom = -1
  let window_start = starts[k-1] - 150n
  let window_stop = starts[k-1]
  meas tran bottom max v(spike) from=$&window_start to=$&window_stop
  if bottom < 0
    let failed = failed + 1
  end
  if bottom > bottom_max
    let bottom_max = bottom
  end
  let k = k + 1
end

* quiet stretch and held spike
let bottom = -1
let top = -1
meas tran bottom max v(spike) from=2.4u to=8u
meas tran top min v(spike) from=8.5u to=11u
let tin_held = -1
let tout_held = -1
meas tran tin_held when v(out)=$&half_n rise=1 td=7.9u
meas tran tout_held when v(spike)=$&half_l rise=1 td=7.9u
if bottom < 0 or top < 0 or tin_held < 0 or tout_held < 0
  let failed = failed + 1
end
let delay_held_ns = (tout_held - tin_held)*1e9
if bottom > bottom_max
  let bottom_max = bottom
end
if top < top_min
  let top_min = top
end
let spike_high_pct = top_min/supply_l*100
let spike_low_pct = bottom_max/supply_l*100

* full-swing pulses: up above 95 %, then back below 5 %
let spike_wave = v(spike)
let times = time
let pulses = 0
let state = 0
let n = 0
let points = length(times)
while n < points
  if times[n] > 8u
    break
  end
  if state = 0 and spike_wave[n] > 0.95*supply_l
    let state = 1
  end
  if state = 1 and spike_wave[n] < 0.05*supply_l
    let state = 0
    let pulses = pulses + 1
  end
  let n = n + 1
end
let edges_mid = 0
let n = 1
while n < points
  if times[n] > 8u
    break
  end
  if spike_wave[n-1] < half_l and spike_wave[n] >= half_l
    let edges_mid = edges_mid + 1
  end
  let n = n + 1
end
let glitches = edges_mid - pulses

* supply currents and charge
let i_standby = -1
let i_held = -1
let q_train = -1
meas tran i_standby avg i(vlogic) from=7u to=8u
meas tran i_held avg i(vlogic) from=10u to=11u
meas tran q_train integ i(vlogic) from=700n to=2500n
if i_standby = -1 or i_held = -1 or q_train = -1
  let failed = failed + 1
end
let i_standby_na = -i_standby*1e9
let i_high_na = -i_held*1e9
let q_spike_fc = (-q_train + i_standby*1800n)/3*1e15

* input charge of one rising edge on out
let q_in = -1
meas tran q_in integ i(vsense) from=790n to=1020n
if q_in = -1
  let failed = failed + 1
end
let c_in_ff = q_in/supply_n*1e15

echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_held_ns = $&delay_held_ns"
echo "edge_rise_ns = $&edge_rise_ns"
echo "edge_fall_ns = $&edge_fall_ns"
echo "spike_high_pct = $&spike_high_pct"
echo "spike_low_pct = $&spike_low_pct"
echo "pulses = $&pulses"
echo "glitches = $&glitches"
echo "i_standby_na = $&i_standby_na"
echo "i_high_na = $&i_high_na"
echo "q_spike_fc = $&q_spike_fc"
echo "c_in_ff = $&c_in_ff"
echo "meas_failed = $&failed"
.endc
