capspyk core bench

.include ../ip/capspyk_core.spice
.include ../ip/capspyk_ls.spice

* test current in place of the dac at code 15, with the dac's drains and the membrane wire
.param itest=1.5n cdac=4.3f

vsupply neuron_source 0 {vdd}
rsupply neuron_source vddn 1
vlogic logic_source 0 {vddl}
rlogic logic_source vddl 1

itest vddn mem pwl(0 0 100n 0 110n {itest})
cdac mem 0 {cdac}
crails vddn 0 10f
crailsl vddl 0 10f
xcore mem level out outb outn weight weight weight weight foot vddn 0 capspyk_core
xls out outn foot level spike vddl 0 capspyk_ls
vweight weight 0 {vddl}

* accelerator load
cspike spike 0 2f
xload load_out spike vddl 0 sg13g2_buf_1
cload load_out 0 5f

.control
set wr_singlescale
set wr_vecnames
tran 10n 25u 0 10n
let mem = v(mem)
let out = v(out)
let outb = v(outb)
let spike = v(spike)
wrdata core.txt mem out outb spike
let vh = 0.5*v(vddn)[length(v(vddn))-1]
let lh = 0.5*v(vddl)[length(v(vddl))-1]
let t_first = -1
let t_last = -1
let t_fall = -1
let t_spike = -1
meas tran t_first when v(out)=$&vh rise=3
meas tran t_last when v(out)=$&vh rise=8
meas tran t_fall when v(out)=$&vh fall=3
meas tran t_spike when v(spike)=$&lh rise=3
if t_first < 0 or t_last < 0 or t_fall < t_first or t_spike < t_first
  echo "error: fewer than 8 membrane cycles"
  quit 1
end
let period_ns = (t_last - t_first)/5*1e9
let high_ns = (t_fall - t_first)*1e9
let spike_delay_ns = (t_spike - t_first)*1e9
echo "period_ns = $&period_ns"
echo "high_ns = $&high_ns"
echo "spike_delay_ns = $&spike_delay_ns"
.endc
