* capspyk neuron core

.subckt capspyk_core mem level out outb outn w0 w1 w2 w3 foot vddn vddl vss

* threshold inverter
xmn1 outb mem foot vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ reverse short-channel effect, twice the current of l=0.5u for the same width
xmp1 outb mem vddn vddn sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ weakest pmos length and no foot bias, trip near 0.15 v at tt; the boost does the recovery

* recovery boost
* while the level shifter holds level high, this wider pmos joins inverter 1 as mem falls,
* so outb rises in a fraction of the time that xmp1 alone would take at slow
xmpb boost mem vddn foot sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ forward foot bias, 3.5 na at slow with mem at vss
xmnb boost level outb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ gate at vddl levels, a strong switch at every corner

* output inverter
xmn2 out outb vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ reverse short-channel effect, 16 na at slow on a small gate
xmp2 out outb vddn foot sg13_lv_pmos w=0.6u l=0.25u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ sources the reset displacement current through cf

* level shifter drive
xmn4 outn out foot vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ outn rises only after out has fallen
xmp4 outn out vddn foot sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* code 0 clamp
xmnz out foot vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ foot at vddl at code 0, holds out low against xmp2

* feedback capacitor
xcf mem out cap_cmim w=1.15u l=1.15u  $ smallest legal mim (1.32 um2, 2.2 ff)

* reset path
xmn3 mem out reset1 vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ 32 na at slow; the hold path shorts it during the ramp, so its leakage does not reach mem
xms1 reset1 level reset2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ three minimum devices, lowest off current at fast
xms2 reset2 level reset3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xms3 reset3 level vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* hold path
* outb rises before out falls, so mem is held at vss through the downward kick until level falls.
* the enable is level, not spike, because its slow fall drains the channel charge of the
* switches to vss instead of into mem.
xmk mem level hold vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ off during the ramp, keeps the hold channel off mem
xmh hold outb reset2 vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ light gate on outb, still returns the kick before level falls

* code 0 cut-off
* any weight bit pulls foot to vss, which biases the pmos wells forward and grounds the sources
* of the devices that are off at code 0. at code 0 the series pmos lift foot to vddl, so neither
* the biased wells nor those devices leak in standby. they run from vddl, because from vddn they
* lift foot in microseconds at slow, and a cycle caught by the cut-off then hangs with out high.
xme0a foot w0 enable0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ two minimum devices per bit, lowest off current at fast
xme0b enable0 w0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xme1a foot w1 enable1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xme1b enable1 w1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xme2a foot w2 enable2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xme2b enable2 w2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xme3a foot w3 enable3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xme3b enable3 w3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmq0 up1 w0 vddl vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ full vddl on the gate, strong at code 0 and off while any bit is set
xmq1 up2 w1 up1 vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmq2 up3 w2 up2 vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmq3 foot w3 up3 vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends capspyk_core
