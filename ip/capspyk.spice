* capspyk top level

.include capspyk_dac.spice
.include capspyk_core.spice
.include capspyk_ls.spice

.subckt capspyk iref w0 w1 w2 w3 spike vddn vddl vss
xdac iref w0 w1 w2 w3 mem vddn vss capspyk_dac
xcore mem spike out outb vddn vss capspyk_core
xls out outb spike vddl vss capspyk_ls
.ends capspyk
