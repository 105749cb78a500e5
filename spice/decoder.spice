* ==============================================================================
* decoder.spice  Decoder logic in d_cosim with kit output buffers
* ==============================================================================

.subckt decoder clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 twos_complement test_en ts0 ts1 ts2 ts3 ts4
+ standby power_down q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18
+ park_v park_vn pwdn_v pwdn_vn vdd vss

* ------------------------------------------------------------------ inputs
abridge_in %vd [clk vss rst_n vss d7 vss d6 vss d5 vss d4 vss d3 vss d2 vss
+ d1 vss d0 vss twos_complement vss test_en vss ts4 vss ts3 vss ts2 vss ts1 vss ts0 vss
+ standby vss power_down vss]
+ [dclk drst_n dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dtwos dtest_en dts4 dts3 dts2 dts1 dts0
+ dstandby dpower_down]
+ logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* ------------------------------------------------------------------ logic
* The first node of each vector is the MSB of the wrapper's port. Each deck
* defines the model decoder_logic as d_cosim with delay=10p and
* simulation="$ROOT/build/decoder/decoder_cosim.so", quoted so that ngspice keeps
* the case of the path, because $ROOT is substituted in decks.
adecoder [dclk drst_n dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dtwos dtest_en dts4 dts3 dts2 dts1 dts0
+ dstandby dpower_down]
+ [dpwdn dpark dq18 dq17 dq16 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+ decoder_logic

* ------------------------------------------------------------------ outputs
abridge_out [dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14
+ dq15 dq16 dq17 dq18 dpark dpwdn]
+ %vd [aq0 vss aq1 vss aq2 vss aq3 vss aq4 vss aq5 vss aq6 vss aq7 vss aq8 vss
+ aq9 vss aq10 vss aq11 vss aq12 vss aq13 vss aq14 vss aq15 vss aq16 vss aq17 vss
+ aq18 vss apark vss apwdn vss]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

* Each buffer stands for the synthesised decoder's output cell.
xbuf0  q0  aq0  vdd vss sg13g2_buf_1
xbuf1  q1  aq1  vdd vss sg13g2_buf_1
xbuf2  q2  aq2  vdd vss sg13g2_buf_1
xbuf3  q3  aq3  vdd vss sg13g2_buf_1
xbuf4  q4  aq4  vdd vss sg13g2_buf_1
xbuf5  q5  aq5  vdd vss sg13g2_buf_1
xbuf6  q6  aq6  vdd vss sg13g2_buf_1
xbuf7  q7  aq7  vdd vss sg13g2_buf_1
xbuf8  q8  aq8  vdd vss sg13g2_buf_1
xbuf9  q9  aq9  vdd vss sg13g2_buf_1
xbuf10 q10 aq10 vdd vss sg13g2_buf_1
xbuf11 q11 aq11 vdd vss sg13g2_buf_1
xbuf12 q12 aq12 vdd vss sg13g2_buf_1
xbuf13 q13 aq13 vdd vss sg13g2_buf_1
xbuf14 q14 aq14 vdd vss sg13g2_buf_1
xbuf15 q15 aq15 vdd vss sg13g2_buf_1
xbuf16 q16 aq16 vdd vss sg13g2_buf_1
xbuf17 q17 aq17 vdd vss sg13g2_buf_1
xbuf18 q18 aq18 vdd vss sg13g2_buf_1


* Mode requests leave as true and complement, for the level shifts on avdd
xbufpark  park_v  apark vdd vss sg13g2_buf_1
xinvpark  park_vn apark vdd vss sg13g2_inv_1
xbufpwdn  pwdn_v  apwdn vdd vss sg13g2_buf_1
xinvpwdn  pwdn_vn apwdn vdd vss sg13g2_inv_1

.ends decoder
