Yarstep power-down wake-up of array and bias
* ==============================================================================
* powerdown_wake.spice  Full scale returning after power-down
* ==============================================================================

.include ../spice/cs_array.spice
.include ../spice/bias_gen.spice

.param release = 0.2u
.param asleep  = 0

* ---------------------------------------------------------------- supplies and reference
Vavdd  avdd  0     {vdd}
Iref   0     iref  39.2u
Rref   iref  0     10meg

* ---------------------------------------------------------------- loads
Rlp avdd outp 50
Rln avdd outn 50
Cpadp  outp 0 0.25p
Cpadn  outn 0 0.25p

* ---------------------------------------------------------------- mode lines
* awake is 0 while powered down and 1 after the release. pd and pd_b swing
* between avss and avdd through 500 ohm, as the mode buffers drive them.
Vawake awake 0 PWL(0 {1-asleep} {release} {1-asleep} {release+100p} 1)
Bpd    pd_source  0 V = (1 - v(awake)) * v(avdd)
Bpdb   pdb_source 0 V = v(awake) * v(avdd)
Rpd    pd_source  pd    500
Rpdb   pdb_source pd_b  500

* ---------------------------------------------------------------- dut
Xbias  iref vb0 vb1 vswl pd pd_b avdd 0 bias_gen
* The 19 drivers' vswl decoupling, which lies under the rail along the
* driver row, 400 um2 each with its gate on avdd
Xcvswl vswl avdd vswl 0 sg13_lv_nmos w=40u l=10u ng=8 m=19
Xarr   outp outn vb0 vb1 swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18 swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18 0 cs_array

* ---------------------------------------------------------------- switch gates
* Every cell steers to outp, the ON gate at avdd and the OFF gate at vswl
* through 500 ohm, as a driver holds them. While parked both sit at avss, and
* the park is released with pd.
Bp0   dp0   0 V = v(awake) * v(avdd)
Bn0   dn0   0 V = v(awake) * v(vswl)
Rp0   dp0   swp0   500
Rn0   dn0   swn0   500
Bp1   dp1   0 V = v(awake) * v(avdd)
Bn1   dn1   0 V = v(awake) * v(vswl)
Rp1   dp1   swp1   500
Rn1   dn1   swn1   500
Bp2   dp2   0 V = v(awake) * v(avdd)
Bn2   dn2   0 V = v(awake) * v(vswl)
Rp2   dp2   swp2   500
Rn2   dn2   swn2   500
Bp3   dp3   0 V = v(awake) * v(avdd)
Bn3   dn3   0 V = v(awake) * v(vswl)
Rp3   dp3   swp3   500
Rn3   dn3   swn3   500
Bp4   dp4   0 V = v(awake) * v(avdd)
Bn4   dn4   0 V = v(awake) * v(vswl)
Rp4   dp4   swp4   500
Rn4   dn4   swn4   500
Bp5   dp5   0 V = v(awake) * v(avdd)
Bn5   dn5   0 V = v(awake) * v(vswl)
Rp5   dp5   swp5   500
Rn5   dn5   swn5   500
Bp6   dp6   0 V = v(awake) * v(avdd)
Bn6   dn6   0 V = v(awake) * v(vswl)
Rp6   dp6   swp6   500
Rn6   dn6   swn6   500
Bp7   dp7   0 V = v(awake) * v(avdd)
Bn7   dn7   0 V = v(awake) * v(vswl)
Rp7   dp7   swp7   500
Rn7   dn7   swn7   500
Bp8   dp8   0 V = v(awake) * v(avdd)
Bn8   dn8   0 V = v(awake) * v(vswl)
Rp8   dp8   swp8   500
Rn8   dn8   swn8   500
Bp9   dp9   0 V = v(awake) * v(avdd)
Bn9   dn9   0 V = v(awake) * v(vswl)
Rp9   dp9   swp9   500
Rn9   dn9   swn9   500
Bp10  dp10  0 V = v(awake) * v(avdd)
Bn10  dn10  0 V = v(awake) * v(vswl)
Rp10  dp10  swp10  500
Rn10  dn10  swn10  500
Bp11  dp11  0 V = v(awake) * v(avdd)
Bn11  dn11  0 V = v(awake) * v(vswl)
Rp11  dp11  swp11  500
Rn11  dn11  swn11  500
Bp12  dp12  0 V = v(awake) * v(avdd)
Bn12  dn12  0 V = v(awake) * v(vswl)
Rp12  dp12  swp12  500
Rn12  dn12  swn12  500
Bp13  dp13  0 V = v(awake) * v(avdd)
Bn13  dn13  0 V = v(awake) * v(vswl)
Rp13  dp13  swp13  500
Rn13  dn13  swn13  500
Bp14  dp14  0 V = v(awake) * v(avdd)
Bn14  dn14  0 V = v(awake) * v(vswl)
Rp14  dp14  swp14  500
Rn14  dn14  swn14  500
Bp15  dp15  0 V = v(awake) * v(avdd)
Bn15  dn15  0 V = v(awake) * v(vswl)
Rp15  dp15  swp15  500
Rn15  dn15  swn15  500
Bp16  dp16  0 V = v(awake) * v(avdd)
Bn16  dn16  0 V = v(awake) * v(vswl)
Rp16  dp16  swp16  500
Rn16  dn16  swn16  500
Bp17  dp17  0 V = v(awake) * v(avdd)
Bn17  dn17  0 V = v(awake) * v(vswl)
Rp17  dp17  swp17  500
Rn17  dn17  swn17  500
Bp18  dp18  0 V = v(awake) * v(avdd)
Bn18  dn18  0 V = v(awake) * v(vswl)
Rp18  dp18  swp18  500
Rn18  dn18  swn18  500

.control
save v(outp) v(outn) v(vb0) v(vb1) v(vswl) i(vavdd)

* ---------------------------------------------------------------- settled full scale
* The operating point with every line awake is the level the wake-up is
* judged against.
op
let full_scale_ma = 1000 * (v(outn) - v(outp)) / 50
let vb0_settled_v = v(vb0)
let vb1_settled_v = v(vb1)
print full_scale_ma vb0_settled_v vb1_settled_v
set full_scale = "$&full_scale_ma"
set vb0_settled = "$&vb0_settled_v"
set vb1_settled = "$&vb1_settled_v"

* ---------------------------------------------------------------- powered down, then released
alterparam asleep = 1
reset
tran 2n 10.4u
let lsb_ma = $full_scale / 255
let output_ma = 1000 * (v(outn) - v(outp)) / 50
let error_lsb = abs(output_ma - $full_scale) / lsb_ma
meas tran asleep_output_ma avg output_ma from=0.1u to=0.2u
meas tran asleep_avdd avg i(vavdd) from=0.1u to=0.2u
let asleep_avdd_ua = -1e6 * asleep_avdd
meas tran error_10us_lsb find error_lsb at=10.2u
meas tran wake_time when error_lsb=0.5 cross=last
let wake_us = 1e6 * (wake_time - 0.2u)
meas tran vb0_peak max v(vb0) from=0.2u to=10.4u
let vb0_overshoot_mv = 1000 * (vb0_peak - $vb0_settled)
let vb1_target = 0.99 * $vb1_settled
meas tran vb1_time when v(vb1)=$&vb1_target rise=1
let vb1_us = 1e6 * (vb1_time - 0.2u)
print asleep_output_ma asleep_avdd_ua
print error_10us_lsb wake_us vb0_overshoot_mv vb1_us
.endc

.end
