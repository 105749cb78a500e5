Yarstep power-down supply current, whole DAC
* ==============================================================================
* powerdown_current.spice  Supply current with power_down asserted
* ==============================================================================

* ---------------------------------------------------------------- supplies
* The decoder's vdd is taken from vddl, so moving vddl splits both logic
* supplies from avdd.
Vavdd  avdd  0 {vdd}
Vvddl  vddl  0 {vddl}
Vvdd   vdd   0 {vddl}

* ---------------------------------------------------------------- clock and reset
* The clock rises at 2.5 ns + n x 5 ns and stops low after the edge at
* 42.5 ns, three edges after pwdn has risen.
Vclkraw clk_raw 0 PULSE(0 1 2.5n 50p 50p 2.45n 5n)
Vclkrun clk_run 0 PWL(0 1 46n 1 46.1n 0)
Bclk   clk_source 0 V = v(clk_raw) * v(clk_run) * {vddl}
Rclk   clk_source clk 50
* rst_n is held high, as in dac_bench.inc
Vrst   rst_source 0 {vddl}
Rrst   rst_source rst_n 1k

* ---------------------------------------------------------------- mode and test pins
* power_down rises before the edge at 22.5 ns. q falls to 0 and park rises at
* 27.5 ns, pwdn at 32.5 ns.
Vpwdn  pwdn_source 0 PWL(0 0 20n 0 20.1n {vddl})
Rpwdn  pwdn_source power_down 1k
Rstby  0 standby 1k
Rtwos  0 twos_complement 1k
Rtest  0 test_en 1k
Rsel0  0 ts0     1k
Rsel1  0 ts1     1k
Rsel2  0 ts2     1k
Rsel3  0 ts3     1k
Rsel4  0 ts4     1k

* ---------------------------------------------------------------- code 128 until power-down
Vmsb   msb_source 0 {vddl}
Rd7    msb_source dac_d7 100
Rd6    0 dac_d6 100
Rd5    0 dac_d5 100
Rd4    0 dac_d4 100
Rd3    0 dac_d3 100
Rd2    0 dac_d2 100
Rd1    0 dac_d1 100
Rd0    0 dac_d0 100

* ---------------------------------------------------------------- reference, DAC and loads
* The reference source keeps driving iref, which bias_gen sinks to avss. It
* is the bench's and no supply's current.
Iref   0    iref 39.2u
Rref   iref 0    10meg

.include dac_core.inc

.control
save v(avdd) v(vddl) i(vavdd) i(vvddl) i(vvdd) v(outp) v(outn) v(xdac.vb0) v(xdac.vb1) v(xdac.vswl) v(xdac.pd)
save v(xdac.xdriver0.m) v(xdac.xdriver0.mb) v(xdac.xdriver0.s) v(xdac.xdriver0.sb) v(xdac.xdriver1.m) v(xdac.xdriver1.mb) v(xdac.xdriver1.s) v(xdac.xdriver1.sb) v(xdac.xdriver2.m) v(xdac.xdriver2.mb) v(xdac.xdriver2.s) v(xdac.xdriver2.sb) v(xdac.xdriver3.m) v(xdac.xdriver3.mb) v(xdac.xdriver3.s) v(xdac.xdriver3.sb) v(xdac.xdriver4.m) v(xdac.xdriver4.mb) v(xdac.xdriver4.s) v(xdac.xdriver4.sb) v(xdac.xdriver5.m) v(xdac.xdriver5.mb) v(xdac.xdriver5.s) v(xdac.xdriver5.sb) v(xdac.xdriver6.m) v(xdac.xdriver6.mb) v(xdac.xdriver6.s) v(xdac.xdriver6.sb) v(xdac.xdriver7.m) v(xdac.xdriver7.mb) v(xdac.xdriver7.s) v(xdac.xdriver7.sb) v(xdac.xdriver8.m) v(xdac.xdriver8.mb) v(xdac.xdriver8.s) v(xdac.xdriver8.sb) v(xdac.xdriver9.m) v(xdac.xdriver9.mb) v(xdac.xdriver9.s) v(xdac.xdriver9.sb) v(xdac.xdriver10.m) v(xdac.xdriver10.mb) v(xdac.xdriver10.s) v(xdac.xdriver10.sb) v(xdac.xdriver11.m) v(xdac.xdriver11.mb) v(xdac.xdriver11.s) v(xdac.xdriver11.sb) v(xdac.xdriver12.m) v(xdac.xdriver12.mb) v(xdac.xdriver12.s) v(xdac.xdriver12.sb) v(xdac.xdriver13.m) v(xdac.xdriver13.mb) v(xdac.xdriver13.s) v(xdac.xdriver13.sb) v(xdac.xdriver14.m) v(xdac.xdriver14.mb) v(xdac.xdriver14.s) v(xdac.xdriver14.sb) v(xdac.xdriver15.m) v(xdac.xdriver15.mb) v(xdac.xdriver15.s) v(xdac.xdriver15.sb) v(xdac.xdriver16.m) v(xdac.xdriver16.mb) v(xdac.xdriver16.s) v(xdac.xdriver16.sb) v(xdac.xdriver17.m) v(xdac.xdriver17.mb) v(xdac.xdriver17.s) v(xdac.xdriver17.sb) v(xdac.xdriver18.m) v(xdac.xdriver18.mb) v(xdac.xdriver18.s) v(xdac.xdriver18.sb)
* trtol 7 and KLU, where the decoder's XSPICE devices would set trtol 1. A tight
* run (reltol 1e-4, trtol 1, 10 ps) reads 3.649 uA at tt, 0.0005 uA above this one.
option reltol=1e-3
option klu
set xtrtol=7
tran 1n 400n

* ---------------------------------------------------------------- supply current, biases discharged
meas tran avdd_a avg i(vavdd) from=300n to=400n
meas tran vddl_a avg i(vvddl) from=300n to=400n
meas tran vdd_a  avg i(vvdd)  from=300n to=400n
meas tran avdd_early_a avg i(vavdd) from=200n to=300n
let avdd_ua  = -1e6 * avdd_a
let vddl_ua  = -1e6 * vddl_a
let vdd_ua   = -1e6 * vdd_a
let total_ua = avdd_ua + vddl_ua + vdd_ua
let avdd_early_ua = -1e6 * avdd_early_a
print avdd_ua vddl_ua vdd_ua total_ua avdd_early_ua

* ---------------------------------------------------------------- bias nodes and output leakage
meas tran vb0_end  find v(xdac.vb0)  at=399n
meas tran vb1_end  find v(xdac.vb1)  at=399n
meas tran vswl_end find v(xdac.vswl) at=399n
meas tran avdd_end find v(avdd) at=399n
let vb0_mv  = 1000 * vb0_end
let vb1_mv  = 1000 * vb1_end
let vswl_mv = 1000 * vswl_end
let load_ua = 1e6 * (2 * v(avdd) - v(outp) - v(outn)) / 50
meas tran outputs_ua avg load_ua from=300n to=400n
print vb0_mv vb1_mv vswl_mv

* ---------------------------------------------------------------- latch states at the end
* A latch node more than a tenth of its supply from either rail counts as
* undefined. Masters sit on vddl and slaves on avdd.
meas tran vddl_end find v(vddl) at=399n
let latches_undefined = 0
foreach node v(xdac.xdriver0.m) v(xdac.xdriver0.mb) v(xdac.xdriver1.m) v(xdac.xdriver1.mb) v(xdac.xdriver2.m) v(xdac.xdriver2.mb) v(xdac.xdriver3.m) v(xdac.xdriver3.mb) v(xdac.xdriver4.m) v(xdac.xdriver4.mb) v(xdac.xdriver5.m) v(xdac.xdriver5.mb) v(xdac.xdriver6.m) v(xdac.xdriver6.mb) v(xdac.xdriver7.m) v(xdac.xdriver7.mb) v(xdac.xdriver8.m) v(xdac.xdriver8.mb) v(xdac.xdriver9.m) v(xdac.xdriver9.mb) v(xdac.xdriver10.m) v(xdac.xdriver10.mb) v(xdac.xdriver11.m) v(xdac.xdriver11.mb) v(xdac.xdriver12.m) v(xdac.xdriver12.mb) v(xdac.xdriver13.m) v(xdac.xdriver13.mb) v(xdac.xdriver14.m) v(xdac.xdriver14.mb) v(xdac.xdriver15.m) v(xdac.xdriver15.mb) v(xdac.xdriver16.m) v(xdac.xdriver16.mb) v(xdac.xdriver17.m) v(xdac.xdriver17.mb) v(xdac.xdriver18.m) v(xdac.xdriver18.mb)
  meas tran level find $node at=399n
  let level = level / vddl_end
  let latches_undefined = latches_undefined + (level gt 0.1) * (level lt 0.9)
end
foreach node v(xdac.xdriver0.s) v(xdac.xdriver0.sb) v(xdac.xdriver1.s) v(xdac.xdriver1.sb) v(xdac.xdriver2.s) v(xdac.xdriver2.sb) v(xdac.xdriver3.s) v(xdac.xdriver3.sb) v(xdac.xdriver4.s) v(xdac.xdriver4.sb) v(xdac.xdriver5.s) v(xdac.xdriver5.sb) v(xdac.xdriver6.s) v(xdac.xdriver6.sb) v(xdac.xdriver7.s) v(xdac.xdriver7.sb) v(xdac.xdriver8.s) v(xdac.xdriver8.sb) v(xdac.xdriver9.s) v(xdac.xdriver9.sb) v(xdac.xdriver10.s) v(xdac.xdriver10.sb) v(xdac.xdriver11.s) v(xdac.xdriver11.sb) v(xdac.xdriver12.s) v(xdac.xdriver12.sb) v(xdac.xdriver13.s) v(xdac.xdriver13.sb) v(xdac.xdriver14.s) v(xdac.xdriver14.sb) v(xdac.xdriver15.s) v(xdac.xdriver15.sb) v(xdac.xdriver16.s) v(xdac.xdriver16.sb) v(xdac.xdriver17.s) v(xdac.xdriver17.sb) v(xdac.xdriver18.s) v(xdac.xdriver18.sb)
  meas tran level find $node at=399n
  let level = level / avdd_end
  let latches_undefined = latches_undefined + (level gt 0.1) * (level lt 0.9)
end
print latches_undefined
.endc

.end
