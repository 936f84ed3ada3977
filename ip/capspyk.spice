* capspyk top level

.include capspyk_dac.spice
.include capspyk_core.spice
.include capspyk_ls.spice

.subckt capspyk iref w0 w1 w2 w3 spike vddn vddl vss
xdac iref w0 w1 w2 w3 mem vddn vss capspyk_dac
xcore mem level levelb out outb outn w0 w1 w2 w3 foot vddn vddl vss capspyk_core
xls out outn foot level levelb spike vddl vss capspyk_ls
.ends capspyk
