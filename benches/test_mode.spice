Yarstep test mode: one cell at a time to outp, whole DAC
* ==============================================================================
* test_mode.spice  Test-mode states and their settling, whole DAC
* ==============================================================================
* test_sel steps 31, 4, 0, 31 with test_en high throughout: all cells to outn,
* unary cell 4 alone, binary cell 0 alone, then all to outn again. The data
* inputs sit at 0xFF, which test mode must ignore.

* ---------------------------------------------------------------- supplies
Vavdd  avdd  0 {vdd}
Vvddl  vddl  0 {vddl}
Vvdd   vdd   0 {vdd}

* ---------------------------------------------------------------- clock and reset
* The clock rises at 2.5 ns + n x 5 ns. Each test_sel value is applied at a
* falling edge, half a period ahead of the rising edge that takes it.
Vclk   clk_source 0 PULSE(0 {vddl} 2.5n 50p 50p 2.45n 5n)
Rclk   clk_source clk 50
* rst_n is held high, as in dac_bench.inc
Vrst   rst_source 0 {vdd}
Rrst   rst_source rst_n 1k

* ---------------------------------------------------------------- test mode
* test_sel is 31 until 40 ns, 4 until 140 ns, 0 until 240 ns, then 31.
Vtest  test_source 0 {vdd}
Rtest  test_source test_en 1k
Vsel   sel_source  0 PWL(0 {vdd} 40n {vdd} 40.1n 0 240n 0 240.1n {vdd})
Vsel2  sel2_source 0 PWL(0 {vdd} 140n {vdd} 140.1n 0 240n 0 240.1n {vdd})
Rsel0  sel_source  ts0 1k
Rsel1  sel_source  ts1 1k
Rsel2  sel2_source ts2 1k
Rsel3  sel_source  ts3 1k
Rsel4  sel_source  ts4 1k
Rtwos  0 twos_complement 1k
Rstby  0 standby 1k
Rpwdn  0 power_down 1k

* ---------------------------------------------------------------- data held at 0xFF
Vdata  data_source 0 {vdd}
Rd0    data_source dac_d0 100
Rd1    data_source dac_d1 100
Rd2    data_source dac_d2 100
Rd3    data_source dac_d3 100
Rd4    data_source dac_d4 100
Rd5    data_source dac_d5 100
Rd6    data_source dac_d6 100
Rd7    data_source dac_d7 100

* ---------------------------------------------------------------- reference, DAC and loads
Iref   0    iref 39.2u
Rref   iref 0    10meg

.include dac_core.inc

.control
save v(outp) v(outn)
* The bench's reltol of 1e-4 is kept: 1e-3 of the 0.25 V swing would be
* 0.13 LSB, larger than the settling tolerance.
tran 50p 341n

* differential current I(outp) - I(outn) into the pins, from the load drops
let differential = (v(outn) - v(outp)) / 50
wrdata test_mode_trace.txt differential
.endc
.end
