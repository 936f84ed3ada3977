.subckt capspyk_dac iref w0 w1 w2 w3 mem vddn vss

.param wunit=1.5u lunit=3u wswitch=0.15u lswitch=0.13u
.param aunit={wunit*0.34u} punit={2*(wunit+0.34u)}
.param aswitch={wswitch*0.34u} pswitch={2*(wswitch+0.34u)}

* reference diode
xref0 iref iref vddn vddn sg13_lv_pmos w={wunit} l={lunit} ng=1 ad={aunit} as={aunit} pd={punit} ps={punit}
xref1 iref iref vddn vddn sg13_lv_pmos w={wunit} l={lunit} ng=1 ad={aunit} as={aunit} pd={punit} ps={punit}
xref2 iref iref vddn vddn sg13_lv_pmos w={wunit} l={lunit} ng=1 ad={aunit} as={aunit} pd={punit} ps={punit}
xref3 iref iref vddn vddn sg13_lv_pmos w={wunit} l={lunit} ng=1 ad={aunit} as={aunit} pd={punit} ps={punit}
xref4 iref iref vddn vddn sg13_lv_pmos w={wunit} l={lunit} ng=1 ad={aunit} as={aunit} pd={punit} ps={punit}
xref5 iref iref vddn vddn sg13_lv_pmos w={wunit} l={lunit} ng=1 ad={aunit} as={aunit} pd={punit} ps={punit}
xref6 iref iref vddn vddn sg13_lv_pmos w={wunit} l={lunit} ng=1 ad={aunit} as={aunit} pd={punit} ps={punit}
xref7 iref iref vddn vddn sg13_lv_pmos w={wunit} l={lunit} ng=1 ad={aunit} as={aunit} pd={punit} ps={punit}
xref8 iref iref vddn vddn sg13_lv_pmos w={wunit} l={lunit} ng=1 ad={aunit} as={aunit} pd={punit} ps={punit}
xref9 iref iref vddn vddn sg13_lv_pmos w={wunit} l={lunit} ng=1 ad={aunit} as={aunit} pd={punit} ps={punit}

* bit 0 units
xu0a mem iref source0 vddn sg13_lv_pmos w={wunit} l={lunit} ng=1 ad={aunit} as={aunit} pd={punit} ps={punit}

* bit 1 units
xu1a mem iref source1 vddn sg13_lv_pmos w={wunit} l={lunit} ng=1 ad={aunit} as={aunit} pd={punit} ps={punit}
xu1b mem iref source1 vddn sg13_lv_pmos w={wunit} l={lunit} ng=1 ad={aunit} as={aunit} pd={punit} ps={punit}

* bit 2 units
xu2a mem iref source2 vddn sg13_lv_pmos w={wunit} l={lunit} ng=1 ad={aunit} as={aunit} pd={punit} ps={punit}
xu2b mem iref source2 vddn sg13_lv_pmos w={wunit} l={lunit} ng=1 ad={aunit} as={aunit} pd={punit} ps={punit}
xu2c mem iref source2 vddn sg13_lv_pmos w={wunit} l={lunit} ng=1 ad={aunit} as={aunit} pd={punit} ps={punit}
xu2d mem iref source2 vddn sg13_lv_pmos w={wunit} l={lunit} ng=1 ad={aunit} as={aunit} pd={punit} ps={punit}

* bit 3 units
xu3a mem iref source3 vddn sg13_lv_pmos w={wunit} l={lunit} ng=1 ad={aunit} as={aunit} pd={punit} ps={punit}
xu3b mem iref source3 vddn sg13_lv_pmos w={wunit} l={lunit} ng=1 ad={aunit} as={aunit} pd={punit} ps={punit}
xu3c mem iref source3 vddn sg13_lv_pmos w={wunit} l={lunit} ng=1 ad={aunit} as={aunit} pd={punit} ps={punit}
xu3d mem iref source3 vddn sg13_lv_pmos w={wunit} l={lunit} ng=1 ad={aunit} as={aunit} pd={punit} ps={punit}
xu3e mem iref source3 vddn sg13_lv_pmos w={wunit} l={lunit} ng=1 ad={aunit} as={aunit} pd={punit} ps={punit}
xu3f mem iref source3 vddn sg13_lv_pmos w={wunit} l={lunit} ng=1 ad={aunit} as={aunit} pd={punit} ps={punit}
xu3g mem iref source3 vddn sg13_lv_pmos w={wunit} l={lunit} ng=1 ad={aunit} as={aunit} pd={punit} ps={punit}
xu3h mem iref source3 vddn sg13_lv_pmos w={wunit} l={lunit} ng=1 ad={aunit} as={aunit} pd={punit} ps={punit}

* switches
xsw0a vddn w0 mid0 vss sg13_lv_nmos w={wswitch} l={lswitch} ng=1 ad={aswitch} as={aswitch} pd={pswitch} ps={pswitch}
xsw0b mid0 w0 source0 vss sg13_lv_nmos w={wswitch} l={lswitch} ng=1 ad={aswitch} as={aswitch} pd={pswitch} ps={pswitch}
xsw1a vddn w1 mid1 vss sg13_lv_nmos w={wswitch} l={lswitch} ng=1 ad={aswitch} as={aswitch} pd={pswitch} ps={pswitch}
xsw1b mid1 w1 source1 vss sg13_lv_nmos w={wswitch} l={lswitch} ng=1 ad={aswitch} as={aswitch} pd={pswitch} ps={pswitch}
xsw2a vddn w2 mid2 vss sg13_lv_nmos w={wswitch} l={lswitch} ng=1 ad={aswitch} as={aswitch} pd={pswitch} ps={pswitch}
xsw2b mid2 w2 source2 vss sg13_lv_nmos w={wswitch} l={lswitch} ng=1 ad={aswitch} as={aswitch} pd={pswitch} ps={pswitch}
xsw3a vddn w3 mid3 vss sg13_lv_nmos w={wswitch} l={lswitch} ng=1 ad={aswitch} as={aswitch} pd={pswitch} ps={pswitch}
xsw3b mid3 w3 source3 vss sg13_lv_nmos w={wswitch} l={lswitch} ng=1 ad={aswitch} as={aswitch} pd={pswitch} ps={pswitch}

* wire loads
cwdac_iref iref vss {cw_dac_iref}
cwdac_source0 source0 vss {cw_dac_unit0}
cwdac_source1 source1 vss {cw_dac_unit1}
cwdac_source2 source2 vss {cw_dac_unit2}
cwdac_source3 source3 vss {cw_dac_unit3}
cwdac_mid0 mid0 vss {cw_dac_mid}
cwdac_mid1 mid1 vss {cw_dac_mid}
cwdac_mid2 mid2 vss {cw_dac_mid}
cwdac_mid3 mid3 vss {cw_dac_mid}

.ends capspyk_dac
