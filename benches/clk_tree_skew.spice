Yarstep clock tree: leaf-to-leaf skew with one latch clock load a leaf
* ==============================================================================
* clk_tree_skew.spice  Leaf-to-leaf skew of the clock tree alone
* ==============================================================================

* ---------------------------------------------------------------- supplies
* vddl feeds nothing here. It only gives the clock's level a node to read.
Vavdd  avdd  0 {vdd}
Vvddl  vddl  0 {vddl}

* ---------------------------------------------------------------- clock
* rising edges at 1 and 6 ns, falling edges at 3.5 and 8.5 ns
Vclk   clk_source 0 PULSE(0 {vddl} 1n 50p 50p 2.45n 5n)
Rclk   clk_source clk 50

* ---------------------------------------------------------------- tree, running (pd low, pd_b high)
Xtree clk ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 ck17 ck18
+ 0 avdd avdd 0 clk_tree

* ---------------------------------------------------------------- latch clock loads
* The gates that ck meets in sw_driver, tied off as the tree's own dummy
* load: the master's clock NMOS and the two slave clock PMOS.
Xnload0   0    ck0   0    0    sg13_lv_nmos w=1.0u l=0.13u
Xpload0   avdd ck0   avdd avdd sg13_lv_pmos w=2.0u l=0.13u m=2
Xnload1   0    ck1   0    0    sg13_lv_nmos w=1.0u l=0.13u
Xpload1   avdd ck1   avdd avdd sg13_lv_pmos w=2.0u l=0.13u m=2
Xnload2   0    ck2   0    0    sg13_lv_nmos w=1.0u l=0.13u
Xpload2   avdd ck2   avdd avdd sg13_lv_pmos w=2.0u l=0.13u m=2
Xnload3   0    ck3   0    0    sg13_lv_nmos w=1.0u l=0.13u
Xpload3   avdd ck3   avdd avdd sg13_lv_pmos w=2.0u l=0.13u m=2
Xnload4   0    ck4   0    0    sg13_lv_nmos w=1.0u l=0.13u
Xpload4   avdd ck4   avdd avdd sg13_lv_pmos w=2.0u l=0.13u m=2
Xnload5   0    ck5   0    0    sg13_lv_nmos w=1.0u l=0.13u
Xpload5   avdd ck5   avdd avdd sg13_lv_pmos w=2.0u l=0.13u m=2
Xnload6   0    ck6   0    0    sg13_lv_nmos w=1.0u l=0.13u
Xpload6   avdd ck6   avdd avdd sg13_lv_pmos w=2.0u l=0.13u m=2
Xnload7   0    ck7   0    0    sg13_lv_nmos w=1.0u l=0.13u
Xpload7   avdd ck7   avdd avdd sg13_lv_pmos w=2.0u l=0.13u m=2
Xnload8   0    ck8   0    0    sg13_lv_nmos w=1.0u l=0.13u
Xpload8   avdd ck8   avdd avdd sg13_lv_pmos w=2.0u l=0.13u m=2
Xnload9   0    ck9   0    0    sg13_lv_nmos w=1.0u l=0.13u
Xpload9   avdd ck9   avdd avdd sg13_lv_pmos w=2.0u l=0.13u m=2
Xnload10  0    ck10  0    0    sg13_lv_nmos w=1.0u l=0.13u
Xpload10  avdd ck10  avdd avdd sg13_lv_pmos w=2.0u l=0.13u m=2
Xnload11  0    ck11  0    0    sg13_lv_nmos w=1.0u l=0.13u
Xpload11  avdd ck11  avdd avdd sg13_lv_pmos w=2.0u l=0.13u m=2
Xnload12  0    ck12  0    0    sg13_lv_nmos w=1.0u l=0.13u
Xpload12  avdd ck12  avdd avdd sg13_lv_pmos w=2.0u l=0.13u m=2
Xnload13  0    ck13  0    0    sg13_lv_nmos w=1.0u l=0.13u
Xpload13  avdd ck13  avdd avdd sg13_lv_pmos w=2.0u l=0.13u m=2
Xnload14  0    ck14  0    0    sg13_lv_nmos w=1.0u l=0.13u
Xpload14  avdd ck14  avdd avdd sg13_lv_pmos w=2.0u l=0.13u m=2
Xnload15  0    ck15  0    0    sg13_lv_nmos w=1.0u l=0.13u
Xpload15  avdd ck15  avdd avdd sg13_lv_pmos w=2.0u l=0.13u m=2
Xnload16  0    ck16  0    0    sg13_lv_nmos w=1.0u l=0.13u
Xpload16  avdd ck16  avdd avdd sg13_lv_pmos w=2.0u l=0.13u m=2
Xnload17  0    ck17  0    0    sg13_lv_nmos w=1.0u l=0.13u
Xpload17  avdd ck17  avdd avdd sg13_lv_pmos w=2.0u l=0.13u m=2
Xnload18  0    ck18  0    0    sg13_lv_nmos w=1.0u l=0.13u
Xpload18  avdd ck18  avdd avdd sg13_lv_pmos w=2.0u l=0.13u m=2

.control
save v(clk) v(vddl) v(avdd) v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(ck8) v(ck9) v(ck10) v(ck11) v(ck12) v(ck13) v(ck14) v(ck15) v(ck16) v(ck17) v(ck18)
tran 1p 9.6n

* second edges, at half of each swing
let clock_level = v(clk)/v(vddl)
meas tran clock_rise when clock_level=0.5 rise=2
meas tran clock_fall when clock_level=0.5 fall=2
let level0 = v(ck0)/v(avdd)
let level1 = v(ck1)/v(avdd)
let level2 = v(ck2)/v(avdd)
let level3 = v(ck3)/v(avdd)
let level4 = v(ck4)/v(avdd)
let level5 = v(ck5)/v(avdd)
let level6 = v(ck6)/v(avdd)
let level7 = v(ck7)/v(avdd)
let level8 = v(ck8)/v(avdd)
let level9 = v(ck9)/v(avdd)
let level10 = v(ck10)/v(avdd)
let level11 = v(ck11)/v(avdd)
let level12 = v(ck12)/v(avdd)
let level13 = v(ck13)/v(avdd)
let level14 = v(ck14)/v(avdd)
let level15 = v(ck15)/v(avdd)
let level16 = v(ck16)/v(avdd)
let level17 = v(ck17)/v(avdd)
let level18 = v(ck18)/v(avdd)
meas tran rise0 when level0=0.5 rise=1 from=6n to=7n
meas tran rise1 when level1=0.5 rise=1 from=6n to=7n
meas tran rise2 when level2=0.5 rise=1 from=6n to=7n
meas tran rise3 when level3=0.5 rise=1 from=6n to=7n
meas tran rise4 when level4=0.5 rise=1 from=6n to=7n
meas tran rise5 when level5=0.5 rise=1 from=6n to=7n
meas tran rise6 when level6=0.5 rise=1 from=6n to=7n
meas tran rise7 when level7=0.5 rise=1 from=6n to=7n
meas tran rise8 when level8=0.5 rise=1 from=6n to=7n
meas tran rise9 when level9=0.5 rise=1 from=6n to=7n
meas tran rise10 when level10=0.5 rise=1 from=6n to=7n
meas tran rise11 when level11=0.5 rise=1 from=6n to=7n
meas tran rise12 when level12=0.5 rise=1 from=6n to=7n
meas tran rise13 when level13=0.5 rise=1 from=6n to=7n
meas tran rise14 when level14=0.5 rise=1 from=6n to=7n
meas tran rise15 when level15=0.5 rise=1 from=6n to=7n
meas tran rise16 when level16=0.5 rise=1 from=6n to=7n
meas tran rise17 when level17=0.5 rise=1 from=6n to=7n
meas tran rise18 when level18=0.5 rise=1 from=6n to=7n
meas tran fall0 when level0=0.5 fall=1 from=8.5n to=9.5n
meas tran fall1 when level1=0.5 fall=1 from=8.5n to=9.5n
meas tran fall2 when level2=0.5 fall=1 from=8.5n to=9.5n
meas tran fall3 when level3=0.5 fall=1 from=8.5n to=9.5n
meas tran fall4 when level4=0.5 fall=1 from=8.5n to=9.5n
meas tran fall5 when level5=0.5 fall=1 from=8.5n to=9.5n
meas tran fall6 when level6=0.5 fall=1 from=8.5n to=9.5n
meas tran fall7 when level7=0.5 fall=1 from=8.5n to=9.5n
meas tran fall8 when level8=0.5 fall=1 from=8.5n to=9.5n
meas tran fall9 when level9=0.5 fall=1 from=8.5n to=9.5n
meas tran fall10 when level10=0.5 fall=1 from=8.5n to=9.5n
meas tran fall11 when level11=0.5 fall=1 from=8.5n to=9.5n
meas tran fall12 when level12=0.5 fall=1 from=8.5n to=9.5n
meas tran fall13 when level13=0.5 fall=1 from=8.5n to=9.5n
meas tran fall14 when level14=0.5 fall=1 from=8.5n to=9.5n
meas tran fall15 when level15=0.5 fall=1 from=8.5n to=9.5n
meas tran fall16 when level16=0.5 fall=1 from=8.5n to=9.5n
meas tran fall17 when level17=0.5 fall=1 from=8.5n to=9.5n
meas tran fall18 when level18=0.5 fall=1 from=8.5n to=9.5n

* spread over the live leaves, and the mean delay from the clock pin
let rises = vector(19)
let falls = vector(19)
let rises[0] = rise0
let rises[1] = rise1
let rises[2] = rise2
let rises[3] = rise3
let rises[4] = rise4
let rises[5] = rise5
let rises[6] = rise6
let rises[7] = rise7
let rises[8] = rise8
let rises[9] = rise9
let rises[10] = rise10
let rises[11] = rise11
let rises[12] = rise12
let rises[13] = rise13
let rises[14] = rise14
let rises[15] = rise15
let rises[16] = rise16
let rises[17] = rise17
let rises[18] = rise18
let falls[0] = fall0
let falls[1] = fall1
let falls[2] = fall2
let falls[3] = fall3
let falls[4] = fall4
let falls[5] = fall5
let falls[6] = fall6
let falls[7] = fall7
let falls[8] = fall8
let falls[9] = fall9
let falls[10] = fall10
let falls[11] = fall11
let falls[12] = fall12
let falls[13] = fall13
let falls[14] = fall14
let falls[15] = fall15
let falls[16] = fall16
let falls[17] = fall17
let falls[18] = fall18
let leaf_skew_ps = (vecmax(falls)-vecmin(falls))*1e12
let leaf_skew_rise_ps = (vecmax(rises)-vecmin(rises))*1e12
let leaf_delay_fall_ps = (mean(falls)-clock_fall)*1e12
let leaf_delay_rise_ps = (mean(rises)-clock_rise)*1e12
print leaf_skew_ps leaf_skew_rise_ps leaf_delay_fall_ps leaf_delay_rise_ps
.endc
.end
