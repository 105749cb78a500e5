Yarstep standby: entry and exit in the middle of the sine, whole DAC
* ==============================================================================
* standby.spice  Standby entry, supply current and exit, whole DAC
* ==============================================================================
* The sine runs from clock 0. standby is applied at 100 ns and taken at the
* edge of 102.5 ns, so q goes to 0 and park rises at 107.5 ns, with code 246
* in the latches. It is removed at 290 ns, q resumes at 297.5 ns with code
* 229 and park falls at 302.5 ns. park_b rises slowly, and the switch gates
* come back up to 15 ns later.

.include sine_codes.inc

* ---------------------------------------------------------------- supplies
* The logic supply is a parameter of its own, so a run can split it from avdd.
.param vlogic = {vdd}
Vavdd  avdd  0 {vdd}
Vvddl  vddl  0 {vddl}
Vvdd   vdd   0 {vlogic}

* ---------------------------------------------------------------- clock, reset, mode
* The clock rises at 2.5 ns + n x 5 ns, half a period after code n is applied.
Vclk   clk_source  0 PULSE(0 {vddl} 2.5n 50p 50p 2.45n 5n)
Rclk   clk_source  clk     50
* rst_n is held high, as in dac_bench.inc
Vrst   rst_source  0 {vlogic}
Rrst   rst_source  rst_n   1k
Vstby  stby_source 0 PWL(0 0 100n 0 100.1n {vlogic} 290n {vlogic} 290.1n 0)
Rstby  stby_source standby 1k
Rtest  0 test_en 1k
Rsel0  0 ts0     1k
Rsel1  0 ts1     1k
Rsel2  0 ts2     1k
Rsel3  0 ts3     1k
Rsel4  0 ts4     1k
Rtwos  0 twos_complement 1k
Rpwdn  0 power_down 1k

* ---------------------------------------------------------------- reference, DAC and loads
Iref   0    iref  39.2u
Rref   iref 0     10meg

.include dac_core.inc

.control
save v(outp) v(outn) v(avdd) v(vddl) v(vdd) i(vavdd) i(vvddl) i(vvdd) v(xdac.vb0)
save v(xdac.park) v(xdac.park_b) v(xdac.swp11) v(xdac.swn11)
save v(xdac.xdriver0.m) v(xdac.xdriver0.mb) v(xdac.xdriver0.s) v(xdac.xdriver0.sb)
save v(xdac.xdriver1.m) v(xdac.xdriver1.mb) v(xdac.xdriver1.s) v(xdac.xdriver1.sb)
save v(xdac.xdriver2.m) v(xdac.xdriver2.mb) v(xdac.xdriver2.s) v(xdac.xdriver2.sb)
save v(xdac.xdriver3.m) v(xdac.xdriver3.mb) v(xdac.xdriver3.s) v(xdac.xdriver3.sb)
save v(xdac.xdriver4.m) v(xdac.xdriver4.mb) v(xdac.xdriver4.s) v(xdac.xdriver4.sb)
save v(xdac.xdriver5.m) v(xdac.xdriver5.mb) v(xdac.xdriver5.s) v(xdac.xdriver5.sb)
save v(xdac.xdriver6.m) v(xdac.xdriver6.mb) v(xdac.xdriver6.s) v(xdac.xdriver6.sb)
save v(xdac.xdriver7.m) v(xdac.xdriver7.mb) v(xdac.xdriver7.s) v(xdac.xdriver7.sb)
save v(xdac.xdriver8.m) v(xdac.xdriver8.mb) v(xdac.xdriver8.s) v(xdac.xdriver8.sb)
save v(xdac.xdriver9.m) v(xdac.xdriver9.mb) v(xdac.xdriver9.s) v(xdac.xdriver9.sb)
save v(xdac.xdriver10.m) v(xdac.xdriver10.mb) v(xdac.xdriver10.s) v(xdac.xdriver10.sb)
save v(xdac.xdriver11.m) v(xdac.xdriver11.mb) v(xdac.xdriver11.s) v(xdac.xdriver11.sb)
save v(xdac.xdriver12.m) v(xdac.xdriver12.mb) v(xdac.xdriver12.s) v(xdac.xdriver12.sb)
save v(xdac.xdriver13.m) v(xdac.xdriver13.mb) v(xdac.xdriver13.s) v(xdac.xdriver13.sb)
save v(xdac.xdriver14.m) v(xdac.xdriver14.mb) v(xdac.xdriver14.s) v(xdac.xdriver14.sb)
save v(xdac.xdriver15.m) v(xdac.xdriver15.mb) v(xdac.xdriver15.s) v(xdac.xdriver15.sb)
save v(xdac.xdriver16.m) v(xdac.xdriver16.mb) v(xdac.xdriver16.s) v(xdac.xdriver16.sb)
save v(xdac.xdriver17.m) v(xdac.xdriver17.mb) v(xdac.xdriver17.s) v(xdac.xdriver17.sb)
save v(xdac.xdriver18.m) v(xdac.xdriver18.mb) v(xdac.xdriver18.s) v(xdac.xdriver18.sb)
* reltol 1e-3 as in the sfdr testbench, trtol 7, KLU, and steps up to 200 ps on
* the 50 ps grid that the readings below index. A tight run (reltol 1e-4, trtol 1,
* 10 ps) reads a mode_step_ratio of 0.846 at tt, 0.012 below this one.
option reltol=1e-3
option klu
set xtrtol=7
tran 50p 335n 0 200p

* ---------------------------------------------------------------- supply current while parked
* Over 26 clocks from 150 ns, 40 ns after the park, with the clock running.
let avdd_w = -v(avdd)*i(vavdd)
let vddl_w = -v(vddl)*i(vvddl)
let vdd_w  = -v(vdd)*i(vvdd)
meas tran standby_avdd_w avg avdd_w from=150n to=280n
meas tran standby_vddl_w avg vddl_w from=150n to=280n
meas tran standby_vdd_w  avg vdd_w  from=150n to=280n
let standby_avdd_mw = standby_avdd_w*1e3
let standby_vddl_mw = standby_vddl_w*1e3
let standby_vdd_mw  = standby_vdd_w*1e3
let standby_mw = standby_avdd_mw + standby_vddl_mw + standby_vdd_mw
print standby_mw standby_avdd_mw standby_vddl_mw standby_vdd_mw
meas tran active_avdd_w avg avdd_w from=40n to=100n
meas tran active_vddl_w avg vddl_w from=40n to=100n
meas tran active_vdd_w  avg vdd_w  from=40n to=100n
let active_mw = (active_avdd_w + active_vddl_w + active_vdd_w)*1e3
print active_mw

* ---------------------------------------------------------------- park timing
* from the clock edge that registers the mode to park at half avdd
let park_level = v(xdac.park)/v(avdd)
meas tran park_rise_s when park_level=0.5 rise=1
meas tran park_fall_s when park_level=0.5 fall=1
let park_rise_ns = (park_rise_s - 107.5n)*1e9
let park_fall_ns = (park_fall_s - 302.5n)*1e9
print park_rise_ns park_fall_ns
* from the same edge to the released switch gate of cell 11 at 80 % of avdd
let gate_high = 0.5*(v(xdac.swp11) + v(xdac.swn11) + abs(v(xdac.swp11) - v(xdac.swn11)))/v(avdd)
meas tran release_s when gate_high=0.8 rise=1 from=302.5n
let release_ns = (release_s - 302.5n)*1e9
print release_ns

* ---------------------------------------------------------------- output steps
* The differential output is read once a clock, at 4.5 ns + n x 5 ns, just
* ahead of the next crossing. The sine's own largest step between such
* readings is taken over clocks 4 to 19, which hold code steps of 165 and
* 166. Entering standby, the output is compared with its last reading
* before park rises, over the next two clocks, so a pulse between readings
* counts too. Leaving it, the output is compared with its parked level over
* the six clocks that hold the release. The codes there lie at most 251
* steps of the differential output from that level (code 253), well inside
* the sine's largest step of 332, so what shows above it is charge drawn
* back into the parked tails.
linearize
let differential = v(outp) - v(outn)
let sample = 0
let sine_step = 0
let n = 4
dowhile n lt 20
  let index = floor((4.5n + n*5n)/50p + 0.5)
  let next  = floor((9.5n + n*5n)/50p + 0.5)
  let step = abs(differential[next] - differential[index])
  if step gt sine_step
    let sine_step = step
  end
  let n = n + 1
end
let entry_start = floor(104.5n/50p + 0.5)
let entry_end   = floor(114.5n/50p + 0.5)
let exit_start  = floor(299.5n/50p + 0.5)
let exit_end    = floor(329.5n/50p + 0.5)
let entry_step = 0
let k = entry_start
dowhile k le entry_end
  let step = abs(differential[k] - differential[entry_start])
  if step gt entry_step
    let entry_step = step
  end
  let k = k + 1
end
let exit_step = 0
let k = exit_start
dowhile k le exit_end
  let step = abs(differential[k] - differential[exit_start])
  if step gt exit_step
    let exit_step = step
  end
  let k = k + 1
end
let sine_step_mv  = sine_step*1e3
let entry_step_mv = entry_step*1e3
let exit_step_mv  = exit_step*1e3
let mode_step_ratio = entry_step/sine_step
if exit_step gt entry_step
  let mode_step_ratio = exit_step/sine_step
end
print sine_step_mv entry_step_mv exit_step_mv mode_step_ratio

* ---------------------------------------------------------------- parked output
* Both outputs sit at avdd, with leakage only, once the gates are parked.
meas tran parked_outp_v min v(outp) from=150n to=280n
meas tran parked_outn_v min v(outn) from=150n to=280n
meas tran parked_avdd_v avg v(avdd) from=150n to=280n
let parked_drop_mv = 1e3*(parked_avdd_v - parked_outp_v)
if parked_avdd_v - parked_outn_v gt parked_avdd_v - parked_outp_v
  let parked_drop_mv = 1e3*(parked_avdd_v - parked_outn_v)
end
print parked_drop_mv

* ---------------------------------------------------------------- vb0 on the way out
meas tran vb0_before_exit_v find v(xdac.vb0) at=302.5n
meas tran vb0_after_exit_v  max  v(xdac.vb0) from=302.5n to=335n
let vb0_exit_kick_mv = 1e3*(vb0_after_exit_v - vb0_before_exit_v)
meas tran vb0_active_v  avg v(xdac.vb0) from=40n to=100n
meas tran vb0_parked_v  min v(xdac.vb0) from=107.5n to=302.5n
let vb0_entry_kick_mv = 1e3*(vb0_active_v - vb0_parked_v)
print vb0_exit_kick_mv vb0_entry_kick_mv

* ---------------------------------------------------------------- latches at the end
* Each master and slave pair is read at 334.5 ns, with the clock high: the
* two nodes of a pair must sit at opposite rails.
let last = floor(334.5n/50p + 0.5)
let splits = vector(38)
let splits[0] = abs(v(xdac.xdriver0.m)[last] - v(xdac.xdriver0.mb)[last])/v(vddl)[last]
let splits[1] = abs(v(xdac.xdriver0.s)[last] - v(xdac.xdriver0.sb)[last])/v(avdd)[last]
let splits[2] = abs(v(xdac.xdriver1.m)[last] - v(xdac.xdriver1.mb)[last])/v(vddl)[last]
let splits[3] = abs(v(xdac.xdriver1.s)[last] - v(xdac.xdriver1.sb)[last])/v(avdd)[last]
let splits[4] = abs(v(xdac.xdriver2.m)[last] - v(xdac.xdriver2.mb)[last])/v(vddl)[last]
let splits[5] = abs(v(xdac.xdriver2.s)[last] - v(xdac.xdriver2.sb)[last])/v(avdd)[last]
let splits[6] = abs(v(xdac.xdriver3.m)[last] - v(xdac.xdriver3.mb)[last])/v(vddl)[last]
let splits[7] = abs(v(xdac.xdriver3.s)[last] - v(xdac.xdriver3.sb)[last])/v(avdd)[last]
let splits[8] = abs(v(xdac.xdriver4.m)[last] - v(xdac.xdriver4.mb)[last])/v(vddl)[last]
let splits[9] = abs(v(xdac.xdriver4.s)[last] - v(xdac.xdriver4.sb)[last])/v(avdd)[last]
let splits[10] = abs(v(xdac.xdriver5.m)[last] - v(xdac.xdriver5.mb)[last])/v(vddl)[last]
let splits[11] = abs(v(xdac.xdriver5.s)[last] - v(xdac.xdriver5.sb)[last])/v(avdd)[last]
let splits[12] = abs(v(xdac.xdriver6.m)[last] - v(xdac.xdriver6.mb)[last])/v(vddl)[last]
let splits[13] = abs(v(xdac.xdriver6.s)[last] - v(xdac.xdriver6.sb)[last])/v(avdd)[last]
let splits[14] = abs(v(xdac.xdriver7.m)[last] - v(xdac.xdriver7.mb)[last])/v(vddl)[last]
let splits[15] = abs(v(xdac.xdriver7.s)[last] - v(xdac.xdriver7.sb)[last])/v(avdd)[last]
let splits[16] = abs(v(xdac.xdriver8.m)[last] - v(xdac.xdriver8.mb)[last])/v(vddl)[last]
let splits[17] = abs(v(xdac.xdriver8.s)[last] - v(xdac.xdriver8.sb)[last])/v(avdd)[last]
let splits[18] = abs(v(xdac.xdriver9.m)[last] - v(xdac.xdriver9.mb)[last])/v(vddl)[last]
let splits[19] = abs(v(xdac.xdriver9.s)[last] - v(xdac.xdriver9.sb)[last])/v(avdd)[last]
let splits[20] = abs(v(xdac.xdriver10.m)[last] - v(xdac.xdriver10.mb)[last])/v(vddl)[last]
let splits[21] = abs(v(xdac.xdriver10.s)[last] - v(xdac.xdriver10.sb)[last])/v(avdd)[last]
let splits[22] = abs(v(xdac.xdriver11.m)[last] - v(xdac.xdriver11.mb)[last])/v(vddl)[last]
let splits[23] = abs(v(xdac.xdriver11.s)[last] - v(xdac.xdriver11.sb)[last])/v(avdd)[last]
let splits[24] = abs(v(xdac.xdriver12.m)[last] - v(xdac.xdriver12.mb)[last])/v(vddl)[last]
let splits[25] = abs(v(xdac.xdriver12.s)[last] - v(xdac.xdriver12.sb)[last])/v(avdd)[last]
let splits[26] = abs(v(xdac.xdriver13.m)[last] - v(xdac.xdriver13.mb)[last])/v(vddl)[last]
let splits[27] = abs(v(xdac.xdriver13.s)[last] - v(xdac.xdriver13.sb)[last])/v(avdd)[last]
let splits[28] = abs(v(xdac.xdriver14.m)[last] - v(xdac.xdriver14.mb)[last])/v(vddl)[last]
let splits[29] = abs(v(xdac.xdriver14.s)[last] - v(xdac.xdriver14.sb)[last])/v(avdd)[last]
let splits[30] = abs(v(xdac.xdriver15.m)[last] - v(xdac.xdriver15.mb)[last])/v(vddl)[last]
let splits[31] = abs(v(xdac.xdriver15.s)[last] - v(xdac.xdriver15.sb)[last])/v(avdd)[last]
let splits[32] = abs(v(xdac.xdriver16.m)[last] - v(xdac.xdriver16.mb)[last])/v(vddl)[last]
let splits[33] = abs(v(xdac.xdriver16.s)[last] - v(xdac.xdriver16.sb)[last])/v(avdd)[last]
let splits[34] = abs(v(xdac.xdriver17.m)[last] - v(xdac.xdriver17.mb)[last])/v(vddl)[last]
let splits[35] = abs(v(xdac.xdriver17.s)[last] - v(xdac.xdriver17.sb)[last])/v(avdd)[last]
let splits[36] = abs(v(xdac.xdriver18.m)[last] - v(xdac.xdriver18.mb)[last])/v(vddl)[last]
let splits[37] = abs(v(xdac.xdriver18.s)[last] - v(xdac.xdriver18.sb)[last])/v(avdd)[last]
let latch_split = vecmin(splits)
print latch_split
.endc

.end
