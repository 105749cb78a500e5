Yarstep mode control: park entry delay and release gap of the block alone
* ==============================================================================
* mode_ctl_delay.spice  Park timing of the loaded mode control
* ==============================================================================

.include ../spice/mode_ctl.spice

* ---------------------------------------------------------------- supplies
* The requests come from the decoder on vdd, the outputs swing on avdd.
Vavdd  avdd  0  {vdd}
Vvdd   vdd   0  {vdd}

* ---------------------------------------------------------------- requests
* Standby from 2 to 12 ns, power-down from 22 to 32 ns, each as the
* decoder's complementary outputs with 50 ps edges.
Vparkv   park_v   0  PWL(0 0       2n 0       2.05n {vdd} 12n {vdd} 12.05n 0)
Vparkvn  park_vn  0  PWL(0 {vdd}   2n {vdd}   2.05n 0     12n 0     12.05n {vdd})
Vpwdnv   pwdn_v   0  PWL(0 0       22n 0      22.05n {vdd} 32n {vdd} 32.05n 0)
Vpwdnvn  pwdn_vn  0  PWL(0 {vdd}   22n {vdd}  22.05n 0     32n 0     32.05n {vdd})

* ---------------------------------------------------------------- dut
Xdut park_v park_vn pwdn_v pwdn_vn park park_b pd pd_b avdd 0 mode_ctl

* ---------------------------------------------------------------- park loads of the 19 drivers
* park: the two park pull-downs and the two precharge PMOS of each driver
Xlnpk   0     park    0     0     sg13_lv_nmos w=1.0u l=0.13u m=38
Xlppr   avdd  park    avdd  avdd  sg13_lv_pmos w=1.0u l=0.13u m=38
* park_b: two footers, four keepers, the pull-down tail and the two
* precharge PMOS of each driver
Xlnft   0     park_b  0     0     sg13_lv_nmos w=3.0u l=0.13u m=38
Xlpkp   avdd  park_b  avdd  avdd  sg13_lv_pmos w=0.3u l=0.13u m=76
Xlnpdt  0     park_b  0     0     sg13_lv_nmos w=6.0u l=0.3u  ng=2 m=19
Xlpprb  avdd  park_b  avdd  avdd  sg13_lv_pmos w=1.0u l=0.13u m=38
* the rails along the driver row, 136 um each
Xwpark  park    0  cparasitic c=28f
Xwparkb park_b  0  cparasitic c=28f

* ---------------------------------------------------------------- power-down loads
* pd: the clock tree's hold header and pull-down and the bias's shunts and
* follower gate; pd_b: the bias's mirror shunt. 140 um of wire each.
Xlphold avdd  pd    avdd  avdd  sg13_lv_pmos w=20u  l=0.13u ng=4
Xlnhold 0     pd    0     0     sg13_lv_nmos w=0.3u l=0.13u
Xlnoff  0     pd    0     0     sg13_lv_nmos w=2u   l=0.13u m=2
Xlnvb1  0     pd    0     0     sg13_lv_nmos w=1u   l=0.13u
Xlpfg   avdd  pd    avdd  avdd  sg13_lv_pmos w=0.5u l=0.13u
Xlnfg   0     pd    0     0     sg13_lv_nmos w=0.5u l=0.13u
Xlpvbp  avdd  pd_b  avdd  avdd  sg13_lv_pmos w=1u   l=0.13u
Xwpd    pd    0  cparasitic c=28f
Xwpdb   pd_b  0  cparasitic c=28f

.control
save v(park_v) v(pwdn_v) v(vdd) v(avdd) v(park) v(park_b) v(pd) v(pd_b)
tran 2p 40n 0 10p

* ---------------------------------------------------------------- entry: park_b falls, park rises
let request = v(park_v)/v(vdd)
let parked = v(park)/v(avdd)
let parked_b = v(park_b)/v(avdd)
meas tran request_on when request=0.5 rise=1
meas tran request_off when request=0.5 fall=1
meas tran park_on when parked=0.5 rise=1
meas tran park_b_off when parked_b=0.5 fall=1
let entry_park_ps = (park_on-request_on)*1e12
let entry_park_b_ps = (park_b_off-request_on)*1e12
print entry_park_ps entry_park_b_ps

* ---------------------------------------------------------------- exit: park falls, park_b rises after the gap
meas tran park_off when parked=0.5 fall=1
meas tran park_b_on when parked_b=0.5 rise=1
let exit_park_ps = (park_off-request_off)*1e12
let release_gap_ns = (park_b_on-park_off)*1e9
print exit_park_ps release_gap_ns

* ---------------------------------------------------------------- park and park_b never high together
let both = 0.5*(parked+parked_b-abs(parked-parked_b))
meas tran overlap max both from=1n to=20n
let overlap_pct = 100*overlap
print overlap_pct

* ---------------------------------------------------------------- power-down
let down = v(pwdn_v)/v(vdd)
let held = v(pd)/v(avdd)
let held_b = v(pd_b)/v(avdd)
meas tran down_on when down=0.5 rise=1
meas tran down_off when down=0.5 fall=1
meas tran pd_on when held=0.5 rise=1
meas tran pd_off when held=0.5 fall=1
meas tran pd_b_off when held_b=0.5 fall=1
meas tran pd_b_on when held_b=0.5 rise=1
let pd_on_ps = (pd_on-down_on)*1e12
let pd_off_ps = (pd_off-down_off)*1e12
let pd_b_off_ps = (pd_b_off-down_on)*1e12
let pd_b_on_ps = (pd_b_on-down_off)*1e12
print pd_on_ps pd_off_ps pd_b_off_ps pd_b_on_ps
.endc
.end
