* ==============================================================================
* dac_bench.inc  Clock, reset and reference of whole-DAC testbenches
* ==============================================================================
* The including deck supplies avdd, vddl and vdd, and drives dac_d0 to dac_d7.

* ---------------------------------------------------------------- clock, reset, mode
* The clock rises at 2.5 ns + n x 5 ns, half a period after code n is applied.
Vclk   clk_source  0 PULSE(0 {vddl} 2.5n 50p 50p 2.45n 5n)
Rclk   clk_source  clk     50
* rst_n is held high. A reset parks the switches, and the tails' kick on
* vb0 as they leave the park settles over microseconds, longer than the
* record. The decoder model starts with every register at 0, the state
* that the standby exit leaves with code 0.
Vrst   rst_source  0 {vdd}
Rrst   rst_source  rst_n   1k
Rtest  0 test_en 1k
Rsel0  0 ts0     1k
Rsel1  0 ts1     1k
Rsel2  0 ts2     1k
Rsel3  0 ts3     1k
Rsel4  0 ts4     1k
Rtwos  0 twos_complement 1k
Rstby  0 standby 1k
Rpwdn  0 power_down 1k

* ---------------------------------------------------------------- reference
* 39.2 uA Norton source returned to avss, never to avdd
Iref   0    iref  39.2u
Rref   iref 0     10meg

.include dac_core.inc
