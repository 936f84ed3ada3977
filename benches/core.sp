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
xcore mem level levelb out outb outn weight weight weight weight foot vddn vddl 0 capspyk_core
xls out outn foot level levelb spike vddl 0 capspyk_ls
vweight weight 0 {vddl}

* starting point as in the whole-ip fixture, the core held at the bottom of a cycle
.ic v(mem)=0 v(out)=0 v(outb)={vdd} v(outn)={vdd} v(xcore.o1)=0 v(xcore.hold)=0 v(xcore.reset1)=0
.option rshunt=1e13 itl1=500 gminsteps=20 srcsteps=20 noopiter
.nodeset v(out)=0 v(outb)={vdd} v(outn)={vdd} v(level)=0 v(foot)=0 v(spike)=0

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
let vddn = v(vddn)
let vddl = v(vddl)
wrdata core.txt mem out outb spike vddn vddl
echo "t0 = 2e-6" > window.txt
.endc
