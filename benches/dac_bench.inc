* ==============================================================================
* dac_bench.inc  Clock, reset, reference and loads of whole-DAC testbenches
* ==============================================================================
* The including deck supplies avdd, vddl and vdd, and drives dac_d0 to dac_d7.

.include ../spice/decoder.spice
.include ../spice/dac_top.spice

* The decoder's library is built by 'make decoder'. The path is quoted so that
* ngspice keeps its case.
.model decoder_logic d_cosim simulation="$ROOT/build/decoder/decoder_cosim.so" delay=10p

* ---------------------------------------------------------------- clock, reset, mode
* The clock rises at 2.5 ns + n x 5 ns, half a period after code n is applied.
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
* 39.2 uA Norton source returned to avss, never to avdd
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
