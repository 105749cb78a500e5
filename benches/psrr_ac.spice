Yarstep array and bias, avdd to differential output at 10 MHz
* ==============================================================================
* psrr_ac.spice  Small-signal supply rejection of cs_array and bias_gen
* ==============================================================================

.include ../spice/cs_array.spice
.include ../spice/bias_gen.spice

* ---------------------------------------------------------------- supplies and reference
Vavdd  avdd  0     {vdd} ac 1
Iref   0     iref  39.2u
Rref   iref  0     10meg

* ---------------------------------------------------------------- loads
Rlp avdd outp 50
Rln avdd outn 50
Cpadp  outp 0 0.25p
Cpadn  outn 0 0.25p

* ---------------------------------------------------------------- dut
Xbias  iref vb0 vb1 vswl 0 avdd avdd 0 bias_gen
* The 19 drivers' vswl decoupling, which lies under the rail along the
* driver row, 400 um2 each with its gate on avdd
Xcvswl vswl avdd vswl 0 sg13_lv_nmos w=40u l=10u ng=8 m=19
Xarr   outp outn vb0 vb1 swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18 swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18 0 cs_array

* ---------------------------------------------------------------- switch gates
* Gates are held at avdd (on) or at vswl (off) through 500 ohm, as a driver
* holds them. Cell number flip steers to outn, every other cell to outp
* (flip = -1: all to outp).
.param flip = -1
.param outp0  = {flip == 0 ? 0 : 1}
Bp0   dp0   0 V = v(vswl) + {outp0} * (v(avdd) - v(vswl))
Bn0   dn0   0 V = v(avdd) - {outp0} * (v(avdd) - v(vswl))
Rp0   dp0   swp0   500
Rn0   dn0   swn0   500
.param outp1  = {flip == 1 ? 0 : 1}
Bp1   dp1   0 V = v(vswl) + {outp1} * (v(avdd) - v(vswl))
Bn1   dn1   0 V = v(avdd) - {outp1} * (v(avdd) - v(vswl))
Rp1   dp1   swp1   500
Rn1   dn1   swn1   500
.param outp2  = {flip == 2 ? 0 : 1}
Bp2   dp2   0 V = v(vswl) + {outp2} * (v(avdd) - v(vswl))
Bn2   dn2   0 V = v(avdd) - {outp2} * (v(avdd) - v(vswl))
Rp2   dp2   swp2   500
Rn2   dn2   swn2   500
.param outp3  = {flip == 3 ? 0 : 1}
Bp3   dp3   0 V = v(vswl) + {outp3} * (v(avdd) - v(vswl))
Bn3   dn3   0 V = v(avdd) - {outp3} * (v(avdd) - v(vswl))
Rp3   dp3   swp3   500
Rn3   dn3   swn3   500
.param outp4  = {flip == 4 ? 0 : 1}
Bp4   dp4   0 V = v(vswl) + {outp4} * (v(avdd) - v(vswl))
Bn4   dn4   0 V = v(avdd) - {outp4} * (v(avdd) - v(vswl))
Rp4   dp4   swp4   500
Rn4   dn4   swn4   500
.param outp5  = {flip == 5 ? 0 : 1}
Bp5   dp5   0 V = v(vswl) + {outp5} * (v(avdd) - v(vswl))
Bn5   dn5   0 V = v(avdd) - {outp5} * (v(avdd) - v(vswl))
Rp5   dp5   swp5   500
Rn5   dn5   swn5   500
.param outp6  = {flip == 6 ? 0 : 1}
Bp6   dp6   0 V = v(vswl) + {outp6} * (v(avdd) - v(vswl))
Bn6   dn6   0 V = v(avdd) - {outp6} * (v(avdd) - v(vswl))
Rp6   dp6   swp6   500
Rn6   dn6   swn6   500
.param outp7  = {flip == 7 ? 0 : 1}
Bp7   dp7   0 V = v(vswl) + {outp7} * (v(avdd) - v(vswl))
Bn7   dn7   0 V = v(avdd) - {outp7} * (v(avdd) - v(vswl))
Rp7   dp7   swp7   500
Rn7   dn7   swn7   500
.param outp8  = {flip == 8 ? 0 : 1}
Bp8   dp8   0 V = v(vswl) + {outp8} * (v(avdd) - v(vswl))
Bn8   dn8   0 V = v(avdd) - {outp8} * (v(avdd) - v(vswl))
Rp8   dp8   swp8   500
Rn8   dn8   swn8   500
.param outp9  = {flip == 9 ? 0 : 1}
Bp9   dp9   0 V = v(vswl) + {outp9} * (v(avdd) - v(vswl))
Bn9   dn9   0 V = v(avdd) - {outp9} * (v(avdd) - v(vswl))
Rp9   dp9   swp9   500
Rn9   dn9   swn9   500
.param outp10 = {flip == 10 ? 0 : 1}
Bp10  dp10  0 V = v(vswl) + {outp10} * (v(avdd) - v(vswl))
Bn10  dn10  0 V = v(avdd) - {outp10} * (v(avdd) - v(vswl))
Rp10  dp10  swp10  500
Rn10  dn10  swn10  500
.param outp11 = {flip == 11 ? 0 : 1}
Bp11  dp11  0 V = v(vswl) + {outp11} * (v(avdd) - v(vswl))
Bn11  dn11  0 V = v(avdd) - {outp11} * (v(avdd) - v(vswl))
Rp11  dp11  swp11  500
Rn11  dn11  swn11  500
.param outp12 = {flip == 12 ? 0 : 1}
Bp12  dp12  0 V = v(vswl) + {outp12} * (v(avdd) - v(vswl))
Bn12  dn12  0 V = v(avdd) - {outp12} * (v(avdd) - v(vswl))
Rp12  dp12  swp12  500
Rn12  dn12  swn12  500
.param outp13 = {flip == 13 ? 0 : 1}
Bp13  dp13  0 V = v(vswl) + {outp13} * (v(avdd) - v(vswl))
Bn13  dn13  0 V = v(avdd) - {outp13} * (v(avdd) - v(vswl))
Rp13  dp13  swp13  500
Rn13  dn13  swn13  500
.param outp14 = {flip == 14 ? 0 : 1}
Bp14  dp14  0 V = v(vswl) + {outp14} * (v(avdd) - v(vswl))
Bn14  dn14  0 V = v(avdd) - {outp14} * (v(avdd) - v(vswl))
Rp14  dp14  swp14  500
Rn14  dn14  swn14  500
.param outp15 = {flip == 15 ? 0 : 1}
Bp15  dp15  0 V = v(vswl) + {outp15} * (v(avdd) - v(vswl))
Bn15  dn15  0 V = v(avdd) - {outp15} * (v(avdd) - v(vswl))
Rp15  dp15  swp15  500
Rn15  dn15  swn15  500
.param outp16 = {flip == 16 ? 0 : 1}
Bp16  dp16  0 V = v(vswl) + {outp16} * (v(avdd) - v(vswl))
Bn16  dn16  0 V = v(avdd) - {outp16} * (v(avdd) - v(vswl))
Rp16  dp16  swp16  500
Rn16  dn16  swn16  500
.param outp17 = {flip == 17 ? 0 : 1}
Bp17  dp17  0 V = v(vswl) + {outp17} * (v(avdd) - v(vswl))
Bn17  dn17  0 V = v(avdd) - {outp17} * (v(avdd) - v(vswl))
Rp17  dp17  swp17  500
Rn17  dn17  swn17  500
.param outp18 = {flip == 18 ? 0 : 1}
Bp18  dp18  0 V = v(vswl) + {outp18} * (v(avdd) - v(vswl))
Bn18  dn18  0 V = v(avdd) - {outp18} * (v(avdd) - v(vswl))
Rp18  dp18  swp18  500
Rn18  dn18  swn18  500

.control
op
let full_scale_ma = 1000 * (v(outn) - v(outp)) / 50
print full_scale_ma

* ---------------------------------------------------------------- transfer at 10 MHz
ac lin 1 10meg 10meg
let transfer = mag(v(outp) - v(outn)) / mag(v(avdd))
let rejection_db = -20 * log10(transfer)
let vb0_gain = mag(v(vb0))
let vb1_gain = mag(v(vb1))
let vy_gain = mag(v(xarr.vy4))
let ntail_gain = mag(v(xarr.ntail4))
let vswl_gain = mag(v(vswl))
let inverted_gain = mag(v(xbias.inverted))
print transfer rejection_db
print vb0_gain vb1_gain vy_gain ntail_gain vswl_gain inverted_gain

* ---------------------------------------------------------------- least rejection, 1 to 100 MHz
ac dec 20 1meg 100meg
let band_db = -20 * log10(mag(v(outp) - v(outn)) / mag(v(avdd)))
let least_rejection_db = vecmin(band_db)
print least_rejection_db
.endc

.end
