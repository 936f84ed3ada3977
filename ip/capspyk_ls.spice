* capspyk level shifter

.subckt capspyk_ls out outn foot level levelb spike vddl vss

* inputs
xmn1 mirror out foot vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ source on foot, cut off at code 0 (standby)
xmn2 level outn vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ on outn, so level falls only after out has fallen

* wilson mirror
xmp1 diode diode vddl vddl sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ twice xmp2, level charges at twice the input current
xmp2 mirror diode vddl vddl sg13_lv_pmos w=0.15u l=0.25u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ mirror unit
xmp3 level mirror diode vddl sg13_lv_pmos w=0.15u l=0.25u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ length with the most current at slow

* Keep the out input's leakage out of the mirror loop at fast: this off device supplies most of it,
* so the loop does not double it through xmp3. It is negligible against that input at slow.
xmp6 mirror vddl vddl vddl sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ leaks more than the out input at fast

* with vddn absent, out and outn are both low and the mirror would lift level on the input's
* off current. This off device is twice the input, so it matches that current at every corner.
xmn7 level vss vss vss sg13_lv_nmos w=0.6u l=1u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* output stage
xmp4 levelb level vddl vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, small load on level
xmn4a levelb level stack vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ stacked minimum, low leakage in standby
xmn4b stack level vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ stacked minimum
xmp5 spike levelb vddl vddl sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long, low leakage in standby, 1 ns edge at typical
xmn5 spike levelb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ twice minimum for the falling edge

.ends
