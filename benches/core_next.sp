capspyk core bench, charge per cycle

.include ../ip/capspyk_wires.spice
.include ../ip/capspyk_core_next.spice
.include ../ip/capspyk_ls.spice

* test current in place of the dac, with the dac drains and membrane wire as one load
.param itest=1.5n cdac=4.3f
.csparam itest_value={itest}

vsupply neuron_source 0 {vdd}
rsupply neuron_source vddn 1
vlogic logic_source 0 {vddl}
rlogic logic_source vddl 1

itest vddn mem pwl(0 0 100n 0 110n {itest})
cdac mem 0 {cdac}
crails vddn 0 {cw_top_vddn}
crailsl vddl 0 {cw_top_vddl}
xcore mem spike out outb vddn 0 capspyk_core
xls out outb spike vddl 0 capspyk_ls

* accelerator load
cspike spike 0 2f
xload load_out spike vddl 0 sg13g2_buf_1
cload load_out 0 5f

.control
save v(mem) v(out) v(outb) v(spike) v(vddn) v(vddl) i(vsupply) i(vlogic)

* code 0, or the dac leakage alone: the membrane must park below the trip
if itest_value < 50p
  tran 10n 20u 0 10n
  let vh = 0.5*v(vddn)[length(v(vddn))-1]
  meas tran mem_park avg v(mem) from=18u to=20u
  meas tran mem_peak max v(mem) from=1u to=20u
  meas tran out_peak max v(out) from=1u to=20u
  meas tran ivddn avg i(vsupply) from=15u to=20u
  meas tran ivddl avg i(vlogic) from=15u to=20u
  let spiked = out_peak gt vh
  let standby_vddn_na = -ivddn*1e9
  let standby_vddl_na = -ivddl*1e9
  echo "mem_park = $&mem_park"
  echo "mem_peak = $&mem_peak"
  echo "spiked = $&spiked"
  echo "standby_vddn_na = $&standby_vddn_na"
  echo "standby_vddl_na = $&standby_vddl_na"
  quit 0
end

* Size the run from the current, because code 1 needs about fifteen times the time of code 15.
let tstop = 110n + 12*3f/itest_value
let tmax = tstop/40000
tran 1n $&tstop 0 $&tmax

let vh = 0.5*v(vddn)[length(v(vddn))-1]
let vlow = 0.1*v(vddn)[length(v(vddn))-1]
let vhigh = 0.9*v(vddn)[length(v(vddn))-1]
let lh = 0.5*v(vddl)[length(v(vddl))-1]
let t_first = -1
let t_last = -1
let t_fall = -1
let t_spike = -1
meas tran t_first when v(out)=$&vh rise=2
meas tran t_last when v(out)=$&vh rise=7
meas tran t_fall when v(out)=$&vh fall=2
meas tran t_spike when v(spike)=$&lh rise=2
if t_first < 0 or t_last < 0 or t_fall < t_first or t_spike < t_first
  echo "error: fewer than 7 membrane cycles"
  quit 1
end

* membrane levels of the second cycle
let t_up = -1
let t_down = -1
meas tran t_up when v(out)=$&vlow rise=2
meas tran t_down when v(out)=$&vhigh fall=2
meas tran mem_up find v(mem) at=$&t_up
meas tran mem_down find v(mem) at=$&t_down
meas tran mem_min min v(mem) from=$&t_first to=$&t_last
meas tran mem_max max v(mem) from=$&t_first to=$&t_last

* spike pulses against membrane cycles over five periods
let period = (t_last - t_first)/5
let inside = (time ge (t_first - period/4)) and (time lt (t_last - period/4))
let npoints = length(time)
let out_above = v(out) gt vh
let spike_above = v(spike) gt lh
let out_edges = (out_above[1,npoints-1] - out_above[0,npoints-2]) gt 0.5
let spike_edges = (spike_above[1,npoints-1] - spike_above[0,npoints-2]) gt 0.5
let out_count = mean(out_edges*inside[1,npoints-1])*(npoints-1)
let spike_count = mean(spike_edges*inside[1,npoints-1])*(npoints-1)
let spikes_per_cycle = spike_count/out_count

let period_ns = period*1e9
let high_ns = (t_fall - t_first)*1e9
let spike_delay_ns = (t_spike - t_first)*1e9
let q_cycle_fc = itest_value*(period - (t_fall - t_first))*1e15
let rate_mhz = 1e-6/period
echo "period_ns = $&period_ns"
echo "rate_mhz = $&rate_mhz"
echo "high_ns = $&high_ns"
echo "spike_delay_ns = $&spike_delay_ns"
echo "q_cycle_fc = $&q_cycle_fc"
echo "mem_up = $&mem_up"
echo "mem_down = $&mem_down"
echo "mem_min = $&mem_min"
echo "mem_max = $&mem_max"
echo "spikes_per_cycle = $&spikes_per_cycle"
.endc
