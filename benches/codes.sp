capspyk codes bench

.include fixture.spice

.control
set wr_singlescale
set wr_vecnames
echo "" > window.txt

* code 15 first, because its period and high time size every other window
alterparam code = 15
reset
tran 10n 40u 0 10n
let vh = 0.5*v(vddn)[length(v(vddn))-1]
let t_first = -1
let t_next = -1
let t_fall = -1
meas tran t_first when v(xdut.out)=$&vh rise=3
meas tran t_next when v(xdut.out)=$&vh rise=5
meas tran t_fall when v(xdut.out)=$&vh fall=3
if t_first < 0 or t_next < 0 or t_fall < t_first
  echo "error: code 15 gave fewer than 5 membrane cycles in 40 us"
  quit 1
end
let period = (t_next - t_first)/2
let high = t_fall - t_first
let t0 = t_first - 0.5*period
let tstop = t0 + 1.2*8*period
set period15 = "$&period"
set high15 = "$&high"
set start = "$&t0"
if tstop > 40u
  tran 10n $&tstop 0 10n
end
let out = v(xdut.out)
let outb = v(xdut.outb)
let mem = v(xdut.mem)
let spike = v(spike)
let vddn = v(vddn)
let vddl = v(vddl)
let ivddn = -i(vneuron)
let ivddl = -i(vlogic)
let iref = i(viref)
wrdata wave_c15.txt out outb mem spike vddn vddl ivddn ivddl iref
echo "t0_c15 = $start" >> window.txt

* codes 14 to 1: three cycles to settle, then eight intervals with a fifth to spare. the sources
* of the open bits start from the operating point near 0 v and charge to their working level in
* up to 0.4 ms / code at slow on the drawn ip, which moves the rate by up to 6 %, so no window
* opens earlier
foreach code 14 13 12 11 10 9 8 7 6 5 4 3 2 1
  alterparam code = $code
  reset
  let estimate = $high15 + ($period15 - $high15)*15/$code
  let t0 = 0.2u + 3*estimate
  let settle = 400u/$code
  if t0 < settle
    let t0 = settle
  end
  let tstop = t0 + 1.2*8*estimate
  set start = "$&t0"
  set estimate1 = "$&estimate"
  tran 10n $&tstop 0 10n
  let out = v(xdut.out)
  let outb = v(xdut.outb)
  let mem = v(xdut.mem)
  let spike = v(spike)
  let vddn = v(vddn)
  let vddl = v(vddl)
  let ivddn = -i(vneuron)
  let ivddl = -i(vlogic)
  let iref = i(viref)
  wrdata wave_c{$code}.txt out outb mem spike vddn vddl ivddn ivddl iref
  echo "t0_c{$code} = $start" >> window.txt
end

* code 0 must resolve 5 % of the code 1 rate with four cycles, so its window holds 80 code 1
* periods, measured on the code 1 run, with a quarter to spare
let vh = 0.5*v(vddn)[length(v(vddn))-1]
let t_first = -1
let t_next = -1
meas tran t_first when v(xdut.out)=$&vh rise=3
meas tran t_next when v(xdut.out)=$&vh rise=5
let period1 = $estimate1
if t_first > 0 and t_next > t_first
  let period1 = (t_next - t_first)/2
end
set code1_period = "$&period1"
alterparam code = 0
reset
let tstop = 2u + 100*$code1_period
tran 100n $&tstop
let out = v(xdut.out)
let outb = v(xdut.outb)
let mem = v(xdut.mem)
let spike = v(spike)
let vddn = v(vddn)
let vddl = v(vddl)
let ivddn = -i(vneuron)
let ivddl = -i(vlogic)
let iref = i(viref)
wrdata wave_c0.txt out outb mem spike vddn vddl ivddn ivddl iref
echo "t0_c0 = 2e-6" >> window.txt
.endc
