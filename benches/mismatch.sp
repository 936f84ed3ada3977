capspyk mismatch bench

.include fixture.spice

.control
set wr_singlescale
set wr_vecnames
alterparam code = 8
reset

* the window opens at 30 us at the earliest, because a seed that runs fast reaches its third
* cycle while the mean of iref over a cycle still moves by more than 1 %. one run covers that
* and eight intervals down to about 320 khz, and a longer one follows only if a slower seed
* needs it
let settle = 30u
tran 10n 60u 0 10n
let vh = 0.5*v(vddn)[length(v(vddn))-1]
let t_first = -1
let t_next = -1
meas tran t_first when v(xdut.out)=$&vh rise=3
meas tran t_next when v(xdut.out)=$&vh rise=5
if t_first < 0 or t_next < 0
  echo "error: code 8 gave fewer than 5 membrane cycles in 60 us"
  quit 1
end
let period = (t_next - t_first)/2
let t0 = t_first - 0.5*period
if t0 < settle
  let t0 = settle
end
let tstop = t0 + 1.2*8*period
set start = "$&t0"
if tstop > 60u
  tran 10n $&tstop 0 10n
end
let out = v(xdut.out)
let mem = v(xdut.mem)
let spike = v(spike)
let vddn = v(vddn)
let vddl = v(vddl)
let ivddn = -i(vneuron)
let ivddl = -i(vlogic)
let iref = i(viref)
wrdata wave.txt out mem spike vddn vddl ivddn ivddl iref
echo "t0 = $start" > window.txt
.endc
