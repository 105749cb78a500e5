Yarstep bias settling: iref switched on with the supplies up
* ==============================================================================
* bias_settle.spice  Full scale settling after iref starts
* ==============================================================================
* Array and bias at full scale, gates held as the drivers hold them, since a
* whole-DAC transient over microseconds would take hours. iref starts at
* 100 ns with a 10 ns edge.

.include ../spice/cs_array.spice
.include ../spice/bias_gen.spice

* ---------------------------------------------------------------- supplies and reference
Vavdd  avdd  0     {vdd}
Iref   0     iref  PWL(0 0 100n 0 110n 39.2u)
Rref   iref  0     10meg

* ---------------------------------------------------------------- loads
Rlp    avdd  outp  50
Rln    avdd  outn  50
Cpadp  outp  0     0.25p
Cpadn  outn  0     0.25p

* ---------------------------------------------------------------- dut
Xbias  iref vb0 vb1 vswl 0 avdd avdd 0 bias_gen
Xarr   outp outn vb0 vb1 swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18 swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18 0 cs_array

* ---------------------------------------------------------------- switch gates
* every cell to outp: swp at avdd, swn at vswl, through 500 ohm
Rp0   avdd  swp0   500
Rn0   vswl  swn0   500
Rp1   avdd  swp1   500
Rn1   vswl  swn1   500
Rp2   avdd  swp2   500
Rn2   vswl  swn2   500
Rp3   avdd  swp3   500
Rn3   vswl  swn3   500
Rp4   avdd  swp4   500
Rn4   vswl  swn4   500
Rp5   avdd  swp5   500
Rn5   vswl  swn5   500
Rp6   avdd  swp6   500
Rn6   vswl  swn6   500
Rp7   avdd  swp7   500
Rn7   vswl  swn7   500
Rp8   avdd  swp8   500
Rn8   vswl  swn8   500
Rp9   avdd  swp9   500
Rn9   vswl  swn9   500
Rp10  avdd  swp10  500
Rn10  vswl  swn10  500
Rp11  avdd  swp11  500
Rn11  vswl  swn11  500
Rp12  avdd  swp12  500
Rn12  vswl  swn12  500
Rp13  avdd  swp13  500
Rn13  vswl  swn13  500
Rp14  avdd  swp14  500
Rn14  vswl  swn14  500
Rp15  avdd  swp15  500
Rn15  vswl  swn15  500
Rp16  avdd  swp16  500
Rn16  vswl  swn16  500
Rp17  avdd  swp17  500
Rn17  vswl  swn17  500
Rp18  avdd  swp18  500
Rn18  vswl  swn18  500

.control
save v(outp) v(outn) v(iref) v(vb0) v(vb1) v(vswl)
tran 2n 20u

* ---------------------------------------------------------------- settling
* 0.5 LSB is half the unit current, 9.8 uA, at the output
let full_scale_ma = 1000 * (v(outn) - v(outp)) / 50
meas tran final_ma avg full_scale_ma from=18u to=20u
let error_ua = 1000 * abs(full_scale_ma - final_ma)
meas tran settled_s when error_ua=9.8 cross=last
let settle_us = (settled_s - 110n) * 1e6
meas tran final_1us_ma find full_scale_ma at=1.11u
meas tran final_2us_ma find full_scale_ma at=2.11u
meas tran final_5us_ma find full_scale_ma at=5.11u
print final_ma settle_us final_1us_ma final_2us_ma final_5us_ma

* ---------------------------------------------------------------- pin and bias levels
meas tran iref_v  avg v(iref) from=18u to=20u
meas tran vb0_v   avg v(vb0)  from=18u to=20u
meas tran vb1_v   avg v(vb1)  from=18u to=20u
meas tran vswl_v  avg v(vswl) from=18u to=20u
.endc

.end
