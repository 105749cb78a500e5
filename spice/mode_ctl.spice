* ==============================================================================
* mode_ctl.spice  Mode requests shifted to avdd and buffered
* ==============================================================================

.subckt mode_ctl park_v park_vn pwdn_v pwdn_vn park park_b pd pd_b avdd avss

* ---------------------------------------------------------------- park level shift
* vdd may sit 0.24 V above or below avdd, so a vdd-level high never drives an
* avdd gate directly. The input pair is four times the cross-coupled PMOS, so
* it flips the latch with vdd at 1.08 V and avdd at 1.32 V.
Xnparkset  park_shift_b park_v       avss avss sg13_lv_nmos w=2.0u l=0.13u
Xnparkrst  park_shift   park_vn      avss avss sg13_lv_nmos w=2.0u l=0.13u
Xpparkset  park_shift_b park_shift   avdd avdd sg13_lv_pmos w=0.5u l=0.13u
Xpparkrst  park_shift   park_shift_b avdd avdd sg13_lv_pmos w=0.5u l=0.13u

* ---------------------------------------------------------------- park without overlap
* park and park_b are never high together. With both high a driver's pull-
* downs still reach vswl while its park devices pull the gates to avss, so
* park_b falls before park rises and park falls before park_b rises. Each
* NOR takes the other's buffered output, so the gap holds at the loads.
Xnparkbr   park_b_nor   park_shift   avss       avss sg13_lv_nmos w=0.5u l=0.13u
Xnparkbf   park_b_nor   park         avss       avss sg13_lv_nmos w=0.5u l=0.13u
Xpparkbr   park_b_mid   park_shift   avdd       avdd sg13_lv_pmos w=2.0u l=0.13u
Xpparkbf   park_b_nor   park         park_b_mid avdd sg13_lv_pmos w=2.0u l=0.13u
Xnparkr    park_nor     park_shift_b avss       avss sg13_lv_nmos w=0.5u l=0.13u
Xnparkf    park_nor     park_b       avss       avss sg13_lv_nmos w=0.5u l=0.13u
Xpparkr    park_mid     park_shift_b avdd       avdd sg13_lv_pmos w=2.0u l=0.13u
Xpparkf    park_nor     park_b       park_mid   avdd sg13_lv_pmos w=2.0u l=0.13u

* ---------------------------------------------------------------- park_b rise delay
* park_b falls at once, so the switches are parked ahead of the latches'
* next write. Its rise waits about 4 ns behind park's fall, through an RC of
* 58 kohm (rhigh, 0.5/20 um) on about 0.1 pF of NMOS gate. In that gap both
* are low, and the drivers hold both switch gates of each pair at avdd, so
* the parked tails recharge from both outputs alike.
Xnparkd1   park_delay_a park_b_nor   avss avss sg13_lv_nmos w=0.5u l=0.13u
Xpparkd1   park_delay_a park_b_nor   avdd avdd sg13_lv_pmos w=1.0u l=0.13u
Xrparkd    park_delay_a park_delay_r avss rhigh w=0.5e-6 l=20e-6
Xcparkd    avss park_delay_r avss avss sg13_lv_nmos w=10u l=1.0u
Xnparkd2   park_delay   park_delay_r avss avss sg13_lv_nmos w=0.5u l=0.13u
Xpparkd2   park_delay   park_delay_r avdd avdd sg13_lv_pmos w=1.0u l=0.13u

* ---------------------------------------------------------------- park buffers
* park_b carries about 0.6 pF: in each of 19 drivers two 3 um footers, four
* 0.3 um keepers, the 6/0.3 um pull-down tail and two 1 um precharge PMOS,
* and 28 fF of wire. The NAND lets park_b rise only when the delayed copy
* has, and the 4/8 um stage sets its edges near 0.1 ns.
Xnparkb1   park_b_buf   park_b_nor   park_b_foot avss sg13_lv_nmos w=2.0u l=0.13u
Xnparkb1d  park_b_foot  park_delay   avss        avss sg13_lv_nmos w=2.0u l=0.13u
Xpparkb1   park_b_buf   park_b_nor   avdd        avdd sg13_lv_pmos w=2.0u l=0.13u
Xpparkb1d  park_b_buf   park_delay   avdd        avdd sg13_lv_pmos w=2.0u l=0.13u
Xnparkb2   park_b       park_b_buf   avss        avss sg13_lv_nmos w=4.0u l=0.13u
Xpparkb2   park_b       park_b_buf   avdd        avdd sg13_lv_pmos w=8.0u l=0.13u
* park carries the two 1 um park pull-downs and two 1 um precharge PMOS of
* each driver and its wire, about 0.15 pF
Xnpark1    park_buf     park_nor     avss avss sg13_lv_nmos w=0.5u l=0.13u
Xppark1    park_buf     park_nor     avdd avdd sg13_lv_pmos w=1.0u l=0.13u
Xnpark2    park         park_buf     avss avss sg13_lv_nmos w=1.0u l=0.13u
Xppark2    park         park_buf     avdd avdd sg13_lv_pmos w=2.0u l=0.13u

* ---------------------------------------------------------------- power-down level shift
Xnpdset    pd_shift_b   pwdn_v       avss avss sg13_lv_nmos w=2.0u l=0.13u
Xnpdrst    pd_shift     pwdn_vn      avss avss sg13_lv_nmos w=2.0u l=0.13u
Xppdset    pd_shift_b   pd_shift     avdd avdd sg13_lv_pmos w=0.5u l=0.13u
Xppdrst    pd_shift     pd_shift_b   avdd avdd sg13_lv_pmos w=0.5u l=0.13u

* ---------------------------------------------------------------- power-down buffers
* pd and pd_b each reach a few gates in bias_gen and the clock tree's hold
* and 28 fF of wire, under 0.1 pF. The request is slow, so plain 1/2 um
* inverters serve.
Xnpdb1     pd_b         pd_shift     avss avss sg13_lv_nmos w=1.0u l=0.13u
Xppdb1     pd_b         pd_shift     avdd avdd sg13_lv_pmos w=2.0u l=0.13u
Xnpd1      pd           pd_b         avss avss sg13_lv_nmos w=1.0u l=0.13u
Xppd1      pd           pd_b         avdd avdd sg13_lv_pmos w=2.0u l=0.13u

.ends mode_ctl
