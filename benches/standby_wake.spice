Yarstep standby wake-up: array and bias from parked gates back to full scale
* ==============================================================================
* standby_wake.spice  Full-scale settling after standby, cs_array and bias_gen
* ==============================================================================
* Every cell steers to outp from the operating point. The gates are parked at
* 0.5 us, which drops every tail to avss, and released 3 us later.

.include ../spice/cs_array.spice
.include ../spice/bias_gen.spice

* ---------------------------------------------------------------- supplies and reference
Vavdd  avdd  0     {vdd}
Iref   0     iref  39.2u
Rref   iref  0     10meg

* ---------------------------------------------------------------- loads
Rlp    avdd  outp  50
Rln    avdd  outn  50
Cpadp  outp  0     0.25p
Cpadn  outn  0     0.25p

* ---------------------------------------------------------------- dut
Xbias  iref vb0 vb1 vswl 0 avdd avdd 0 bias_gen
* The 19 drivers' vswl decoupling, which lies under the rail along the
* driver row, 400 um2 each with its gate on avdd
Xcvswl vswl avdd vswl 0 sg13_lv_nmos w=40u l=10u ng=8 m=19
Xarr   outp outn vb0 vb1 swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18 swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18 0 cs_array

* ---------------------------------------------------------------- switch gates
* Gates are held through 500 ohm, as a driver holds them: swp at avdd and
* swn at vswl, both at avss while parked, with 0.5 ns edges as the drivers'
* park devices and pull-ups give them. standby falls at 3.5 us, and the gates
* are released 16 ns later, the most that the decoder's two clocks and the
* mode path take. Both gates then sit at avdd for 4 ns, as the drivers'
* precharge holds them, before swn falls to vswl.
Vparked parked 0 PWL(0 0 0.5u 0 0.5005u 1 3.516u 1 3.5165u 0)
Vgap    gap    0 PWL(0 0 3.516u 0 3.5165u 1 3.520u 1 3.5205u 0)
Bp0   dp0   0 V = (1 - v(parked)) * v(avdd)
Bn0   dn0   0 V = (1 - v(parked)) * (v(gap) * v(avdd) + (1 - v(gap)) * v(vswl))
Rp0   dp0   swp0   500
Rn0   dn0   swn0   500
Bp1   dp1   0 V = (1 - v(parked)) * v(avdd)
Bn1   dn1   0 V = (1 - v(parked)) * (v(gap) * v(avdd) + (1 - v(gap)) * v(vswl))
Rp1   dp1   swp1   500
Rn1   dn1   swn1   500
Bp2   dp2   0 V = (1 - v(parked)) * v(avdd)
Bn2   dn2   0 V = (1 - v(parked)) * (v(gap) * v(avdd) + (1 - v(gap)) * v(vswl))
Rp2   dp2   swp2   500
Rn2   dn2   swn2   500
Bp3   dp3   0 V = (1 - v(parked)) * v(avdd)
Bn3   dn3   0 V = (1 - v(parked)) * (v(gap) * v(avdd) + (1 - v(gap)) * v(vswl))
Rp3   dp3   swp3   500
Rn3   dn3   swn3   500
Bp4   dp4   0 V = (1 - v(parked)) * v(avdd)
Bn4   dn4   0 V = (1 - v(parked)) * (v(gap) * v(avdd) + (1 - v(gap)) * v(vswl))
Rp4   dp4   swp4   500
Rn4   dn4   swn4   500
Bp5   dp5   0 V = (1 - v(parked)) * v(avdd)
Bn5   dn5   0 V = (1 - v(parked)) * (v(gap) * v(avdd) + (1 - v(gap)) * v(vswl))
Rp5   dp5   swp5   500
Rn5   dn5   swn5   500
Bp6   dp6   0 V = (1 - v(parked)) * v(avdd)
Bn6   dn6   0 V = (1 - v(parked)) * (v(gap) * v(avdd) + (1 - v(gap)) * v(vswl))
Rp6   dp6   swp6   500
Rn6   dn6   swn6   500
Bp7   dp7   0 V = (1 - v(parked)) * v(avdd)
Bn7   dn7   0 V = (1 - v(parked)) * (v(gap) * v(avdd) + (1 - v(gap)) * v(vswl))
Rp7   dp7   swp7   500
Rn7   dn7   swn7   500
Bp8   dp8   0 V = (1 - v(parked)) * v(avdd)
Bn8   dn8   0 V = (1 - v(parked)) * (v(gap) * v(avdd) + (1 - v(gap)) * v(vswl))
Rp8   dp8   swp8   500
Rn8   dn8   swn8   500
Bp9   dp9   0 V = (1 - v(parked)) * v(avdd)
Bn9   dn9   0 V = (1 - v(parked)) * (v(gap) * v(avdd) + (1 - v(gap)) * v(vswl))
Rp9   dp9   swp9   500
Rn9   dn9   swn9   500
Bp10  dp10  0 V = (1 - v(parked)) * v(avdd)
Bn10  dn10  0 V = (1 - v(parked)) * (v(gap) * v(avdd) + (1 - v(gap)) * v(vswl))
Rp10  dp10  swp10  500
Rn10  dn10  swn10  500
Bp11  dp11  0 V = (1 - v(parked)) * v(avdd)
Bn11  dn11  0 V = (1 - v(parked)) * (v(gap) * v(avdd) + (1 - v(gap)) * v(vswl))
Rp11  dp11  swp11  500
Rn11  dn11  swn11  500
Bp12  dp12  0 V = (1 - v(parked)) * v(avdd)
Bn12  dn12  0 V = (1 - v(parked)) * (v(gap) * v(avdd) + (1 - v(gap)) * v(vswl))
Rp12  dp12  swp12  500
Rn12  dn12  swn12  500
Bp13  dp13  0 V = (1 - v(parked)) * v(avdd)
Bn13  dn13  0 V = (1 - v(parked)) * (v(gap) * v(avdd) + (1 - v(gap)) * v(vswl))
Rp13  dp13  swp13  500
Rn13  dn13  swn13  500
Bp14  dp14  0 V = (1 - v(parked)) * v(avdd)
Bn14  dn14  0 V = (1 - v(parked)) * (v(gap) * v(avdd) + (1 - v(gap)) * v(vswl))
Rp14  dp14  swp14  500
Rn14  dn14  swn14  500
Bp15  dp15  0 V = (1 - v(parked)) * v(avdd)
Bn15  dn15  0 V = (1 - v(parked)) * (v(gap) * v(avdd) + (1 - v(gap)) * v(vswl))
Rp15  dp15  swp15  500
Rn15  dn15  swn15  500
Bp16  dp16  0 V = (1 - v(parked)) * v(avdd)
Bn16  dn16  0 V = (1 - v(parked)) * (v(gap) * v(avdd) + (1 - v(gap)) * v(vswl))
Rp16  dp16  swp16  500
Rn16  dn16  swn16  500
Bp17  dp17  0 V = (1 - v(parked)) * v(avdd)
Bn17  dn17  0 V = (1 - v(parked)) * (v(gap) * v(avdd) + (1 - v(gap)) * v(vswl))
Rp17  dp17  swp17  500
Rn17  dn17  swn17  500
Bp18  dp18  0 V = (1 - v(parked)) * v(avdd)
Bn18  dn18  0 V = (1 - v(parked)) * (v(gap) * v(avdd) + (1 - v(gap)) * v(vswl))
Rp18  dp18  swp18  500
Rn18  dn18  swn18  500

.control
save v(outp) v(outn) v(vb0) v(vb1) v(vswl) v(xarr.ntail4) v(xarr.vy4)
op
tran 1n 5.6u

* ---------------------------------------------------------------- full scale before the park
let differential = (v(outn) - v(outp))/50
meas tran full_scale_a avg differential from=0.3u to=0.5u
let lsb = full_scale_a/255
let full_scale_ma = full_scale_a*1e3
print full_scale_ma

* ---------------------------------------------------------------- parked steady state
meas tran parked_a avg differential from=3.3u to=3.5u
let parked_na = parked_a*1e9
print parked_na
meas tran parked_tail_v find v(xarr.ntail4) at=3.5u
meas tran vb0_settled_v find v(vb0) at=0.5u
meas tran vb0_parked_v  find v(vb0) at=3.5u
let vb0_parked_mv = 1e3*(vb0_parked_v - vb0_settled_v)
print vb0_parked_mv

* ---------------------------------------------------------------- wake-up
meas tran vb0_peak_v max v(vb0) from=3.516u to=5.6u
let vb0_kick_mv = 1e3*(vb0_peak_v - vb0_parked_v)
print vb0_kick_mv
let error_lsb = (differential - full_scale_a)/lsb
meas tran wake_error_lsb find error_lsb at=5.5u
let wake_error_abs_lsb = abs(wake_error_lsb)
print wake_error_abs_lsb
let error_abs = abs(error_lsb)
meas tran settled_s when error_abs=0.5 cross=last from=3.5u to=5.6u
let wake_us = (settled_s - 3.5u)*1e6
print wake_us
.endc

.end
