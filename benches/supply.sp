capspyk supply bench

.include fixture.spice

.control
set wr_singlescale
set wr_vecnames
echo "" > window.txt
let t0 = 0
foreach supply 0.300 0.325 0.350 0.375 0.400
  alterparam code = 8
  alterparam vneuron = $supply
  reset
  tran 10n 40u 0 10n
  let vh = 0.5*$supply
  let t_first = -1
  let t_next = -1
  meas tran t_first when v(xdut.out)=$&vh rise=3
  meas tran t_next when v(xdut.out)=$&vh rise=5
  if t_first < 0 or t_next < 0
    echo "error: code 8 gave fewer than 5 membrane cycles in 40 us at $supply V"
    quit 1
  end
  let period = (t_next - t_first)/2
  let start = t_first - 0.5*period
  let tstop = start + 1.2*8*period
  set start = "$&start"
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
  wrdata wave_v{$supply}.txt out mem spike vddn vddl ivddn ivddl iref
  echo "t0_v{$supply} = $start" >> window.txt
end
.endc
