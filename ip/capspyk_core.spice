* capspyk neuron core

.subckt capspyk_core mem level levelb out outb outn w0 w1 w2 w3 foot vddn vddl vss

* threshold inverter
* its pull-down runs through xmni, so out cannot rise again until the level shifter has ended the
* last pulse (levelb high), however short the ramp
xmn1 outb mem latch vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ reverse short-channel effect, twice the current of l=0.5u for the same width
xmp1 outb mem vddn vddn sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ weakest pmos, no foot bias: static trip near 0.1 v at tt
xmni latch levelb foot vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ gate at vddl levels, a strong switch at every corner

* regeneration
xmna o1 outb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ weak against xmpa, so o1 rises early in the fall of outb, yet five times l=0.25u at slow, so o1 is back at vss before levelb rises
xmpa o1 outb vddn foot sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmnf outb o1 latch vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ off while outb is high, so the static trip stays; cut with xmn1 during the reset

* recovery boost
* while level is high, this wider pmos lifts outb as the reset stack pulls reset1 down, in a
* fraction of the time that xmp1 alone would take at slow. Its gate sits on reset1 rather than
* on mem, where it was 0.5 fF of the membrane; xmk holds mem on the stack until level has
* fallen, so an early rise of outb cannot cut the reset short.
xmpb boost reset1 vddn foot sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ forward foot bias, 3.5 na at slow with reset1 at vss
xmnb boost level outb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* output inverter
xmn2 out outb vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ 16 na at slow on a small gate; wider costs outb load at tt
xmp2 out outb vddn foot sg13_lv_pmos w=0.6u l=0.25u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ sources the reset displacement current through cf

* level shifter drive
xmn4 outn out foot vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ outn rises only after out has fallen
xmp4 outn out vddn foot sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* hold drive, level at vddn levels
* hold follows levelb, so it is up early in every reset however short the pulse on out, and
* falls only once the stack is off
xmn6 hold levelb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, since its gate at vddl leaks through the oxide: 1.1 na at fast for 0.15 x 1 um
xmp6 hold levelb vddn foot sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* code 0 clamp
xmnz out foot vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ foot near vddl at code 0, holds out low against xmp2

* feedback capacitor
xcf mem out cap_cmim w=1.15u l=1.15u  $ smallest legal mim (1.32 um2, 2.2 ff)

* reset and hold
* xmn3 resets mem while out is high. xmk keeps mem on the stack until hold falls, after level
* has fallen, so the downward kick of cf is returned. neither gate is at vddl levels, so the
* channel charge left on mem at release is small. the stack's top node tracks mem during the
* ramp, and the stack alone sets the leakage out of mem.
xmn3 mem out reset1 vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ 32 na at slow
xmk mem hold reset1 vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ 9 na at slow returns the kick; shorter injects less at release
xms1 reset1 level reset2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ three minimum devices, lowest off current at fast
xms2 reset2 level reset3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms3 reset3 level vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* Each fall of level pulls the stack nodes below vss, and reset1 then draws charge from mem
* through xmn3. The dummy gives back the charge at reset1 as levelb rises. A keeper on reset3
* would turn the stack into two devices and double its leakage spread at fast.
xmd reset1 levelb reset1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ twice xms1, taken from a sweep of the code 1 rate at fast

* code 0 cut-off
* any weight bit pulls foot to vss, which biases the pmos wells forward and grounds the sources of
* the devices that are off at code 0. At code 0 only the off current of xmql lifts foot toward
* vddl, over microseconds, and xmnk holds foot down while out is high, so a cycle whose out has
* risen still ends with its pulse and its reset.
xme0a foot w0 enable0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ two minimum devices per bit, lowest off current at fast
xme0b enable0 w0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xme1a foot w1 enable1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xme1b enable1 w1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xme2a foot w2 enable2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xme2b enable2 w2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xme3a foot w3 enable3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xme3b enable3 w3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmq0 up1 w0 vddl vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ full vddl on the gate, on at code 0 and off while any bit is set
xmq1 up2 w1 up1 vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmq2 up3 w2 up2 vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmq3 up4 w3 up3 vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmql foot vddl up4 vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ gate at vddl: its off current, about 1 na at fast, is the lift
xmnk foot out vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ 0.1 na at slow still outruns the lift

.ends capspyk_core
