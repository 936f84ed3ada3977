* estimated wire loads, removed block by block once drawn

* dac
.param cw_dac_iref=0.5f
.param cw_dac_unit0=0.1f cw_dac_unit1=0.15f cw_dac_unit2=0.25f cw_dac_unit3=0.4f
.param cw_dac_mid=0.1f
.param cw_dac_mem=1f

* core
.param cw_core_mem=0.3f
.param cw_core_outb=0.3f
.param cw_core_out=0.5f
.param cw_core_reset=0.1f

* level shifter
.param cw_ls_mirror=0.2f cw_ls_diode=0.2f
.param cw_ls_level=0.3f cw_ls_levelb=0.2f
.param cw_ls_spike=0.5f

* top level rails, wells included
.param cw_top_vddn=10f cw_top_vddl=10f
