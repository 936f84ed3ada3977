.subckt capspyk_dac iref w0 w1 w2 w3 mem vddn vss

* reference diode
xref0 iref iref vddn vddn sg13_lv_pmos w=0.3u l=0.95u ng=1 ad=0.051p as=0.102p pd=0.64u ps=1.28u  $ unit, w/l holds iref above 50 mv at slow (budget iref window, 52 mv)
xref1 iref iref vddn vddn sg13_lv_pmos w=0.3u l=0.95u ng=1 ad=0.051p as=0.102p pd=0.64u ps=1.28u  $ pairs share one drain, half each
xref2 iref iref vddn vddn sg13_lv_pmos w=0.3u l=0.95u ng=1 ad=0.051p as=0.102p pd=0.64u ps=1.28u
xref3 iref iref vddn vddn sg13_lv_pmos w=0.3u l=0.95u ng=1 ad=0.051p as=0.102p pd=0.64u ps=1.28u
xref4 iref iref vddn vddn sg13_lv_pmos w=0.3u l=0.95u ng=1 ad=0.051p as=0.102p pd=0.64u ps=1.28u
xref5 iref iref vddn vddn sg13_lv_pmos w=0.3u l=0.95u ng=1 ad=0.051p as=0.102p pd=0.64u ps=1.28u
xref6 iref iref vddn vddn sg13_lv_pmos w=0.3u l=0.95u ng=1 ad=0.051p as=0.102p pd=0.64u ps=1.28u
xref7 iref iref vddn vddn sg13_lv_pmos w=0.3u l=0.95u ng=1 ad=0.051p as=0.102p pd=0.64u ps=1.28u
xref8 iref iref vddn vddn sg13_lv_pmos w=0.3u l=0.95u ng=1 ad=0.051p as=0.102p pd=0.64u ps=1.28u
xref9 iref iref vddn vddn sg13_lv_pmos w=0.3u l=0.95u ng=1 ad=0.051p as=0.102p pd=0.64u ps=1.28u

* bit 0 unit
xu0a mem iref source0 vddn sg13_lv_pmos w=0.3u l=0.95u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ narrow, since mem capacitance and leakage scale with w (budget dac mismatch 6.0 %)

* bit 1 units
xu1a mem iref source1 vddn sg13_lv_pmos w=0.3u l=0.95u ng=1 ad=0.051p as=0.102p pd=0.64u ps=1.28u  $ one shared drain per pair keeps mem light
xu1b mem iref source1 vddn sg13_lv_pmos w=0.3u l=0.95u ng=1 ad=0.051p as=0.102p pd=0.64u ps=1.28u

* bit 2 units
xu2a mem iref source2 vddn sg13_lv_pmos w=0.3u l=0.95u ng=1 ad=0.051p as=0.102p pd=0.64u ps=1.28u
xu2b mem iref source2 vddn sg13_lv_pmos w=0.3u l=0.95u ng=1 ad=0.051p as=0.102p pd=0.64u ps=1.28u
xu2c mem iref source2 vddn sg13_lv_pmos w=0.3u l=0.95u ng=1 ad=0.051p as=0.102p pd=0.64u ps=1.28u
xu2d mem iref source2 vddn sg13_lv_pmos w=0.3u l=0.95u ng=1 ad=0.051p as=0.102p pd=0.64u ps=1.28u

* bit 3 units
xu3a mem iref source3 vddn sg13_lv_pmos w=0.3u l=0.95u ng=1 ad=0.051p as=0.102p pd=0.64u ps=1.28u
xu3b mem iref source3 vddn sg13_lv_pmos w=0.3u l=0.95u ng=1 ad=0.051p as=0.102p pd=0.64u ps=1.28u
xu3c mem iref source3 vddn sg13_lv_pmos w=0.3u l=0.95u ng=1 ad=0.051p as=0.102p pd=0.64u ps=1.28u
xu3d mem iref source3 vddn sg13_lv_pmos w=0.3u l=0.95u ng=1 ad=0.051p as=0.102p pd=0.64u ps=1.28u
xu3e mem iref source3 vddn sg13_lv_pmos w=0.3u l=0.95u ng=1 ad=0.051p as=0.102p pd=0.64u ps=1.28u
xu3f mem iref source3 vddn sg13_lv_pmos w=0.3u l=0.95u ng=1 ad=0.051p as=0.102p pd=0.64u ps=1.28u
xu3g mem iref source3 vddn sg13_lv_pmos w=0.3u l=0.95u ng=1 ad=0.051p as=0.102p pd=0.64u ps=1.28u
xu3h mem iref source3 vddn sg13_lv_pmos w=0.3u l=0.95u ng=1 ad=0.051p as=0.102p pd=0.64u ps=1.28u

* switches
* the unit sources of an open bit float on purpose. a bleeder to vss parks them near 0 v, and the
* short units then conduct backwards out of mem above 0.2 v at fast.
xsw0a vddn w0 mid0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, driven far into inversion
xsw0b mid0 w0 source0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsw1a vddn w1 mid1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsw1b mid1 w1 source1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsw2a vddn w2 mid2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsw2b mid2 w2 source2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsw3a vddn w3 mid3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsw3b mid3 w3 source3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends capspyk_dac
