* small flat cell
.subckt cell iref spike vddn vss
X0 outb mem vss vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=1u
X1 mem out cap_cmim l=1.15u w=1.15u
.ends cell
