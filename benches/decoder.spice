decoder subcircuit through its bridges and output buffers
* ==============================================================================
* decoder.spice  Decoder codes, test mode and reset in ngspice
* ==============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/decoder.spice

* The path is quoted, so that ngspice keeps the capitals of the project path.
.model decoder_logic d_cosim simulation="$ROOT/build/decoder/decoder_cosim.so"
+ delay=10p

* ------------------------------------------------------------------ supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ------------------------------------------------------------------ clock and reset
* Rising edges at 2.5 ns + k * 5 ns. Reset is released at 5 ns, between edges.
vclk   src_clk   0 pulse(0 {vdd} 2.45n 100p 100p 2.4n 5n)
vrst_n   src_rst_n   0 pwl(0 0 4.95n 0 5.05n {vdd})
rclk   src_clk   clk   100
rrst_n src_rst_n rst_n 100

* ------------------------------------------------------------------ codes
* Code n is applied from n * 5 ns, half a period ahead of the edge that takes
* it. The schedule is the one listed in the control section below.
vd0      src_d0      0 pwl(0n {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 15n {vdd}
+ 15.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0 30n 0
+ 30.1n {vdd} 35n {vdd} 35.1n 0 40n 0 40.1n {vdd} 45n {vdd}
+ 45.1n 0 50n 0 50.1n {vdd} 75n {vdd} 75.1n 0 80n 0
+ 80.1n {vdd})
vd1      src_d1      0 pwl(0n {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 15n {vdd}
+ 15.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0 30n 0
+ 30.1n {vdd} 35n {vdd} 35.1n 0 45n 0 45.1n {vdd} 75n {vdd}
+ 75.1n 0 80n 0 80.1n {vdd})
vd2      src_d2      0 pwl(0n {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 15n {vdd}
+ 15.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0 30n 0
+ 30.1n {vdd} 35n {vdd} 35.1n 0 40n 0 40.1n {vdd} 45n {vdd}
+ 45.1n 0 50n 0 50.1n {vdd} 75n {vdd} 75.1n 0 80n 0
+ 80.1n {vdd})
vd3      src_d3      0 pwl(0n {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 15n {vdd}
+ 15.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0 30n 0
+ 30.1n {vdd} 35n {vdd} 35.1n 0 45n 0 45.1n {vdd} 70n {vdd}
+ 70.1n 0 80n 0 80.1n {vdd})
vd4      src_d4      0 pwl(0n {vdd} 5n {vdd} 5.1n 0 15n 0 15.1n {vdd} 25n {vdd}
+ 25.1n 0 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0 45n 0
+ 45.1n {vdd} 80n {vdd} 80.1n 0)
vd5      src_d5      0 pwl(0n {vdd} 5n {vdd} 5.1n 0 20n 0 20.1n {vdd} 25n {vdd}
+ 25.1n 0 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0 40n 0
+ 40.1n {vdd} 45n {vdd} 45.1n 0 50n 0 50.1n {vdd} 80n {vdd}
+ 80.1n 0)
vd6      src_d6      0 pwl(0n {vdd} 5n {vdd} 5.1n 0 20n 0 20.1n {vdd} 25n {vdd}
+ 25.1n 0 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0 45n 0
+ 45.1n {vdd} 70n {vdd} 70.1n 0 75n 0 75.1n {vdd} 80n {vdd}
+ 80.1n 0)
vd7      src_d7      0 pwl(0n {vdd} 5n {vdd} 5.1n 0 25n 0 25.1n {vdd} 35n {vdd}
+ 35.1n 0 40n 0 40.1n {vdd} 45n {vdd} 45.1n 0 50n 0
+ 50.1n {vdd} 70n {vdd} 70.1n 0 75n 0 75.1n {vdd} 80n {vdd}
+ 80.1n 0)
vtest_en src_test_en 0 pwl(0n 0 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0)
vts0     src_ts0     0 pwl(0n 0 65n 0 65.1n {vdd} 70n {vdd} 70.1n 0)
vts1     src_ts1     0 pwl(0n 0 55n 0 55.1n {vdd} 60n {vdd} 60.1n 0 65n 0
+ 65.1n {vdd} 70n {vdd} 70.1n 0)
vts2     src_ts2     0 pwl(0n 0 50n 0 50.1n {vdd} 55n {vdd} 55.1n 0)
vts3     src_ts3     0 0
vts4     src_ts4     0 pwl(0n 0 55n 0 55.1n {vdd} 60n {vdd} 60.1n 0 65n 0
+ 65.1n {vdd} 70n {vdd} 70.1n 0)
rd0      src_d0      d0      100
rd1      src_d1      d1      100
rd2      src_d2      d2      100
rd3      src_d3      d3      100
rd4      src_d4      d4      100
rd5      src_d5      d5      100
rd6      src_d6      d6      100
rd7      src_d7      d7      100
rtest_en src_test_en test_en 100
rts0     src_ts0     ts0     100
rts1     src_ts1     ts1     100
rts2     src_ts2     ts2     100
rts3     src_ts3     ts3     100
rts4     src_ts4     ts4     100
* offset binary, no mode
rtwos    vss         twos_complement 100
rstandby vss         standby         100
rpwdn    vss         power_down      100

* ------------------------------------------------------------------ decoder
xdut clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 twos_complement test_en ts0 ts1 ts2 ts3 ts4
+ standby power_down q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18
+ park_v park_vn pwdn_v pwdn_vn vdd vss
+ decoder

* ------------------------------------------------------------------ loads
* An inverter stands for the latch input of each sw_driver.
xload0  qb0  q0  vdd vss sg13g2_inv_1
xload1  qb1  q1  vdd vss sg13g2_inv_1
xload2  qb2  q2  vdd vss sg13g2_inv_1
xload3  qb3  q3  vdd vss sg13g2_inv_1
xload4  qb4  q4  vdd vss sg13g2_inv_1
xload5  qb5  q5  vdd vss sg13g2_inv_1
xload6  qb6  q6  vdd vss sg13g2_inv_1
xload7  qb7  q7  vdd vss sg13g2_inv_1
xload8  qb8  q8  vdd vss sg13g2_inv_1
xload9  qb9  q9  vdd vss sg13g2_inv_1
xload10 qb10 q10 vdd vss sg13g2_inv_1
xload11 qb11 q11 vdd vss sg13g2_inv_1
xload12 qb12 q12 vdd vss sg13g2_inv_1
xload13 qb13 q13 vdd vss sg13g2_inv_1
xload14 qb14 q14 vdd vss sg13g2_inv_1
xload15 qb15 q15 vdd vss sg13g2_inv_1
xload16 qb16 q16 vdd vss sg13g2_inv_1
xload17 qb17 q17 vdd vss sg13g2_inv_1
xload18 qb18 q18 vdd vss sg13g2_inv_1

.control
save vdd clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18
tran 10p 92n

* Clock to output
* Edge 5 (22.5 ns) registers code 0x10 at the output, the first rise of q4.
let threshold = v(vdd)[0] / 2
meas tran decoder_delay_s trig v(clk) val=$&threshold rise=5 targ v(q4) val=$&threshold rise=1

* Schedule
* Clock n holds code[n], test_en[n] and test_sel[n]. Reset holds clock 0.
linearize
compose code     values 255 0 15 16 127 128 255 0 165 90 255 255 255 255 55 240 15
compose test_en  values 0   0 0  0  0   0   0   0 0   0  1   1   1   1   0  0   0
compose test_sel values 0   0 0  0  0   0   0   0 0   0  4   18  0   19  0  0   0
compose in_reset values 1   0 0  0  0   0   0   0 0   0  0   0   0   0   0  0   0
let threshold = v(vdd)[0] / 2

* Reference model
* Code n is registered at 2.5 ns + n * 5 ns and reaches q one clock later.
* Each q is read at the next falling edge, 10 ns + n * 5 ns, where the
* sw_driver latch will take it.
let errors = 0
let checks = 0
let n = 0
dowhile n lt length(code)
  let msb   = floor(code[n] / 16)
  let index = floor((10n + n * 5n) / 10p + 0.5)
  let k = 0
  dowhile k lt 19
    if k lt 4
      let normal = floor(code[n] / 2^k) - 2 * floor(code[n] / 2^(k + 1))
    else
      let normal = msb ge (k - 3)
    end
    let selected = test_sel[n] eq k
    let expected = (1 - in_reset[n]) * ((1 - test_en[n]) * normal + test_en[n] * selected)
    set node = "q$&k"
    let level = v($node)[index] gt threshold
    if level ne expected
      let errors = errors + 1
      echo "mismatch at clock $&n: $node = $&level, expected $&expected"
    end
    let checks = checks + 1
    let k = k + 1
  end
  let n = n + 1
end

echo "decoder_errors = $&errors"
echo "decoder_checks = $&checks"
.endc

.end
