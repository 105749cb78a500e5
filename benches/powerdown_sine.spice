Yarstep power-down entered and left during a full-scale sine, whole DAC
* ==============================================================================
* powerdown_sine.spice  Power-down entry and exit during the sine
* ==============================================================================

.include sine_codes.inc

* ---------------------------------------------------------------- supplies
* The decoder's vdd is taken from vddl, so moving vddl splits both logic
* supplies from avdd.
Vavdd  avdd  0 {vdd}
Vvddl  vddl  0 {vddl}
Vvdd   vdd   0 {vddl}

* ---------------------------------------------------------------- clock and reset
* The clock rises at 2.5 ns + n x 5 ns. It stops low after the edge at
* 77.5 ns and runs again from the edge at 147.5 ns.
Vclkraw clk_raw 0 PULSE(0 1 2.5n 50p 50p 2.45n 5n)
Vclkrun clk_run 0 PWL(0 1 81n 1 81.1n 0 146n 0 146.1n 1)
Bclk   clk_source 0 V = v(clk_raw) * v(clk_run) * {vddl}
Rclk   clk_source clk 50
* rst_n is held high, as in dac_bench.inc
Vrst   rst_source 0 {vddl}
Rrst   rst_source rst_n 1k

* ---------------------------------------------------------------- power_down
* Seen at 57.5 ns: q falls to 0 and park rises at 62.5 ns, pwdn at 67.5 ns.
* The last code out before the park is code 10, 254, so the entry starts
* from a full-scale output. Seen low at 152.5 ns: q resumes and pwdn falls
* at 157.5 ns, park falls at 162.5 ns.
Vpwdn  pwdn_source 0 PWL(0 0 55n 0 55.1n {vddl} 150n {vddl} 150.1n 0)
Rpwdn  pwdn_source power_down 1k
Rstby  0 standby 1k
Rtwos  0 twos_complement 1k
Rtest  0 test_en 1k
Rsel0  0 ts0     1k
Rsel1  0 ts1     1k
Rsel2  0 ts2     1k
Rsel3  0 ts3     1k
Rsel4  0 ts4     1k

* ---------------------------------------------------------------- reference, DAC and loads
Iref   0    iref 39.2u
Rref   iref 0    10meg

.include dac_core.inc

.control
save v(avdd) v(vddl) v(outp) v(outn) v(xdac.vb0) v(xdac.vswl) v(xdac.pd)
save v(xdac.xdriver0.m) v(xdac.xdriver0.mb) v(xdac.xdriver0.s) v(xdac.xdriver0.sb) v(xdac.xdriver1.m) v(xdac.xdriver1.mb) v(xdac.xdriver1.s) v(xdac.xdriver1.sb) v(xdac.xdriver2.m) v(xdac.xdriver2.mb) v(xdac.xdriver2.s) v(xdac.xdriver2.sb) v(xdac.xdriver3.m) v(xdac.xdriver3.mb) v(xdac.xdriver3.s) v(xdac.xdriver3.sb) v(xdac.xdriver4.m) v(xdac.xdriver4.mb) v(xdac.xdriver4.s) v(xdac.xdriver4.sb) v(xdac.xdriver5.m) v(xdac.xdriver5.mb) v(xdac.xdriver5.s) v(xdac.xdriver5.sb) v(xdac.xdriver6.m) v(xdac.xdriver6.mb) v(xdac.xdriver6.s) v(xdac.xdriver6.sb) v(xdac.xdriver7.m) v(xdac.xdriver7.mb) v(xdac.xdriver7.s) v(xdac.xdriver7.sb) v(xdac.xdriver8.m) v(xdac.xdriver8.mb) v(xdac.xdriver8.s) v(xdac.xdriver8.sb) v(xdac.xdriver9.m) v(xdac.xdriver9.mb) v(xdac.xdriver9.s) v(xdac.xdriver9.sb) v(xdac.xdriver10.m) v(xdac.xdriver10.mb) v(xdac.xdriver10.s) v(xdac.xdriver10.sb) v(xdac.xdriver11.m) v(xdac.xdriver11.mb) v(xdac.xdriver11.s) v(xdac.xdriver11.sb) v(xdac.xdriver12.m) v(xdac.xdriver12.mb) v(xdac.xdriver12.s) v(xdac.xdriver12.sb) v(xdac.xdriver13.m) v(xdac.xdriver13.mb) v(xdac.xdriver13.s) v(xdac.xdriver13.sb) v(xdac.xdriver14.m) v(xdac.xdriver14.mb) v(xdac.xdriver14.s) v(xdac.xdriver14.sb) v(xdac.xdriver15.m) v(xdac.xdriver15.mb) v(xdac.xdriver15.s) v(xdac.xdriver15.sb) v(xdac.xdriver16.m) v(xdac.xdriver16.mb) v(xdac.xdriver16.s) v(xdac.xdriver16.sb) v(xdac.xdriver17.m) v(xdac.xdriver17.mb) v(xdac.xdriver17.s) v(xdac.xdriver17.sb) v(xdac.xdriver18.m) v(xdac.xdriver18.mb) v(xdac.xdriver18.s) v(xdac.xdriver18.sb)
* trtol 7 and KLU, where the decoder's XSPICE devices would set trtol 1. A tight run
* (reltol 1e-4, trtol 1, 10 ps) reads a mode_step_ratio of 0.767 at tt and 0.685 at
* ss_hot, 0.0002 and 0.0016 above this one.
option reltol=1e-3
option klu
set xtrtol=7
tran 200p 250n
let differential_ua = 1e6 * (v(outn) - v(outp)) / 50

* ---------------------------------------------------------------- clock-to-clock steps
* Code n reaches the output after the falling edge at n x 5 ns + 10 ns. The
* output is read twice a clock, 2 ns after each falling edge and 0.5 ns
* before the next, so a level held for part of a clock is read too. Reads up
* to 62 ns hold codes 0 to 10 of the sine, and every later read may carry the
* mode change.
let sine_step_ua = 0
let mode_step_ua = 0
let read = 3
meas tran previous find differential_ua at=12n
while read lt 97
  let read = read + 1
  let read_time = 4.5e-9 + 2.5e-9 * read
  meas tran sample find differential_ua at=$&read_time
  let step = abs(sample - previous)
  if read_time < 63e-9
    if step > sine_step_ua
      let sine_step_ua = step
    end
  else
    if step > mode_step_ua
      let mode_step_ua = step
    end
  end
  let previous = sample
end
let mode_step_ratio = mode_step_ua / sine_step_ua
print sine_step_ua mode_step_ua mode_step_ratio

* ---------------------------------------------------------------- output while powered down
meas tran asleep_output_ua avg differential_ua from=100n to=140n
meas tran vb0_asleep find v(xdac.vb0) at=140n
meas tran vswl_asleep find v(xdac.vswl) at=140n
let vb0_asleep_mv = 1000 * vb0_asleep
let vswl_asleep_mv = 1000 * vswl_asleep
print asleep_output_ua vb0_asleep_mv vswl_asleep_mv

* ---------------------------------------------------------------- latch states
* Read with the clock stopped at 140 ns and at 249.9 ns. A latch node more
* than a tenth of its supply from either rail counts as undefined. Masters
* sit on vddl and slaves on avdd.
let last = length(v(avdd)) - 1
let latches_undefined_stopped = 0
let latches_undefined_end = 0
foreach node v(xdac.xdriver0.m) v(xdac.xdriver0.mb) v(xdac.xdriver1.m) v(xdac.xdriver1.mb) v(xdac.xdriver2.m) v(xdac.xdriver2.mb) v(xdac.xdriver3.m) v(xdac.xdriver3.mb) v(xdac.xdriver4.m) v(xdac.xdriver4.mb) v(xdac.xdriver5.m) v(xdac.xdriver5.mb) v(xdac.xdriver6.m) v(xdac.xdriver6.mb) v(xdac.xdriver7.m) v(xdac.xdriver7.mb) v(xdac.xdriver8.m) v(xdac.xdriver8.mb) v(xdac.xdriver9.m) v(xdac.xdriver9.mb) v(xdac.xdriver10.m) v(xdac.xdriver10.mb) v(xdac.xdriver11.m) v(xdac.xdriver11.mb) v(xdac.xdriver12.m) v(xdac.xdriver12.mb) v(xdac.xdriver13.m) v(xdac.xdriver13.mb) v(xdac.xdriver14.m) v(xdac.xdriver14.mb) v(xdac.xdriver15.m) v(xdac.xdriver15.mb) v(xdac.xdriver16.m) v(xdac.xdriver16.mb) v(xdac.xdriver17.m) v(xdac.xdriver17.mb) v(xdac.xdriver18.m) v(xdac.xdriver18.mb)
  meas tran level find $node at=140n
  let level = level / v(vddl)[last]
  let latches_undefined_stopped = latches_undefined_stopped + (level gt 0.1) * (level lt 0.9)
  meas tran level find $node at=249.9n
  let level = level / v(vddl)[last]
  let latches_undefined_end = latches_undefined_end + (level gt 0.1) * (level lt 0.9)
end
foreach node v(xdac.xdriver0.s) v(xdac.xdriver0.sb) v(xdac.xdriver1.s) v(xdac.xdriver1.sb) v(xdac.xdriver2.s) v(xdac.xdriver2.sb) v(xdac.xdriver3.s) v(xdac.xdriver3.sb) v(xdac.xdriver4.s) v(xdac.xdriver4.sb) v(xdac.xdriver5.s) v(xdac.xdriver5.sb) v(xdac.xdriver6.s) v(xdac.xdriver6.sb) v(xdac.xdriver7.s) v(xdac.xdriver7.sb) v(xdac.xdriver8.s) v(xdac.xdriver8.sb) v(xdac.xdriver9.s) v(xdac.xdriver9.sb) v(xdac.xdriver10.s) v(xdac.xdriver10.sb) v(xdac.xdriver11.s) v(xdac.xdriver11.sb) v(xdac.xdriver12.s) v(xdac.xdriver12.sb) v(xdac.xdriver13.s) v(xdac.xdriver13.sb) v(xdac.xdriver14.s) v(xdac.xdriver14.sb) v(xdac.xdriver15.s) v(xdac.xdriver15.sb) v(xdac.xdriver16.s) v(xdac.xdriver16.sb) v(xdac.xdriver17.s) v(xdac.xdriver17.sb) v(xdac.xdriver18.s) v(xdac.xdriver18.sb)
  meas tran level find $node at=140n
  let level = level / v(avdd)[last]
  let latches_undefined_stopped = latches_undefined_stopped + (level gt 0.1) * (level lt 0.9)
  meas tran level find $node at=249.9n
  let level = level / v(avdd)[last]
  let latches_undefined_end = latches_undefined_end + (level gt 0.1) * (level lt 0.9)
end
print latches_undefined_stopped latches_undefined_end
.endc

.end
