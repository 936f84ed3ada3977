capspyk dac block bench

.include ../ip/capspyk_dac.spice

.param bit0=0 bit1=0 bit2=0 bit3=0 vmem=0.1 isink=1n
.param acmem=0 acref=0 csink=1p

* neuron supply
vsupply supply 0 {vdd}
rsupply supply vddn 1

* reference sink with its source impedance
* vprobe carries no bias. for the iref capacitance csink is raised to 1 f, so the sink node is an
* ac ground and vprobe alone drives the pin.
isink sink 0 {isink}
rsink sink 0 5g
csink sink 0 {csink}
vprobe iref sink dc 0 ac {acref}

* weight drivers
vwsup wsup 0 {vddl}
vin0 w0b 0 {vddl*(1-bit0)}
vin1 w1b 0 {vddl*(1-bit1)}
vin2 w2b 0 {vddl*(1-bit2)}
vin3 w3b 0 {vddl*(1-bit3)}
xinv0 w0 w0b wsup 0 sg13g2_inv_1
xinv1 w1 w1b wsup 0 sg13g2_inv_1
xinv2 w2 w2b wsup 0 sg13g2_inv_1
xinv3 w3 w3b wsup 0 sg13g2_inv_1

vmem mem 0 dc {vmem} ac {acmem}

xdac iref w0 w1 w2 w3 mem vddn 0 capspyk_dac

.control
save v(iref) v(vddn) v(mem) v(xdac.source3) i(vmem) i(vprobe)
let icode = vector(16)
let vref = 0
let vhalf = 0
let value = 0
let k = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let lsb = 0
let iref_mv = 0
let step = 0
let rise = 0
let i15_lo = 0
let i15_hi = 0
let dev_lo = 0
let dev_hi = 0
let dev_mid = 0
let i15_dev = 0
let i15_mem0 = 0
let i15_memtop = 0
let i15_memtop_mv = 0
let mem_top = 0
let i15_mem_dev = 0
let i8_base = 0
let v8_base = 0
let gm_over_id = 0
let sigma_unit = 0
let sigma8 = 0
let leak_mem0 = 0
let channel_mem0 = 0
let junction_mem0 = 0
let gate_mem0 = 0
let leak_mem150 = 0
let leak_mem020 = 0
let channel_mem020 = 0
let junction_mem020 = 0
let gate_mem020 = 0
let leak_worst = 0
let leak_memneg = 0
let two_pi_f = 2*pi*1e6
let c_mem15 = 0
let c_mem0 = 0
let c_iref15 = 0
let c_iref0 = 0

* unit size (um) and the kit's pmos mismatch coefficients, kept equal to the dac
let unit_width = 0.3
let unit_length = 0.95
let avt_pmos = 2.2e-3
let amu_pmos = 3.3e-3
let sigma_width = 4e-3

* codes at mem 0.1 v
while k < 16
  let b0 = k - 2*floor(k/2)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b2 = floor(k/4) - 2*floor(k/8)
  let b3 = floor(k/8)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  reset
  op
  let icode[k] = i(vmem)*1e12
  let vref = v(iref)
  let vhalf = v(vddn)/2
  let value = icode[k]
  echo "i_c{$&k}_pa = $&value"
  let k = k + 1
end

let lsb = icode[1]
let iref_mv = vref*1000
echo "lsb_pa = $&lsb"
echo "iref_mv = $&iref_mv"

* smallest step, codes 1 to 15
let step = 1e9
let k = 1
while k < 15
  let rise = (icode[k+1] - icode[k])/icode[k]*100
  if rise < step
    let step = rise
  end
  let k = k + 1
end
echo "min_step_pct = $&step"

* code 15 against 15 lsb at the ends of the membrane swing
alterparam vmem = -0.1
reset
op
let i15_lo = i(vmem)*1e12
alterparam vmem = $&vhalf
reset
op
let i15_hi = i(vmem)*1e12
echo "i15_lo_pa = $&i15_lo"
echo "i15_hi_pa = $&i15_hi"
let dev_lo = abs(i15_lo/(15*lsb) - 1)*100
let dev_hi = abs(i15_hi/(15*lsb) - 1)*100
let dev_mid = abs(icode[15]/(15*lsb) - 1)*100
let i15_dev = dev_lo
if dev_hi > i15_dev
  let i15_dev = dev_hi
end
if dev_mid > i15_dev
  let i15_dev = dev_mid
end
echo "i15_dev_pct = $&i15_dev"

* code 15 over mem 0 to 0.3 v
* the sweep stops 0.1 v below vddn, because at slow a membrane at 0.3 v leaves the units no drain voltage.
let mem_top = 0.3
if vhalf*2 - 0.1 < mem_top
  let mem_top = vhalf*2 - 0.1
end
dc vmem 0 $&mem_top 0.005
let i15_sweep = i(vmem)*1e12
let i15_mem0 = i15_sweep[0]
let i15_memtop = i15_sweep[length(i15_sweep) - 1]
let i15_memtop_mv = mem_top*1000
let i15_mem_dev = (vecmax(i15_sweep) - vecmin(i15_sweep))/icode[15]*100
echo "i15_mem0_pa = $&i15_mem0"
echo "i15_memtop_mv = $&i15_memtop_mv"
echo "i15_memtop_pa = $&i15_memtop"
echo "i15_mem_dev_pct = $&i15_mem_dev"

* sensitivity of code 8 to the gate voltage
alterparam bit0 = 0
alterparam bit1 = 0
alterparam bit2 = 0
alterparam bit3 = 1
alterparam vmem = 0.1
reset
op
let i8_base = i(vmem)
let v8_base = v(iref)
alterparam isink = 1.05n
reset
op
let gm_over_id = ln(i(vmem)/i8_base)/(v8_base - v(iref))
* the threshold term dominates. the width and mobility terms add about 1 % of it at 0.3 um width.
let sigma_unit = sqrt((gm_over_id*avt_pmos)^2 + amu_pmos^2)/sqrt(unit_width*unit_length)
let sigma_unit = sqrt(sigma_unit^2 + (sigma_width/unit_width)^2)
let sigma8 = sigma_unit*sqrt(1/8 + 1/10)*100
echo "gm_over_id = $&gm_over_id"
echo "sigma_code8_pct = $&sigma8"

* code 0 leakage into mem, and its parts in one bit 3 unit
* the model reports a unit's currents with source and drain swapped once mem sits above the unit
* source, so the mem side is then read from the source-side outputs.
alterparam isink = 1n
alterparam bit3 = 0
alterparam vmem = 0
reset
op
let leak_mem0 = i(vmem)*1e12
let channel_mem0 = @n.xdac.xu3a.nsg13_lv_pmos[ids]*1e15
let junction_mem0 = @n.xdac.xu3a.nsg13_lv_pmos[idb]*1e15
let gate_mem0 = -@n.xdac.xu3a.nsg13_lv_pmos[igd]*1e15
if v(mem) > v(xdac.source3)
  let channel_mem0 = -@n.xdac.xu3a.nsg13_lv_pmos[ids]*1e15
  let junction_mem0 = @n.xdac.xu3a.nsg13_lv_pmos[isb]*1e15
  let gate_mem0 = -@n.xdac.xu3a.nsg13_lv_pmos[igs]*1e15
end
echo "leak_c0_mem0_pa = $&leak_mem0"
echo "unit_channel_mem0_fa = $&channel_mem0"
echo "unit_junction_mem0_fa = $&junction_mem0"
echo "unit_gate_mem0_fa = $&gate_mem0"
alterparam vmem = 0.15
reset
op
let leak_mem150 = i(vmem)*1e12
echo "leak_c0_mem150_pa = $&leak_mem150"
alterparam vmem = 0.2
reset
op
let leak_mem020 = i(vmem)*1e12
let channel_mem020 = @n.xdac.xu3a.nsg13_lv_pmos[ids]*1e15
let junction_mem020 = @n.xdac.xu3a.nsg13_lv_pmos[idb]*1e15
let gate_mem020 = -@n.xdac.xu3a.nsg13_lv_pmos[igd]*1e15
if v(mem) > v(xdac.source3)
  let channel_mem020 = -@n.xdac.xu3a.nsg13_lv_pmos[ids]*1e15
  let junction_mem020 = @n.xdac.xu3a.nsg13_lv_pmos[isb]*1e15
  let gate_mem020 = -@n.xdac.xu3a.nsg13_lv_pmos[igs]*1e15
end
echo "leak_c0_mem020_pa = $&leak_mem020"
echo "unit_channel_mem020_fa = $&channel_mem020"
echo "unit_junction_mem020_fa = $&junction_mem020"
echo "unit_gate_mem020_fa = $&gate_mem020"

* worst code 0 leakage, either sign, over mem 0 to 0.25 v, and at -0.1 v
dc vmem 0 0.25 0.005
let leak_worst = vecmax(abs(i(vmem)))*1e12
echo "leak_c0_worst_pa = $&leak_worst"
alterparam vmem = -0.1
reset
op
let leak_memneg = i(vmem)*1e12
echo "leak_c0_memneg100_pa = $&leak_memneg"

* capacitance at mem and at iref, at 1 mhz and mem 0.1 v
alterparam vmem = 0.1
alterparam acmem = 1
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam bit3 = 1
reset
ac lin 1 1meg 1meg
let c_mem15 = -imag(i(vmem))/two_pi_f*1e15
alterparam bit0 = 0
alterparam bit1 = 0
alterparam bit2 = 0
alterparam bit3 = 0
reset
ac lin 1 1meg 1meg
let c_mem0 = -imag(i(vmem))/two_pi_f*1e15
echo "c_mem_c15_ff = $&c_mem15"
echo "c_mem_c0_ff = $&c_mem0"

alterparam acmem = 0
alterparam acref = 1
alterparam csink = 1
reset
ac lin 1 1meg 1meg
let c_iref0 = -imag(i(vprobe))/two_pi_f*1e15
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam bit3 = 1
reset
ac lin 1 1meg 1meg
let c_iref15 = -imag(i(vprobe))/two_pi_f*1e15
echo "c_iref_ff = $&c_iref15"
echo "c_iref_c0_ff = $&c_iref0"
.endc
