* ==============================================================================
* dac_core.inc  The DAC with its decoder model, loads and pads
* ==============================================================================
* The including deck supplies avdd, vddl, vdd and iref, and drives clk, rst_n,
* test_en, ts0 to ts4, twos_complement, standby, power_down and dac_d0 to
* dac_d7.

.include ../spice/decoder.spice
.include ../spice/dac_top.spice

* The decoder's library is built by 'make decoder'. The path is quoted so that
* ngspice keeps its case.
.model decoder_logic d_cosim simulation="$ROOT/build/decoder/decoder_cosim.so" delay=10p

* ---------------------------------------------------------------- DAC and loads
Xdac clk rst_n dac_d0 dac_d1 dac_d2 dac_d3 dac_d4 dac_d5 dac_d6 dac_d7 test_en ts0 ts1 ts2 ts3 ts4
+ twos_complement standby power_down iref outp outn avdd 0 vddl 0 vdd 0 dac_top
Rloadp avdd outp 50
Rloadn avdd outn 50
* pad capacitance, from benches/pad_cap.spice
Cpadp  outp 0 0.25p
Cpadn  outn 0 0.25p
