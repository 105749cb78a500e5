Yarstep switch drivers: clock-to-crossing on two code steps
* ==============================================================================
* driver.spice  Clock tree, drivers, array and bias on two code steps
* ==============================================================================
* The latches take 0xF0 at 8.5 ns, 0x70 at 13.5 ns and 0x80 at 18.5 ns, after
* 0x0F from the start. Unary cell 8 (cell 11) switches up in the 19-cell step
* 0x0F -> 0xF0 and alone in 0x70 -> 0x80, so it is the reference cell.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ---------------------------------------------------------------- supplies
Vavdd  avdd  0 {vdd}
Vvddl  vddl  0 {vddl}
Vvdd   vdd   0 {vdd}

* ---------------------------------------------------------------- clock
* falling edges at 3.5, 8.5, 13.5 and 18.5 ns
Vclk   clk_source 0 PULSE(0 {vddl} 1n 50p 50p 2.45n 5n)
Rclk   clk_source clk 50

* ---------------------------------------------------------------- data, one buffer a cell
* codes 0x0F, 0xF0, 0x70, 0x80, each 0.3 ns after a rising clock edge
Vd0   ds0   0 PWL(0 {vdd} 6.3n {vdd} 6.4n 0)
Vd1   ds1   0 PWL(0 {vdd} 6.3n {vdd} 6.4n 0)
Vd2   ds2   0 PWL(0 {vdd} 6.3n {vdd} 6.4n 0)
Vd3   ds3   0 PWL(0 {vdd} 6.3n {vdd} 6.4n 0)
Vd4   ds4   0 PWL(0 0 6.3n 0 6.4n {vdd})
Vd5   ds5   0 PWL(0 0 6.3n 0 6.4n {vdd})
Vd6   ds6   0 PWL(0 0 6.3n 0 6.4n {vdd})
Vd7   ds7   0 PWL(0 0 6.3n 0 6.4n {vdd})
Vd8   ds8   0 PWL(0 0 6.3n 0 6.4n {vdd})
Vd9   ds9   0 PWL(0 0 6.3n 0 6.4n {vdd})
Vd10  ds10  0 PWL(0 0 6.3n 0 6.4n {vdd})
Vd11  ds11  0 PWL(0 0 6.3n 0 6.4n {vdd} 11.3n {vdd} 11.4n 0 16.3n 0 16.4n {vdd})
Vd12  ds12  0 PWL(0 0 6.3n 0 6.4n {vdd} 11.3n {vdd} 11.4n 0)
Vd13  ds13  0 PWL(0 0 6.3n 0 6.4n {vdd} 11.3n {vdd} 11.4n 0)
Vd14  ds14  0 PWL(0 0 6.3n 0 6.4n {vdd} 11.3n {vdd} 11.4n 0)
Vd15  ds15  0 PWL(0 0 6.3n 0 6.4n {vdd} 11.3n {vdd} 11.4n 0)
Vd16  ds16  0 PWL(0 0 6.3n 0 6.4n {vdd} 11.3n {vdd} 11.4n 0)
Vd17  ds17  0 PWL(0 0 6.3n 0 6.4n {vdd} 11.3n {vdd} 11.4n 0)
Vd18  ds18  0 PWL(0 0 6.3n 0 6.4n {vdd} 11.3n {vdd} 11.4n 0)
Rd0   ds0   da0   1k
Rd1   ds1   da1   1k
Rd2   ds2   da2   1k
Rd3   ds3   da3   1k
Rd4   ds4   da4   1k
Rd5   ds5   da5   1k
Rd6   ds6   da6   1k
Rd7   ds7   da7   1k
Rd8   ds8   da8   1k
Rd9   ds9   da9   1k
Rd10  ds10  da10  1k
Rd11  ds11  da11  1k
Rd12  ds12  da12  1k
Rd13  ds13  da13  1k
Rd14  ds14  da14  1k
Rd15  ds15  da15  1k
Rd16  ds16  da16  1k
Rd17  ds17  da17  1k
Rd18  ds18  da18  1k
Xbuf0   d0   da0   vdd 0 sg13g2_buf_1
Xbuf1   d1   da1   vdd 0 sg13g2_buf_1
Xbuf2   d2   da2   vdd 0 sg13g2_buf_1
Xbuf3   d3   da3   vdd 0 sg13g2_buf_1
Xbuf4   d4   da4   vdd 0 sg13g2_buf_1
Xbuf5   d5   da5   vdd 0 sg13g2_buf_1
Xbuf6   d6   da6   vdd 0 sg13g2_buf_1
Xbuf7   d7   da7   vdd 0 sg13g2_buf_1
Xbuf8   d8   da8   vdd 0 sg13g2_buf_1
Xbuf9   d9   da9   vdd 0 sg13g2_buf_1
Xbuf10  d10  da10  vdd 0 sg13g2_buf_1
Xbuf11  d11  da11  vdd 0 sg13g2_buf_1
Xbuf12  d12  da12  vdd 0 sg13g2_buf_1
Xbuf13  d13  da13  vdd 0 sg13g2_buf_1
Xbuf14  d14  da14  vdd 0 sg13g2_buf_1
Xbuf15  d15  da15  vdd 0 sg13g2_buf_1
Xbuf16  d16  da16  vdd 0 sg13g2_buf_1
Xbuf17  d17  da17  vdd 0 sg13g2_buf_1
Xbuf18  d18  da18  vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------- clock tree and drivers
Xclock clk ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 ck17 ck18 0 avdd avdd 0 clk_tree
Xdriver0   d0   ck0   swp0   swn0 0 avdd vddl 0 avdd vswl0 0 sw_driver
Xdriver1   d1   ck1   swp1   swn1 0 avdd vddl 0 avdd vswl1 0 sw_driver
Xdriver2   d2   ck2   swp2   swn2 0 avdd vddl 0 avdd vswl2 0 sw_driver
Xdriver3   d3   ck3   swp3   swn3 0 avdd vddl 0 avdd vswl3 0 sw_driver
Xdriver4   d4   ck4   swp4   swn4 0 avdd vddl 0 avdd vswl4 0 sw_driver
Xdriver5   d5   ck5   swp5   swn5 0 avdd vddl 0 avdd vswl5 0 sw_driver
Xdriver6   d6   ck6   swp6   swn6 0 avdd vddl 0 avdd vswl6 0 sw_driver
Xdriver7   d7   ck7   swp7   swn7 0 avdd vddl 0 avdd vswl7 0 sw_driver
Xdriver8   d8   ck8   swp8   swn8 0 avdd vddl 0 avdd vswl8 0 sw_driver
Xdriver9   d9   ck9   swp9   swn9 0 avdd vddl 0 avdd vswl9 0 sw_driver
Xdriver10  d10  ck10  swp10  swn10 0 avdd vddl 0 avdd vswl10 0 sw_driver
Xdriver11  d11  ck11  swp11  swn11 0 avdd vddl 0 avdd vswl11 0 sw_driver
Xdriver12  d12  ck12  swp12  swn12 0 avdd vddl 0 avdd vswl12 0 sw_driver
Xdriver13  d13  ck13  swp13  swn13 0 avdd vddl 0 avdd vswl13 0 sw_driver
Xdriver14  d14  ck14  swp14  swn14 0 avdd vddl 0 avdd vswl14 0 sw_driver
Xdriver15  d15  ck15  swp15  swn15 0 avdd vddl 0 avdd vswl15 0 sw_driver
Xdriver16  d16  ck16  swp16  swn16 0 avdd vddl 0 avdd vswl16 0 sw_driver
Xdriver17  d17  ck17  swp17  swn17 0 avdd vddl 0 avdd vswl17 0 sw_driver
Xdriver18  d18  ck18  swp18  swn18 0 avdd vddl 0 avdd vswl18 0 sw_driver

* ---------------------------------------------------------------- bias and array
* 39.2 uA Norton source returned to avss
Iref   0    iref  39.2u
Rref   iref 0     10meg
Xbias  iref vb0 vb1 vswl 0 avdd avdd 0 bias_gen
Xarray outp outn vb0 vb1 swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18 0 cs_array

* ---------------------------------------------------------------- loads
Rloadp avdd outp 50
Rloadn avdd outn 50
Cpadp  outp 0 0.25p
Cpadn  outn 0 0.25p

* ---------------------------------------------------------------- vswl rail, as in dac_top
* The drawn blocks abut, so the clock leaves, the switch-gate lines and the
* rail along the driver row lie inside their extractions. The rail keeps its
* resistance, which a capacitance extraction leaves out, and its climb from
* bias_gen.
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
Xwvswl    vswl    0       cparasitic c=38f

* ---------------------------------------------------------------- latch start
* The clock starts low, so the slaves follow the masters. Each master is set
* to the first code to avoid a metastable start from the operating point.
.ic v(xdriver0.m)=0 v(xdriver1.m)=0 v(xdriver2.m)=0 v(xdriver3.m)=0
.ic v(xdriver4.m)={vddl} v(xdriver5.m)={vddl} v(xdriver6.m)={vddl} v(xdriver7.m)={vddl}
.ic v(xdriver8.m)={vddl} v(xdriver9.m)={vddl} v(xdriver10.m)={vddl} v(xdriver11.m)={vddl}
.ic v(xdriver12.m)={vddl} v(xdriver13.m)={vddl} v(xdriver14.m)={vddl} v(xdriver15.m)={vddl}
.ic v(xdriver16.m)={vddl} v(xdriver17.m)={vddl} v(xdriver18.m)={vddl}

.control
save v(clk) v(vddl) v(vswl) v(vswl18) v(xarray.vy11) v(xarray.ntail11) v(swp0) v(swp1) v(swp2) v(swp3) v(swp4)
save v(swp5) v(swp6) v(swp7) v(swp8) v(swp9) v(swp10) v(swp11) v(swp12) v(swp13) v(swp14)
save v(swp15) v(swp16) v(swp17) v(swp18) v(swn0) v(swn1) v(swn2) v(swn3) v(swn4) v(swn5)
save v(swn6) v(swn7) v(swn8) v(swn9) v(swn10) v(swn11) v(swn12) v(swn13) v(swn14) v(swn15)
save v(swn16) v(swn17) v(swn18)
tran 10p 20.5n

* clock edges at the tree input
let clock_level = v(clk)/v(vddl)
meas tran clock_big when clock_level=0.5 fall=2
meas tran clock_one when clock_level=0.5 fall=4

* crossings in the 19-cell step
* The last crossing counts. With a fast rise and a slow release (ss, avdd
* 1.32 V) both gates sit within a few mV of avdd for about 300 ps and can
* touch there, which is no hand-off, since both switches are fully on.
meas tran cross0 when v(swp0)=v(swn0) cross=last from=8n to=10n
meas tran cross1 when v(swp1)=v(swn1) cross=last from=8n to=10n
meas tran cross2 when v(swp2)=v(swn2) cross=last from=8n to=10n
meas tran cross3 when v(swp3)=v(swn3) cross=last from=8n to=10n
meas tran cross4 when v(swp4)=v(swn4) cross=last from=8n to=10n
meas tran cross5 when v(swp5)=v(swn5) cross=last from=8n to=10n
meas tran cross6 when v(swp6)=v(swn6) cross=last from=8n to=10n
meas tran cross7 when v(swp7)=v(swn7) cross=last from=8n to=10n
meas tran cross8 when v(swp8)=v(swn8) cross=last from=8n to=10n
meas tran cross9 when v(swp9)=v(swn9) cross=last from=8n to=10n
meas tran cross10 when v(swp10)=v(swn10) cross=last from=8n to=10n
meas tran cross11 when v(swp11)=v(swn11) cross=last from=8n to=10n
meas tran cross12 when v(swp12)=v(swn12) cross=last from=8n to=10n
meas tran cross13 when v(swp13)=v(swn13) cross=last from=8n to=10n
meas tran cross14 when v(swp14)=v(swn14) cross=last from=8n to=10n
meas tran cross15 when v(swp15)=v(swn15) cross=last from=8n to=10n
meas tran cross16 when v(swp16)=v(swn16) cross=last from=8n to=10n
meas tran cross17 when v(swp17)=v(swn17) cross=last from=8n to=10n
meas tran cross18 when v(swp18)=v(swn18) cross=last from=8n to=10n
meas tran cross_one when v(swp11)=v(swn11) cross=last from=18n to=20n

* hand-off time, reference cell
let handoff_ps_big = (cross11-clock_big)*1e12
let handoff_ps_one = (cross_one-clock_one)*1e12
let handoff_diff_ps = handoff_ps_big-handoff_ps_one
print handoff_ps_big handoff_ps_one handoff_diff_ps

* cell-to-cell skew in the 19-cell step
let crossings = vector(19)
let crossings[0] = cross0
let crossings[1] = cross1
let crossings[2] = cross2
let crossings[3] = cross3
let crossings[4] = cross4
let crossings[5] = cross5
let crossings[6] = cross6
let crossings[7] = cross7
let crossings[8] = cross8
let crossings[9] = cross9
let crossings[10] = cross10
let crossings[11] = cross11
let crossings[12] = cross12
let crossings[13] = cross13
let crossings[14] = cross14
let crossings[15] = cross15
let crossings[16] = cross16
let crossings[17] = cross17
let crossings[18] = cross18
let skew_ps = (vecmax(crossings)-vecmin(crossings))*1e12
print skew_ps

* vswl movement
meas tran vswl_big_start find v(vswl) at=8.4n
meas tran vswl_big_max max v(vswl) from=8.4n to=13.4n
meas tran vswl_big_min min v(vswl) from=8.4n to=13.4n
meas tran vswl_one_start find v(vswl) at=18.4n
meas tran vswl_one_max max v(vswl) from=18.4n to=20.5n
meas tran vswl_one_min min v(vswl) from=18.4n to=20.5n
let rise_big = vswl_big_max-vswl_big_start
let fall_big = vswl_big_start-vswl_big_min
let rise_one = vswl_one_max-vswl_one_start
let fall_one = vswl_one_start-vswl_one_min
let vswl_peak_mv_big = 500*(rise_big+fall_big+abs(rise_big-fall_big))
let vswl_peak_mv_one = 500*(rise_one+fall_one+abs(rise_one-fall_one))
meas tran vswl_far_start find v(vswl18) at=8.4n
meas tran vswl_far_max max v(vswl18) from=8.4n to=13.4n
meas tran vswl_far_min min v(vswl18) from=8.4n to=13.4n
let rise_far = vswl_far_max-vswl_far_start
let fall_far = vswl_far_start-vswl_far_min
let vswl_far_peak_mv_big = 500*(rise_far+fall_far+abs(rise_far-fall_far))
print vswl_peak_mv_big vswl_peak_mv_one vswl_far_peak_mv_big

* vy and T0 drain of the reference cell during both transitions
meas tran vy_big_start find v(xarray.vy11) at=8.4n
meas tran vy_big_min min v(xarray.vy11) from=8.4n to=10n
meas tran vy_one_start find v(xarray.vy11) at=18.4n
meas tran vy_one_min min v(xarray.vy11) from=18.4n to=20n
let dip_big = vy_big_start-vy_big_min
let dip_one = vy_one_start-vy_one_min
let vy_dip_mv = 500*(dip_big+dip_one+abs(dip_big-dip_one))
meas tran drain_big_min min v(xarray.ntail11) from=8.4n to=10n
meas tran drain_one_min min v(xarray.ntail11) from=18.4n to=20n
let t0_drain_min_v = 0.5*(drain_big_min+drain_one_min-abs(drain_big_min-drain_one_min))
print vy_dip_mv t0_drain_min_v
.endc
.end
