* small flat cell
.subckt cell iref spike vddn vss
X0 outb mem vss vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=1u
X1 mem out cap_cmim l=1.15u w=1.15u
Cw0 mem vss 1.0e-15
Cw1 mem out 0.5f
Cw2 outb vss 2e-16
Cw5 outb mem 1e-16
Cw6 spike vss 4e-15
.ends cell
