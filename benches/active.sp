capspyk active bench

.include fixture.spice

.control
set wr_singlescale
set wr_vecnames
alterparam code = 15
reset
tran 10n 40u 0 10n
let vh = 0.5*v(vddn)[length(v(vddn))-1]
let t_first = -1
let t_next = -1
meas tran t_first when v(xdut.out)=$&vh rise=3
meas tran t_next when v(xdut.out)=$&vh rise=5
if t_first < 0 or t_next < 0
  echo "error: code 15 gave fewer than 5 membrane cycles in 40 us"
  quit 1
end
let period = (t_next - t_first)/2
let t0 = t_first - 0.5*period
let tstop = t0 + 1.2*8*period
set start = "$&t0"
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
let iload = i(vload_supply)
let iref = i(viref)
wrdata wave.txt out mem spike vddn vddl ivddn ivddl iload iref
echo "t0 = $start" > window.txt
.endc
