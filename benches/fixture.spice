* whole-ip fixture shared by the benches

.include ../ip/capspyk.spice

* the operating point holds the core at the bottom of a cycle, so that iref starts settled at the
* bench's own code. with mem alone held it failed at some codes at tt and slow, because reset1 and
* the regeneration loop have no defined level there.
.ic v(xdut.mem)=0 v(xdut.xcore.reset1)=0 v(xdut.out)=0 v(xdut.outb)={vdd*(1-ramp)} v(xdut.outn)={vdd*(1-ramp)}
.ic v(xdut.xcore.o1)=0 v(xdut.xcore.hold)=0

* the operating point fails to converge without shunts and a first guess of the floating nodes.
* 1e13 ohm draws at most 40 fA a node, well below the leakage that the rows judge. newton from
* the first guess failed at some codes and corners, so gmin stepping starts at once (noopiter).
.option rshunt=1e13 itl1=500 gminsteps=20 srcsteps=20 noopiter
.nodeset v(xdut.out)=0 v(xdut.outb)={vdd} v(spike)=0 v(iref)={vdd/2}
.nodeset v(xdut.outn)={vdd} v(xdut.level)=0 v(xdut.levelb)={vddl} v(xdut.xcore.boost)={vdd} v(xdut.xcore.hold)=0
.nodeset v(xdut.xcore.latch)=0 v(xdut.xcore.o1)=0 v(xdut.xcore.up4)={vddl}
.nodeset v(xdut.xcore.reset1)=0 v(xdut.xcore.reset2)=0 v(xdut.xcore.reset3)=0
.nodeset v(xdut.foot)={code > 0.5 ? 0 : vddl} v(xdut.xcore.enable0)=0 v(xdut.xcore.enable1)=0 v(xdut.xcore.enable2)=0
.nodeset v(xdut.xcore.enable3)=0 v(xdut.xcore.up1)={vddl} v(xdut.xcore.up2)={vddl} v(xdut.xcore.up3)={vddl/2}
.nodeset v(xdut.xls.mirror)={vddl} v(xdut.xls.diode)={vddl-0.3} v(xdut.xls.stack)=0
.nodeset v(xdut.xdac.source0)={vdd/2} v(xdut.xdac.source1)={vdd/2} v(xdut.xdac.source2)={vdd/2}
.nodeset v(xdut.xdac.source3)={vdd/2} v(xdut.xdac.mid0)={vdd} v(xdut.xdac.mid1)={vdd}
.nodeset v(xdut.xdac.mid2)={vdd} v(xdut.xdac.mid3)={vdd}

.param code=0 vneuron={vdd} ramp=0 tramp=1u
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}

* supplies through 1 ohm, decoupled at the pins
* a bare 1 ohm rail stalls the time step at fast, so each pin carries 1 pF of supply decoupling
vneuron neuron_source 0 pwl(0 {vneuron*(1-ramp)} {tramp} {vneuron})
rneuron neuron_source vddn 1
cneuron vddn 0 1p
vlogic logic_source 0 pwl(0 {vddl*(1-ramp)} {tramp} {vddl})
rlogic logic_source vddl 1
clogic vddl 0 1p

* reference sink with its source impedance
viref iref iref_sink 0
isink iref_sink 0 pwl(0 {1n*(1-ramp)} {tramp} 1n)
rsink iref_sink 0 5g
csink iref_sink 0 1p

* weight drivers on their own logic supply
vweight weight_supply 0 {vddl}
vbit0 bit0_source 0 {vddl*(1-bit0)}
vbit1 bit1_source 0 {vddl*(1-bit1)}
vbit2 bit2_source 0 {vddl*(1-bit2)}
vbit3 bit3_source 0 {vddl*(1-bit3)}
rbit0 bit0_source bit0_in 1k
rbit1 bit1_source bit1_in 1k
rbit2 bit2_source bit2_in 1k
rbit3 bit3_source bit3_in 1k
xweight0 w0 bit0_in weight_supply 0 sg13g2_inv_1
xweight1 w1 bit1_in weight_supply 0 sg13g2_inv_1
xweight2 w2 bit2_in weight_supply 0 sg13g2_inv_1
xweight3 w3 bit3_in weight_supply 0 sg13g2_inv_1

xdut iref w0 w1 w2 w3 spike vddn vddl 0 capspyk

* accelerator load: buffer on vddl, counted with the ip, through its own ammeter
cspike spike 0 2f
vload_supply vddl load_supply 0
xload load_out spike load_supply 0 sg13g2_buf_1
vreceiver receiver_supply 0 {vddl}
xreceiver receiver_out load_out receiver_supply 0 sg13g2_inv_1
cload load_out 0 5f
