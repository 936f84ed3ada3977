capspyk device sweep

.param lsweep=0.13u wdev=0.15u
.param jarea={wdev*0.34u} jperim={2*(wdev+0.34u)}

vgon gon 0 {vdd}
vgneg gneg 0 -0.2
vtop top 0 {vdd}
vp25 p25 0 {vdd-0.25}
vp30 p30 0 {vdd-0.30}
vlogic logic 0 {vddl}

* one device per bias, w = 0.15 um, l swept
vdnon dnon 0 0.2
xnon dnon gon 0 0 sg13_lv_nmos w={wdev} l={lsweep} ad={jarea} as={jarea} pd={jperim} ps={jperim}
vdnoff dnoff 0 0.2
xnoff dnoff 0 0 0 sg13_lv_nmos w={wdev} l={lsweep} ad={jarea} as={jarea} pd={jperim} ps={jperim}
vdnneg dnneg 0 0.2
xnneg dnneg gneg 0 0 sg13_lv_nmos w={wdev} l={lsweep} ad={jarea} as={jarea} pd={jperim} ps={jperim}
vdnhv dnhv 0 {vddl}
xnhv dnhv 0 0 0 sg13_lv_nmos w={wdev} l={lsweep} ad={jarea} as={jarea} pd={jperim} ps={jperim}
vdnhvon dnhvon 0 {vddl}
xnhvon dnhvon gon 0 0 sg13_lv_nmos w={wdev} l={lsweep} ad={jarea} as={jarea} pd={jperim} ps={jperim}

vdpon dpon 0 {vdd-0.15}
xpon dpon 0 top top sg13_lv_pmos w={wdev} l={lsweep} ad={jarea} as={jarea} pd={jperim} ps={jperim}
vdp25 dp25 0 {vdd-0.15}
xp25 dp25 p25 top top sg13_lv_pmos w={wdev} l={lsweep} ad={jarea} as={jarea} pd={jperim} ps={jperim}
vdp30 dp30 0 {vdd-0.15}
xp30 dp30 p30 top top sg13_lv_pmos w={wdev} l={lsweep} ad={jarea} as={jarea} pd={jperim} ps={jperim}
vdpoff dpoff 0 {vdd-0.15}
xpoff dpoff top top top sg13_lv_pmos w={wdev} l={lsweep} ad={jarea} as={jarea} pd={jperim} ps={jperim}

* pmos with the well on vss (forward body bias of vddn), as in the core
vwellon wellon 0 0
vwelloff welloff 0 0
vdpfbb dpfbb 0 {vdd-0.15}
xpfbb dpfbb 0 top wellon sg13_lv_pmos w={wdev} l={lsweep} ad={jarea} as={jarea} pd={jperim} ps={jperim}
vdpfbboff dpfbboff 0 {vdd-0.15}
xpfbboff dpfbboff top top welloff sg13_lv_pmos w={wdev} l={lsweep} ad={jarea} as={jarea} pd={jperim} ps={jperim}

* three minimum nmos in series, gates low, 0.2 v across
vdstack dstack 0 0.2
xs1 dstack 0 s1 0 sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs2 s1 0 s2 0 sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs3 s2 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* load buffer with its input low, on the logic supply
vbuf bufsup 0 {vddl}
xbuf bufout 0 bufsup 0 sg13g2_buf_1

.control
let lens = vector(6)
let lens[0] = 0.13e-6
let lens[1] = 0.25e-6
let lens[2] = 0.5e-6
let lens[3] = 1e-6
let lens[4] = 2e-6
let lens[5] = 8e-6
let k = 0
foreach tag l013 l025 l05 l1 l2 l8
  let len = lens[k]
  alterparam lsweep = $&len
  reset
  op
  let n_on = -i(vdnon)*1e12
  let n_off = -i(vdnoff)*1e12
  let n_neg = -i(vdnneg)*1e12
  let n_hv = -i(vdnhv)*1e12
  let n_hvon = -i(vdnhvon)*1e12
  let p_on = i(vdpon)*1e12
  let p_25 = i(vdp25)*1e12
  let p_30 = i(vdp30)*1e12
  let p_off = i(vdpoff)*1e12
  let p_fbb_on = i(vdpfbb)*1e12
  let p_fbb_off = i(vdpfbboff)*1e12
  let p_fbb_well = i(vwelloff)*1e12
  echo "n_on_$tag = $&n_on"
  echo "n_off_$tag = $&n_off"
  echo "n_neg_$tag = $&n_neg"
  echo "n_off_vddl_$tag = $&n_hv"
  echo "n_on_vddl_$tag = $&n_hvon"
  echo "p_on_$tag = $&p_on"
  echo "p_sg25_$tag = $&p_25"
  echo "p_sg30_$tag = $&p_30"
  echo "p_off_$tag = $&p_off"
  echo "p_fbb_on_$tag = $&p_fbb_on"
  echo "p_fbb_off_$tag = $&p_fbb_off"
  echo "p_fbb_well_$tag = $&p_fbb_well"
  let k = k + 1
end
let stack = -i(vdstack)*1e12
let buf = -i(vbuf)*1e12
echo "stack3_off_pa = $&stack"
echo "buf1_standby_pa = $&buf"
.endc
