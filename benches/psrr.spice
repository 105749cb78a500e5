Yarstep supply rejection: 10 MHz tone on avdd at full-scale code
* ==============================================================================
* psrr.spice  Analog-supply tone to the differential output
* ==============================================================================
* Code 255 from 2 ns on. The 200 ns record from 100 ns holds two periods of
* the tone, well after vswl settles from the reset code.

.include dac_bench.inc

* ---------------------------------------------------------------- supplies
* 10 mV at 10 MHz on avdd, which also feeds the loads
Vavdd avdd 0 SIN({vdd} 10m 10meg)
Vvddl vddl 0 {vddl}
Vvdd  vdd  0 {vdd}

* ---------------------------------------------------------------- code 255
Vcode  code_source 0 {vdd}
Rd0    code_source dac_d0      1k
Rd1    code_source dac_d1      1k
Rd2    code_source dac_d2      1k
Rd3    code_source dac_d3      1k
Rd4    code_source dac_d4      1k
Rd5    code_source dac_d5      1k
Rd6    code_source dac_d6      1k
Rd7    code_source dac_d7      1k

.control
save v(avdd) v(outp) v(outn) v(xdac.vswl)
* reltol 1e-3 as in the sfdr bench. The small-signal check (psrr_ac bench)
* agrees within 0.1 dB at tt.
* trtol 7 and KLU, where the decoder's XSPICE devices would set trtol 1. A tight
* run (reltol 1e-4, trtol 1, 10 ps) reads 55.16 dB at tt, 0.003 dB above this one.
option reltol=1e-3
option klu
set xtrtol=7
tran 500p 301n

meas tran vswl_pp_v pp v(xdac.vswl) from=100n to=300n
let vswl_pp_mv = vswl_pp_v*1e3
print vswl_pp_mv

* The drop sum is the run's full scale, which the post checks the code against.
let differential = v(outp)-v(outn)
let drop = 2*v(avdd)-v(outp)-v(outn)
wrdata psrr_trace.txt differential drop
.endc
.end
