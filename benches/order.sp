capspyk supply order bench

.include fixture.spice

.control
set wr_singlescale
set wr_vecnames
alterparam code = 8
alterparam ramp = 1
echo "" > window.txt

* supply timing
* the first ramp starts at 1 us rather than at 0, because a pwl that repeats its first time point
* draws a warning. 60 us after both are up gives 15 membrane cycles or more at slow
let ramp = 1u
let first = 1u
let lag = 30u
let held = 500u
let after = 60u
let neuron = @vneuron[pwl]
let neuron_level = neuron[3]
let logic_level = @vweight[dc]
set neuron_level = "$&neuron_level"
set logic_level = "$&logic_level"
set ramp = "$&ramp"
echo "ramp = $ramp" >> window.txt

* vddn held at 0 while vddl is up
* the reference sink stays at 0 with vddn, since a transistor sink cannot pull iref below ground
let top = first + ramp
set start = "$&first"
set top = "$&top"
set held = "$&held"
reset
alter @vneuron[pwl] = [ 0 0 $held 0 ]
alter @isink[pwl] = [ 0 0 $held 0 ]
alter @vlogic[pwl] = [ 0 0 $start 0 $top $logic_level ]
alter @vweight[pwl] = [ 0 0 $start 0 $top $logic_level ]
tran 10n $held 0 100n
let out = v(xdut.out)
let outb = v(xdut.outb)
let mem = v(xdut.mem)
let level = v(xdut.level)
let spike = v(spike)
let vddn = v(vddn)
let vddl = v(vddl)
let ivddn = -i(vneuron)
let ivddl = -i(vlogic)
let iref = i(viref)
wrdata wave_vddn_absent.txt out outb mem level spike vddn vddl ivddn ivddl iref
echo "vddn_absent.vddl = $start" >> window.txt

* each supply 30 us ahead of the other
* the weight drivers run from vddl like the rest of the accelerator, so the code is 0 until vddl is up
foreach lead vddl vddn
  let vddl_start = first + lag
  let vddn_start = first + lag
  let {$lead}_start = first
  let vddl_top = vddl_start + ramp
  let vddn_top = vddn_start + ramp
  let tstop = first + lag + ramp + after
  set vddl_start = "$&vddl_start"
  set vddn_start = "$&vddn_start"
  set vddl_top = "$&vddl_top"
  set vddn_top = "$&vddn_top"
  reset
  alter @vneuron[pwl] = [ 0 0 $vddn_start 0 $vddn_top $neuron_level ]
  alter @isink[pwl] = [ 0 0 $vddn_start 0 $vddn_top 1e-9 ]
  alter @vlogic[pwl] = [ 0 0 $vddl_start 0 $vddl_top $logic_level ]
  alter @vweight[pwl] = [ 0 0 $vddl_start 0 $vddl_top $logic_level ]
  tran 10n $&tstop 0 10n
  let out = v(xdut.out)
  let outb = v(xdut.outb)
  let mem = v(xdut.mem)
  let level = v(xdut.level)
  let spike = v(spike)
  let vddn = v(vddn)
  let vddl = v(vddl)
  let ivddn = -i(vneuron)
  let ivddl = -i(vlogic)
  let iref = i(viref)
  wrdata wave_{$lead}_first.txt out outb mem level spike vddn vddl ivddn ivddl iref
  echo "{$lead}_first.vddl = $vddl_start" >> window.txt
  echo "{$lead}_first.vddn = $vddn_start" >> window.txt
end
.endc
