* capspyk neuron core

.subckt capspyk_core mem ack out outb vddn vss

* threshold inverter
xmn1 outb mem vss vss sg13_lv_nmos w={wn1} l={ln1} ng=1 ad={wn1*0.34u} as={wn1*0.34u} pd={2*(wn1+0.34u)} ps={2*(wn1+0.34u)}
xmp1 outb mem vddn vddn sg13_lv_pmos w={wp1} l={lp1} ng=1 ad={wp1*0.34u} as={wp1*0.34u} pd={2*(wp1+0.34u)} ps={2*(wp1+0.34u)}

* output inverter
xmn2 out outb vss vss sg13_lv_nmos w={wn2} l={ln2} ng=1 ad={wn2*0.34u} as={wn2*0.34u} pd={2*(wn2+0.34u)} ps={2*(wn2+0.34u)}
xmp2 out outb vddn vddn sg13_lv_pmos w={wp2} l={lp2} ng=1 ad={wp2*0.34u} as={wp2*0.34u} pd={2*(wp2+0.34u)} ps={2*(wp2+0.34u)}

* feedback capacitor, top plate on mem
xcf mem out cap_cmim w=1.3u l=1.3u

* reset path
xmn3 mem out r1 vss sg13_lv_nmos w={wn3} l={ln3} ng=1 ad={wn3*0.34u} as={wn3*0.34u} pd={2*(wn3+0.34u)} ps={2*(wn3+0.34u)}
xms1 r1 ack r2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms2 r2 ack r3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms3 r3 ack vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends
