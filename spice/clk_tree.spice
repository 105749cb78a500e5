* ==============================================================================
* clk_tree.spice  Clock receiver and balanced tree on avdd
* ==============================================================================

* Nothing in this block sits on vddl, so the latch supply moves no clock edge.
.subckt clk_tree clk ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 ck17 ck18 pd pd_b avdd avss

* ---------------------------------------------------------------- receiver
* The clock pin swings to vddl, which may sit 0.24 V above or below avdd.
* The first inverter is an avdd inverter with its threshold near avdd/2, so a
* high of 1.08 V turns it fully over at avdd 1.32 V, and a high of 1.32 V at
* avdd 1.08 V only turns its PMOS off harder. PMOS at 1.5 rather than 2 times
* the NMOS lowers that threshold a little for the low-clock, high-avdd case.
* A small first stage keeps the load on the clock pin near 5 fF, and the
* second drives the four branch inverters at a fan-out of about three.
Xnrx1   rx1  clk  avss avss sg13_lv_nmos w=1.0u l=0.13u
Xprx1   rx1  clk  avdd avdd sg13_lv_pmos w=1.5u l=0.13u
Xnrx2   rx2  rx1  avss avss sg13_lv_nmos w=3.0u l=0.13u
* Power-down holds rx2 low and so every leaf, which lets each slave keep the
* state its master took before. The header only slows the rising rx2, which
* starts the master's write. The falling rx2 that times every crossing keeps
* its own NMOS and load, so the stage PMOS keeps its size and rx1 its load.
* The header is four 5 um fingers, so it fits the 6 um device band of the
* drawn row beside the stage PMOS.
Xprx2   rx2  rx1  rx2h avdd sg13_lv_pmos w=6.0u l=0.13u
Xphold  rx2h pd   avdd avdd sg13_lv_pmos w=20u  l=0.13u ng=4
* minimum width: it only holds a quiet node
Xnhold  rx2  pd   avss avss sg13_lv_nmos w=0.3u l=0.13u

* ---------------------------------------------------------------- first level, four branches
* Each branch drives five leaves at a fan-out of about 2.5.
Xnbr0   br0  rx2  avss avss sg13_lv_nmos w=2.0u l=0.13u
Xpbr0   br0  rx2  avdd avdd sg13_lv_pmos w=4.0u l=0.13u
Xnbr1   br1  rx2  avss avss sg13_lv_nmos w=2.0u l=0.13u
Xpbr1   br1  rx2  avdd avdd sg13_lv_pmos w=4.0u l=0.13u
Xnbr2   br2  rx2  avss avss sg13_lv_nmos w=2.0u l=0.13u
Xpbr2   br2  rx2  avdd avdd sg13_lv_pmos w=4.0u l=0.13u
Xnbr3   br3  rx2  avss avss sg13_lv_nmos w=2.0u l=0.13u
Xpbr3   br3  rx2  avdd avdd sg13_lv_pmos w=4.0u l=0.13u

* ---------------------------------------------------------------- second level, five leaves a branch
* One leaf a latch, sized for one latch clock input plus about 10 fF of wire.
* Leaf 19 has no latch and drives the dummy load below, so every branch
* carries five equal leaves.
Xnlf0   ck0     br0  avss avss sg13_lv_nmos w=1.0u l=0.13u
Xplf0   ck0     br0  avdd avdd sg13_lv_pmos w=2.0u l=0.13u
Xnlf1   ck1     br0  avss avss sg13_lv_nmos w=1.0u l=0.13u
Xplf1   ck1     br0  avdd avdd sg13_lv_pmos w=2.0u l=0.13u
Xnlf2   ck2     br0  avss avss sg13_lv_nmos w=1.0u l=0.13u
Xplf2   ck2     br0  avdd avdd sg13_lv_pmos w=2.0u l=0.13u
Xnlf3   ck3     br0  avss avss sg13_lv_nmos w=1.0u l=0.13u
Xplf3   ck3     br0  avdd avdd sg13_lv_pmos w=2.0u l=0.13u
Xnlf4   ck4     br0  avss avss sg13_lv_nmos w=1.0u l=0.13u
Xplf4   ck4     br0  avdd avdd sg13_lv_pmos w=2.0u l=0.13u
Xnlf5   ck5     br1  avss avss sg13_lv_nmos w=1.0u l=0.13u
Xplf5   ck5     br1  avdd avdd sg13_lv_pmos w=2.0u l=0.13u
Xnlf6   ck6     br1  avss avss sg13_lv_nmos w=1.0u l=0.13u
Xplf6   ck6     br1  avdd avdd sg13_lv_pmos w=2.0u l=0.13u
Xnlf7   ck7     br1  avss avss sg13_lv_nmos w=1.0u l=0.13u
Xplf7   ck7     br1  avdd avdd sg13_lv_pmos w=2.0u l=0.13u
Xnlf8   ck8     br1  avss avss sg13_lv_nmos w=1.0u l=0.13u
Xplf8   ck8     br1  avdd avdd sg13_lv_pmos w=2.0u l=0.13u
Xnlf9   ck9     br1  avss avss sg13_lv_nmos w=1.0u l=0.13u
Xplf9   ck9     br1  avdd avdd sg13_lv_pmos w=2.0u l=0.13u
Xnlf10  ck10    br2  avss avss sg13_lv_nmos w=1.0u l=0.13u
Xplf10  ck10    br2  avdd avdd sg13_lv_pmos w=2.0u l=0.13u
Xnlf11  ck11    br2  avss avss sg13_lv_nmos w=1.0u l=0.13u
Xplf11  ck11    br2  avdd avdd sg13_lv_pmos w=2.0u l=0.13u
Xnlf12  ck12    br2  avss avss sg13_lv_nmos w=1.0u l=0.13u
Xplf12  ck12    br2  avdd avdd sg13_lv_pmos w=2.0u l=0.13u
Xnlf13  ck13    br2  avss avss sg13_lv_nmos w=1.0u l=0.13u
Xplf13  ck13    br2  avdd avdd sg13_lv_pmos w=2.0u l=0.13u
Xnlf14  ck14    br2  avss avss sg13_lv_nmos w=1.0u l=0.13u
Xplf14  ck14    br2  avdd avdd sg13_lv_pmos w=2.0u l=0.13u
Xnlf15  ck15    br3  avss avss sg13_lv_nmos w=1.0u l=0.13u
Xplf15  ck15    br3  avdd avdd sg13_lv_pmos w=2.0u l=0.13u
Xnlf16  ck16    br3  avss avss sg13_lv_nmos w=1.0u l=0.13u
Xplf16  ck16    br3  avdd avdd sg13_lv_pmos w=2.0u l=0.13u
Xnlf17  ck17    br3  avss avss sg13_lv_nmos w=1.0u l=0.13u
Xplf17  ck17    br3  avdd avdd sg13_lv_pmos w=2.0u l=0.13u
Xnlf18  ck18    br3  avss avss sg13_lv_nmos w=1.0u l=0.13u
Xplf18  ck18    br3  avdd avdd sg13_lv_pmos w=2.0u l=0.13u
Xnlf19  ckdummy br3  avss avss sg13_lv_nmos w=1.0u l=0.13u
Xplf19  ckdummy br3  avdd avdd sg13_lv_pmos w=2.0u l=0.13u

* ---------------------------------------------------------------- dummy latch load
* the gates that ck meets in sw_driver: the master's clock NMOS and the two
* slave clock PMOS
Xndmck  avss    ckdummy avss avss sg13_lv_nmos w=1.0u l=0.13u
Xpdmck  avdd    ckdummy avdd avdd sg13_lv_pmos w=2.0u l=0.13u m=2
.ends clk_tree
