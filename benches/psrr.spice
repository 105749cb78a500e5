Yarstep supply rejection: 10 MHz tone on avdd at full-scale code
* ==============================================================================
* psrr.spice  Analog-supply tone to the differential output
* ==============================================================================
* Code 255 from 2 ns on. The 200 ns record from 100 ns holds two periods of
* the tone, well after vswl settles from the reset code.

.include ../spice/decoder.spice
.include ../spice/dac_top.spice

* The decoder's library is built by 'make decoder'. The path is quoted so that
* ngspice keeps its case.
.model decoder_logic d_cosim simulation="$ROOT/build/decoder/decoder_cosim.so" delay=10p

* ---------------------------------------------------------------- supplies
* 10 mV at 10 MHz on avdd, which also feeds the loads
Vavdd avdd 0 SIN({vdd} 10m 10meg)
Vvddl vddl 0 {vddl}
Vvdd  vdd  0 {vdd}

* ---------------------------------------------------------------- clock, reset, code
Vclk   clk_source  0 PULSE(0 {vddl} 2.5n 50p 50p 2.45n 5n)
Rclk   clk_source  clk     50
Vrst   rst_source  0 PWL(0 0 2n 0 2.1n {vdd})
Rrst   rst_source  rst_n   1k
Vcode  code_source 0 {vdd}
Rd0    code_source d0      1k
Rd1    code_source d1      1k
Rd2    code_source d2      1k
Rd3    code_source d3      1k
Rd4    code_source d4      1k
Rd5    code_source d5      1k
Rd6    code_source d6      1k
Rd7    code_source d7      1k
Rtest  0 test_en 1k
Rsel0  0 ts0     1k
Rsel1  0 ts1     1k
Rsel2  0 ts2     1k
Rsel3  0 ts3     1k
Rsel4  0 ts4     1k

* ---------------------------------------------------------------- reference
* 39.2 uA Norton source returned to avss, never to avdd
Iref   0    iref  39.2u
Rref   iref 0     10meg

* ---------------------------------------------------------------- DAC and loads
Xdac clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 test_en ts0 ts1 ts2 ts3 ts4 iref outp outn
+ avdd 0 vddl 0 vdd 0 dac_top
Rloadp avdd outp 50
Rloadn avdd outn 50
Cpadp  outp 0 0.25p
Cpadn  outn 0 0.25p

.control
save v(outp) v(outn) v(xdac.vswl)
* reltol 1e-3 as in the sfdr bench. The small-signal check (psrr_ac bench)
* agrees within 0.1 dB at tt.
option reltol=1e-3
tran 50p 301n

meas tran vswl_pp_v pp v(xdac.vswl) from=100n to=300n
let vswl_pp_mv = vswl_pp_v*1e3
print vswl_pp_mv

let differential = v(outp)-v(outn)
wrdata psrr_trace.txt differential
.endc
.end
