Yarstep latch supply: 20 mV tone on vddl under the SFDR sine
* ==============================================================================
* latch_supply.spice  SFDR sine with a tone on the latch supply
* ==============================================================================
* The 128-code table repeats from clock 0, so the 640 ns record that starts at
* 40 ns holds exactly one period. benches/sfdr_post.py reads the trace.

.include ../spice/decoder.spice
.include ../spice/dac_top.spice

* The decoder's library is built by 'make decoder'. The path is quoted so that
* ngspice keeps its case.
.model decoder_logic d_cosim simulation="$ROOT/build/decoder/decoder_cosim.so" delay=10p
.include sine_codes.inc

* ---------------------------------------------------------------- supplies
Vavdd avdd 0 {vdd}
* 20 mV at 10.9375 MHz, bin 7 of the record
Vvddl vddl 0 SIN({vddl} 20m 10.9375meg)
Vvdd  vdd  0 {vdd}

* ---------------------------------------------------------------- clock, reset, mode
Vclk   clk_source  0 PULSE(0 {vddl} 2.5n 50p 50p 2.45n 5n)
Rclk   clk_source  clk     50
Vrst   rst_source  0 PWL(0 0 2n 0 2.1n {vdd})
Rrst   rst_source  rst_n   1k
Rtest  0 test_en 1k
Rsel0  0 ts0     1k
Rsel1  0 ts1     1k
Rsel2  0 ts2     1k
Rsel3  0 ts3     1k
Rsel4  0 ts4     1k

* ---------------------------------------------------------------- reference
* 39.2 uA Norton source returned to avss
Iref   0    iref  39.2u
Rref   iref 0     10meg

* ---------------------------------------------------------------- DAC and loads
Xdac clk rst_n dac_d0 dac_d1 dac_d2 dac_d3 dac_d4 dac_d5 dac_d6 dac_d7 test_en ts0 ts1 ts2 ts3 ts4 iref outp outn
+ avdd 0 vddl 0 vdd 0 dac_top
Rloadp avdd outp 50
Rloadn avdd outn 50
* pad capacitance, from benches/pad_cap.spice
Cpadp  outp 0 0.25p
Cpadn  outn 0 0.25p

.control
save v(outp) v(outn) v(avdd) v(vddl) v(vdd) i(vavdd) i(vvddl) i(vvdd) v(xdac.vswl)
* reltol 1e-3 read 62.14 dBc where 1e-4 read 62.18 dBc (tt, schematic) in
* about half the CPU time.
option reltol=1e-3
tran 50p 681n

* power over the record, load current included
let supply_w = -(v(avdd)*i(vavdd) + v(vddl)*i(vvddl) + v(vdd)*i(vvdd))
meas tran power_w avg supply_w from=40n to=680n
let power_mw = power_w*1e3
print power_mw

meas tran vswl_pp_v pp v(xdac.vswl) from=40n to=680n
let vswl_pp_mv = vswl_pp_v*1e3
print vswl_pp_mv

let differential = v(outp)-v(outn)
wrdata sfdr_trace.txt differential
.endc
.end
