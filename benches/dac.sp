capspyk dac block bench

.include ../ip/capspyk_dac.spice

.param cw_dac_iref=0.5f cw_dac_unit0=0.1f cw_dac_unit1=0.15f cw_dac_unit2=0.25f cw_dac_unit3=0.4f cw_dac_mid=0.1f
.param bit0=0 bit1=0 bit2=0 bit3=0 vmem=0.1 isink=1n

* neuron supply
vsupply supply 0 {vdd}
rsupply supply vddn 1

* reference sink with its source impedance
isink iref 0 {isink}
rsink iref 0 5g
csink iref 0 1p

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

vmem mem 0 {vmem}

xdac iref w0 w1 w2 w3 mem vddn 0 capspyk_dac

.control
save all
let icode = vector(16)
let vref = 0
let vhalf = 0
let value = 0
let i15_lo = 0
let i15_hi = 0
let i8_base = 0
let v8_base = 0
let gm_over_id = 0
let leak0 = 0
let leak15 = 0
let lsb = 0
let iref_mv = 0
let step = 0
let rise = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let dev_lo = 0
let dev_hi = 0
let dev_mid = 0
let i15_dev = 0
let sigma_unit = 0
let sigma8 = 0

* unit gate area (um2) and pmos pelgrom coefficient (v um), kept equal to the dac
let unit_area = 4.5
let avt_pmos = 2.2e-3

* codes at mem 0.1 v
let k = 0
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

* code 15 at the ends of the membrane swing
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
let sigma_unit = avt_pmos/sqrt(unit_area)
let sigma8 = gm_over_id*sigma_unit*sqrt(1/8 + 1/10)*100
echo "gm_over_id = $&gm_over_id"
echo "sigma_code8_pct = $&sigma8"

* code 0 leakage
alterparam isink = 1n
alterparam bit3 = 0
alterparam vmem = 0
reset
op
let leak0 = i(vmem)*1e12
show n.xdac.xu3a.nsg13_lv_pmos
show n.xdac.xsw3b.nsg13_lv_nmos
show n.xdac.xsw3a.nsg13_lv_nmos
print v(xdac.source0) v(xdac.mid0) v(xdac.source3) v(xdac.mid3) v(iref) v(w0) v(w3)
echo "leak_c0_pa = $&leak0"
alterparam vmem = 0.15
reset
op
let leak15 = i(vmem)*1e12
echo "leak_c0_mem150_pa = $&leak15"
.endc
