* ==============================================================================
* dac_top.spice  Yarstep DAC: blocks joined with wire loads
* ==============================================================================
* Included by the whole-DAC benches, never listed as a cell. The analog blocks
* are drawn and extracted for capacitance, and they abut: the clock leaves
* stand over their latches, the drivers over their switch columns, and the
* park rails run through the driver row. The wires between blocks that are
* not yet drawn keep estimated loads, at 0.2 fF/um of Metal2 to Metal4.

.subckt dac_top clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 test_en ts0 ts1 ts2 ts3 ts4
+ twos_complement standby power_down iref outp outn avdd avss vddl vssl vdd vss

* ---------------------------------------------------------------- decoder
Xdecoder clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 twos_complement test_en ts0 ts1 ts2 ts3 ts4
+ standby power_down q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18
+ park_v park_vn pwdn_v pwdn_vn vdd vss decoder

* ---------------------------------------------------------------- mode requests to avdd
Xmode park_v park_vn pwdn_v pwdn_vn park park_b pd pd_b avdd avss mode_ctl

* ---------------------------------------------------------------- clock tree
Xclock clk ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 ck17 ck18 pd pd_b avdd avss clk_tree

* ---------------------------------------------------------------- drivers
Xdriver0  q0  ck0  swp0  swn0 park park_b vddl vssl avdd vswl0 avss sw_driver
Xdriver1  q1  ck1  swp1  swn1 park park_b vddl vssl avdd vswl1 avss sw_driver
Xdriver2  q2  ck2  swp2  swn2 park park_b vddl vssl avdd vswl2 avss sw_driver
Xdriver3  q3  ck3  swp3  swn3 park park_b vddl vssl avdd vswl3 avss sw_driver
Xdriver4  q4  ck4  swp4  swn4 park park_b vddl vssl avdd vswl4 avss sw_driver
Xdriver5  q5  ck5  swp5  swn5 park park_b vddl vssl avdd vswl5 avss sw_driver
Xdriver6  q6  ck6  swp6  swn6 park park_b vddl vssl avdd vswl6 avss sw_driver
Xdriver7  q7  ck7  swp7  swn7 park park_b vddl vssl avdd vswl7 avss sw_driver
Xdriver8  q8  ck8  swp8  swn8 park park_b vddl vssl avdd vswl8 avss sw_driver
Xdriver9  q9  ck9  swp9  swn9 park park_b vddl vssl avdd vswl9 avss sw_driver
Xdriver10 q10 ck10 swp10 swn10 park park_b vddl vssl avdd vswl10 avss sw_driver
Xdriver11 q11 ck11 swp11 swn11 park park_b vddl vssl avdd vswl11 avss sw_driver
Xdriver12 q12 ck12 swp12 swn12 park park_b vddl vssl avdd vswl12 avss sw_driver
Xdriver13 q13 ck13 swp13 swn13 park park_b vddl vssl avdd vswl13 avss sw_driver
Xdriver14 q14 ck14 swp14 swn14 park park_b vddl vssl avdd vswl14 avss sw_driver
Xdriver15 q15 ck15 swp15 swn15 park park_b vddl vssl avdd vswl15 avss sw_driver
Xdriver16 q16 ck16 swp16 swn16 park park_b vddl vssl avdd vswl16 avss sw_driver
Xdriver17 q17 ck17 swp17 swn17 park park_b vddl vssl avdd vswl17 avss sw_driver
Xdriver18 q18 ck18 swp18 swn18 park park_b vddl vssl avdd vswl18 avss sw_driver

* ---------------------------------------------------------------- bias and array
Xbias iref vb0 vb1 vswl pd pd_b avdd avss bias_gen
Xarray outp outn vb0 vb1 swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18 avss cs_array

* decoder to driver, 75 um each
Xwq0    q0    vss  cparasitic c=15f
Xwq1    q1    vss  cparasitic c=15f
Xwq2    q2    vss  cparasitic c=15f
Xwq3    q3    vss  cparasitic c=15f
Xwq4    q4    vss  cparasitic c=15f
Xwq5    q5    vss  cparasitic c=15f
Xwq6    q6    vss  cparasitic c=15f
Xwq7    q7    vss  cparasitic c=15f
Xwq8    q8    vss  cparasitic c=15f
Xwq9    q9    vss  cparasitic c=15f
Xwq10   q10   vss  cparasitic c=15f
Xwq11   q11   vss  cparasitic c=15f
Xwq12   q12   vss  cparasitic c=15f
Xwq13   q13   vss  cparasitic c=15f
Xwq14   q14   vss  cparasitic c=15f
Xwq15   q15   vss  cparasitic c=15f
Xwq16   q16   vss  cparasitic c=15f
Xwq17   q17   vss  cparasitic c=15f
Xwq18   q18   vss  cparasitic c=15f

* mode lines from mode_ctl to the tree and the bias, 140 um each, and from
* the decoder to mode_ctl, 75 um each
Xwpd     pd      avss cparasitic c=28f
Xwpdb    pd_b    avss cparasitic c=28f
Xwparkv  park_v  vss  cparasitic c=15f
Xwparkvn park_vn vss  cparasitic c=15f
Xwpwdnv  pwdn_v  vss  cparasitic c=15f
Xwpwdnvn pwdn_vn vss  cparasitic c=15f

* vswl rail from bias_gen up the side of the array to driver 0, an estimate
* of 190 um of 4 um Metal3 at 88 mohm/sq (the typical sheet of the kit's
* extraction deck), then along the driver row as drawn, 82 um of Metal2 at
* 103 mohm/sq across each 7.14 um column. Each driver carries its own share
* of the decoupling, so the rail carries the average inflow and not the
* busiest clock's peak.
Xrvswl0   vswl    vswl0   Rparasitic r=4.2
Xrvswl1   vswl0   vswl1   Rparasitic r=0.0089
Xrvswl2   vswl1   vswl2   Rparasitic r=0.0089
Xrvswl3   vswl2   vswl3   Rparasitic r=0.0089
Xrvswl4   vswl3   vswl4   Rparasitic r=0.0089
Xrvswl5   vswl4   vswl5   Rparasitic r=0.0089
Xrvswl6   vswl5   vswl6   Rparasitic r=0.0089
Xrvswl7   vswl6   vswl7   Rparasitic r=0.0089
Xrvswl8   vswl7   vswl8   Rparasitic r=0.0089
Xrvswl9   vswl8   vswl9   Rparasitic r=0.0089
Xrvswl10  vswl9   vswl10  Rparasitic r=0.0089
Xrvswl11  vswl10  vswl11  Rparasitic r=0.0089
Xrvswl12  vswl11  vswl12  Rparasitic r=0.0089
Xrvswl13  vswl12  vswl13  Rparasitic r=0.0089
Xrvswl14  vswl13  vswl14  Rparasitic r=0.0089
Xrvswl15  vswl14  vswl15  Rparasitic r=0.0089
Xrvswl16  vswl15  vswl16  Rparasitic r=0.0089
Xrvswl17  vswl16  vswl17  Rparasitic r=0.0089
Xrvswl18  vswl17  vswl18  Rparasitic r=0.0089

* The rail's climb from bias_gen to the driver row, lumped at bias_gen. Its
* run along the row lies inside the drawn drivers, and vb0, vb1 and the
* output bus inside the drawn array.
Xwvswl  vswl  avss cparasitic c=38f

.ends dac_top
