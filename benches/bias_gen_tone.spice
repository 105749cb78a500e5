Yarstep bias generator alone, avdd tone on vb0 at 10 MHz
* ==============================================================================
* bias_gen_tone.spice  Supply tone on vb0 of the bias generator alone
* ==============================================================================

.include ../spice/bias_gen.spice

* ---------------------------------------------------------------- supplies and reference
Vavdd  avdd  0     {vdd} ac 1
Iref   0     iref  39.2u
Rref   iref  0     10meg

* ---------------------------------------------------------------- dut
* Powered up: pd at avss and pd_b on avdd.
Xbias  iref vb0 vb1 vswl 0 avdd avdd 0 bias_gen

* ---------------------------------------------------------------- array load
* The array's 255 live T0 units on vb0 and their cascodes on vb1, at full
* scale. vy is held still, so the array's own path through vy and the tails
* stays out of the figure.
Vvy    vy     0      {vdd-0.55}
XT1    vy     vb1    ntail  0  sg13_lv_nmos w=1.6u l=0.3u       m=255
XT0    ntail  vb0    0      0  sg13_lv_nmos w=14u  l=2.0u ng=2  m=255

* ---------------------------------------------------------------- driver load
* The 19 drivers' vswl decoupling under the rail, 400 um2 each with its gate
* on avdd, and their average inflow.
Xcvswl vswl   avdd   vswl   0  sg13_lv_nmos w=40u  l=10u  ng=8  m=19
Idrive avdd   vswl   48u

.control
op
let vb0_v = v(vb0)
let vb1_v = v(vb1)
let vswl_v = v(vswl)
let array_ma = -1000 * i(vvy)
print vb0_v vb1_v vswl_v array_ma

* ---------------------------------------------------------------- tone at 10 MHz
ac lin 1 10meg 10meg
let vb0_tone_mv = 1000 * mag(v(vb0))
let vb0_phase_deg = 180 / pi * ph(v(vb0))
let vb1_tone_mv = 1000 * mag(v(vb1))
let inverted_gain = mag(v(xbias.inverted))
print vb0_tone_mv vb0_phase_deg vb1_tone_mv inverted_gain
.endc

.end
