ls char
.param lch=1u wch=0.15u
.param ja={wch*0.34u} jp={2*(wch+0.34u)}
vg g 0 {vdd}
vdd1 d1 0 1.0
x1a d1 g m1 0 sg13_lv_nmos w={wch} l={lch} ad={ja} as={ja} pd={jp} ps={jp}
x1b m1 g 0 0 sg13_lv_nmos w={wch} l={lch} ad={ja} as={ja} pd={jp} ps={jp}
vdd2 d2 0 1.0
x2a d2 0 m2 0 sg13_lv_nmos w={wch} l={lch} ad={ja} as={ja} pd={jp} ps={jp}
x2b m2 0 0 0 sg13_lv_nmos w={wch} l={lch} ad={ja} as={ja} pd={jp} ps={jp}
vdd3 d3 0 1.0
x3a d3 0 m3 0 sg13_lv_nmos w={wch} l={lch} ad={ja} as={ja} pd={jp} ps={jp}
x3b m3 0 m4 0 sg13_lv_nmos w={wch} l={lch} ad={ja} as={ja} pd={jp} ps={jp}
x3c m4 0 0 0 sg13_lv_nmos w={wch} l={lch} ad={ja} as={ja} pd={jp} ps={jp}
vdd4 d4 0 1.0
x4a d4 g m5 0 sg13_lv_nmos w={wch} l={lch} ad={ja} as={ja} pd={jp} ps={jp}
x4b m5 g m6 0 sg13_lv_nmos w={wch} l={lch} ad={ja} as={ja} pd={jp} ps={jp}
x4c m6 g 0 0 sg13_lv_nmos w={wch} l={lch} ad={ja} as={ja} pd={jp} ps={jp}
vdd5 d5 0 1.0
x5 d5 0 0 0 sg13_lv_nmos w={wch} l={lch} ad={ja} as={ja} pd={jp} ps={jp}
vdd6 d6 0 1.0
x6 d6 g 0 0 sg13_lv_nmos w={wch} l={lch} ad={ja} as={ja} pd={jp} ps={jp}
.control
let lens = vector(6)
let lens[0] = 0.13e-6
let lens[1] = 0.25e-6
let lens[2] = 0.5e-6
let lens[3] = 1e-6
let lens[4] = 2e-6
let lens[5] = 4e-6
let k = 0
foreach tag l013 l025 l05 l1 l2 l4
  let len = lens[k]
  alterparam lch = $&len
  reset
  op
  let on2 = -i(vdd1)*1e12
  let off2 = -i(vdd2)*1e12
  let off3 = -i(vdd3)*1e12
  let on3 = -i(vdd4)*1e12
  let off1 = -i(vdd5)*1e12
  let on1 = -i(vdd6)*1e12
  echo "on1_$tag = $&on1"
  echo "on2_$tag = $&on2"
  echo "on3_$tag = $&on3"
  echo "off1_$tag = $&off1"
  echo "off2_$tag = $&off2"
  echo "off3_$tag = $&off3"
  let k = k + 1
end
.endc
