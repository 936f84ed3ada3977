* capspyk neuron core

.subckt capspyk_core mem ack out outb vddn vss

* threshold inverter, pmos well on vss for forward body bias
xmn1 outb mem vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long enough for the halo gain at slow, small gate on mem (budget trip spread 3.3 %)
xmp1 outb mem vddn vss sg13_lv_pmos w=0.15u l=0.25u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ strongest pmos length at slow, minimum width keeps mem light

* output inverter
xmn2 out outb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ same device as mn1
xmp2 out outb vddn vss sg13_lv_pmos w=0.6u l=0.25u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ sources the reset displacement current, about 10 na at slow

* feedback capacitor
xcf mem out cap_cmim w=1.15u l=1.15u  $ smallest legal mim (1.32 um2, 2.2 fF)

* reset path
xmn3 mem out reset1 vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ 32 na at slow with out at vddn (budget reset window, 20 na needed)
xms1 reset1 ack reset2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ three minimum devices, 43 pa off at fast (budget reset window)
xms2 reset2 ack reset3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms3 reset3 ack vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends capspyk_core
