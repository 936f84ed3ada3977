capspyk function bench

.include fixture.spice

.control
set wr_singlescale
set wr_vecnames
alterparam code = 8
reset
tran 10n 40u 0 10n
let vh = 0.5*v(vddn)[length(v(vddn))-1]
let t_first = -1
let t_next = -1
meas tran t_first when v(xdut.out)=$&vh rise=3
meas tran t_next when v(xdut.out)=$&vh rise=5

* the window opens half a period before the third cycle; a neuron that gives fewer cycles is
* counted from 6 us, so that its low count is still printed
let t0 = 6u
if t_first > 0 and t_next > 0
  let t0 = t_first - 0.25*(t_next - t_first)
end
set start = "$&t0"
let tstop = t0 + 20.5u
if tstop > 40u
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
