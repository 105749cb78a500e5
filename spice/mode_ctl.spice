* ==============================================================================
* mode_ctl.spice  Mode requests shifted to avdd and buffered
* ==============================================================================

.subckt mode_ctl park_v park_vn pwdn_v pwdn_vn park park_b pd pd_b avdd avss

* ---------------------------------------------------------------- park level shift
* vdd may sit 0.24 V above or below avdd, so a vdd-level high never drives an
* avdd gate directly. The input pair is four times the cross-coupled PMOS, so
* it flips the latch with vdd at 1.08 V and avdd at 1.32 V.
Xnparkset  park_shift_b park_v  avss avss sg13_lv_nmos w=2.0u l=0.13u
Xnparkrst  park_shift   park_vn avss avss sg13_lv_nmos w=2.0u l=0.13u
Xpparkset  park_shift_b park_shift   avdd avdd sg13_lv_pmos w=0.5u l=0.13u
Xpparkrst  park_shift   park_shift_b avdd avdd sg13_lv_pmos w=0.5u l=0.13u

* ---------------------------------------------------------------- park buffers
* park reaches 19 drivers along the row
Xnparkb1   park_b park_shift avss avss sg13_lv_nmos w=1.0u l=0.13u
Xpparkb1   park_b park_shift avdd avdd sg13_lv_pmos w=2.0u l=0.13u
Xnpark1    park   park_b     avss avss sg13_lv_nmos w=3.0u l=0.13u
Xppark1    park   park_b     avdd avdd sg13_lv_pmos w=6.0u l=0.13u

* ---------------------------------------------------------------- power-down level shift
Xnpdset    pd_shift_b   pwdn_v  avss avss sg13_lv_nmos w=2.0u l=0.13u
Xnpdrst    pd_shift     pwdn_vn avss avss sg13_lv_nmos w=2.0u l=0.13u
Xppdset    pd_shift_b   pd_shift     avdd avdd sg13_lv_pmos w=0.5u l=0.13u
Xppdrst    pd_shift     pd_shift_b   avdd avdd sg13_lv_pmos w=0.5u l=0.13u

* ---------------------------------------------------------------- power-down buffers
Xnpdb1     pd_b   pd_shift   avss avss sg13_lv_nmos w=1.0u l=0.13u
Xppdb1     pd_b   pd_shift   avdd avdd sg13_lv_pmos w=2.0u l=0.13u
Xnpd1      pd     pd_b       avss avss sg13_lv_nmos w=1.0u l=0.13u
Xppd1      pd     pd_b       avdd avdd sg13_lv_pmos w=2.0u l=0.13u

.ends mode_ctl
