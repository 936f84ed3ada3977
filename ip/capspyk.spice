* capspyk top level

.include capspyk_wires.spice
.include capspyk_dac.spice
.include capspyk_core.spice
.include capspyk_ls.spice

.subckt capspyk iref w0 w1 w2 w3 spike vddn vddl vss
xdac iref w0 w1 w2 w3 mem vddn vss capspyk_dac
xcore mem spike out outb vddn vss capspyk_core
xls out outb spike vddl vss capspyk_ls
cwmem mem vss {cw_dac_mem}
cwvddn vddn vss {cw_top_vddn}
cwvddl vddl vss {cw_top_vddl}
.ends capspyk
