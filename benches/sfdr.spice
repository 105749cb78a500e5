Yarstep SFDR: 45.3 MHz full-scale sine at 200 MS/s
* ==============================================================================
* sfdr.spice  Whole DAC with a coherent full-scale sine
* ==============================================================================
* The 128-code table repeats from clock 0, so the 640 ns record that starts at
* 40 ns holds exactly one period. vddl carries a 20 mV tone at bin 7, the
* supply noise of a baseband on the same die. benches/sfdr.py runs the deck
* and reads the trace.

.include dac_bench.inc
.include sine_codes.inc

* ---------------------------------------------------------------- supplies
Vavdd avdd 0 {vdd}
* 20 mV at 10.9375 MHz, bin 7 of the record
Vvddl vddl 0 SIN({vddl} 20m 10.9375meg)
Vvdd  vdd  0 {vdd}

.control
save v(outp) v(outn) v(avdd) v(vddl) v(vdd) i(vavdd) i(vvddl) i(vvdd) v(xdac.vswl) v(xdac.vswl18)
* Against a reference at tt (reltol 1e-4, trtol 1, 10 ps steps: 62.07 dBc,
* own spur -64.46 dBc, 55.6 CPU-minutes), xtrtol 7 with KLU and a 100 ps
* print step read 62.02 dBc and -64.60 dBc in 9.7 minutes (design note 4.13).
set xtrtol=7
option klu
option reltol=1e-3
tran 100p 681n

* power over the record, load current included
let supply_w = -(v(avdd)*i(vavdd) + v(vddl)*i(vvddl) + v(vdd)*i(vvdd))
meas tran power_w avg supply_w from=40n to=680n
let power_mw = power_w*1e3
print power_mw

* each supply apart; vdd feeds only the kit cells that stand for the
* decoder's output cells, since the logic runs in d_cosim
let avdd_w = -v(avdd)*i(vavdd)
let vddl_w = -v(vddl)*i(vvddl)
let vdd_w  = -v(vdd)*i(vvdd)
meas tran avdd_power_w avg avdd_w from=40n to=680n
meas tran vddl_power_w avg vddl_w from=40n to=680n
meas tran vdd_power_w  avg vdd_w  from=40n to=680n
let avdd_power_mw = avdd_power_w*1e3
let vddl_power_mw = vddl_power_w*1e3
let vdd_power_mw  = vdd_power_w*1e3
print avdd_power_mw vddl_power_mw vdd_power_mw

meas tran vswl_pp_v pp v(xdac.vswl) from=40n to=680n
let vswl_pp_mv = vswl_pp_v*1e3
print vswl_pp_mv

* the rail at the farthest driver, at the end of its resistance
meas tran vswl_far_pp_v pp v(xdac.vswl18) from=40n to=680n
let vswl_far_pp_mv = vswl_far_pp_v*1e3
print vswl_far_pp_mv

let differential = v(outp)-v(outn)
wrdata sfdr_trace.txt differential
.endc
.end
