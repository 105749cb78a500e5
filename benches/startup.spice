Yarstep start-up: supplies from zero, then iref, then clock and codes
* ==============================================================================
* startup.spice  Power-up of the whole DAC from zero
* ==============================================================================
* Every node starts at 0 V. The supplies ramp over 1 us, iref follows at
* 1 us and reset is released at 1.1 us, which leaves the switches parked.
* The clock starts at 4.2 us, once the bias has settled, the standby exit
* releases the switches at the third edge, and codes 0, 255, 128 and 0 are
* each held for 200 ns from 4.2 us. With iref_on = 0 the reference stays off.

.param iref_on = 1

* ---------------------------------------------------------------- supplies from zero
Vavdd  avdd  0 PWL(0 0 1u {vdd})
Vvddl  vddl  0 PWL(0 0 1u {vddl})
Vvdd   vdd   0 PWL(0 0 1u {vdd})

* ---------------------------------------------------------------- reference after the supplies
Iref   0     iref PWL(0 0 1u 0 1.01u {39.2u * iref_on})
Rref   iref  0    10meg

* ---------------------------------------------------------------- reset, clock, mode
* rst_n follows the logic supply up and falls at 0.8 us, because the decoder
* model starts two-state with every register at 0 and takes its reset at a
* falling edge of rst_n or at a clock edge.
Vrst   rst_source 0 PWL(0 0 0.8u {0.8*vdd} 0.8001u 0 1.1u 0 1.1001u {vdd})
Rrst   rst_source rst_n 1k
Vclk   clk_source 0 PULSE(0 {vddl} 4.2025u 50p 50p 2.45n 5n)
Rclk   clk_source clk 50
Rtest  0 test_en 1k
Rsel0  0 ts0     1k
Rsel1  0 ts1     1k
Rsel2  0 ts2     1k
Rsel3  0 ts3     1k
Rsel4  0 ts4     1k
Rtwos  0 twos_complement 1k
Rstby  0 standby 1k
Rpwdn  0 power_down 1k

* ---------------------------------------------------------------- codes
* 0 until 4.4 us, 255 until 4.6 us, 128 until 4.8 us, then 0
Vmsb   msb_source 0 PWL(0 0 4.4u 0 4.4001u {vdd} 4.8u {vdd} 4.8001u 0)
Vlsb   lsb_source 0 PWL(0 0 4.4u 0 4.4001u {vdd} 4.6u {vdd} 4.6001u 0)
Rd7    msb_source dac_d7 100
Rd6    lsb_source dac_d6 100
Rd5    lsb_source dac_d5 100
Rd4    lsb_source dac_d4 100
Rd3    lsb_source dac_d3 100
Rd2    lsb_source dac_d2 100
Rd1    lsb_source dac_d1 100
Rd0    lsb_source dac_d0 100

* ---------------------------------------------------------------- DAC and loads
.include dac_core.inc

.control
save v(outp) v(outn) v(xdac.vb0) v(xdac.vb1) v(xdac.vswl) v(avdd)
option reltol=1e-3
tran 100p 5.0u

* ---------------------------------------------------------------- bias while it settles
meas tran vb0_2us_v   find v(xdac.vb0)  at=2u
meas tran vb1_2us_v   find v(xdac.vb1)  at=2u
meas tran vswl_2us_v  find v(xdac.vswl) at=2u
meas tran vb0_3us_v   find v(xdac.vb0)  at=3u
meas tran vb1_3us_v   find v(xdac.vb1)  at=3u
meas tran vswl_3us_v  find v(xdac.vswl) at=3u
meas tran vb0_4us_v   find v(xdac.vb0)  at=4u
meas tran vb1_4us_v   find v(xdac.vb1)  at=4u
meas tran vswl_4us_v  find v(xdac.vswl) at=4u
meas tran vb0_end_v   find v(xdac.vb0)  at=4.99u
meas tran vb1_end_v   find v(xdac.vb1)  at=4.99u
meas tran vswl_end_v  find v(xdac.vswl) at=4.99u

* ---------------------------------------------------------------- outputs before and after the clock
* Differential current, outp against outn, from the two load drops. Each code
* is read at the end of its hold.
let differential_ma = 1000 * (v(outn) - v(outp)) / 50
meas tran before_clock_ma  find differential_ma at=4.19u
meas tran code0_ma         find differential_ma at=4.39u
meas tran code255_ma       find differential_ma at=4.59u
meas tran code128_ma       find differential_ma at=4.79u
meas tran code0_end_ma     find differential_ma at=4.99u
meas tran outp_least_v     min v(outp) from=4.2u to=5u
.endc

.end
