Yarstep switch driver: clock-to-crossing delay of one driver
* ==============================================================================
* sw_driver_delay.spice  Clock-to-crossing delay of one loaded switch driver
* ==============================================================================

.include ../spice/sw_driver.spice

* ---------------------------------------------------------------- supplies
* vswl and vy follow avdd at the offsets that bias_gen and a unary cell give
* them at tt with the gates held, 0.44 and 0.64 V (zout testbench,
* schematic). Over the four corners that testbench reads vswl from 0.27 to
* 0.62 V and vy from 0.47 to 0.82 V.
Vavdd  avdd  0  {vdd}
Vvddl  vddl  0  {vddl}
Vvswl  vswl  0  {vdd-0.76}
Vvy    vy    0  {vdd-0.56}
Voutp  outp  0  {vdd-0.25}
Voutn  outn  0  {vdd-0.25}

* ---------------------------------------------------------------- clock, data and park
* ck falls at 3.5, 8.5 and 13.5 ns. d rises at 5 ns and falls at 10 ns, in
* the low phase ahead of the master's write, so the falls at 8.5 and 13.5 ns
* give a rising and a falling step of swp.
Vck    ck     0  PULSE(0 {vdd} 1n 50p 50p 2.45n 5n)
Vd     d      0  PWL(0 0 5n 0 5.05n {vddl} 10n {vddl} 10.05n 0)
Vpark  park   0  0
Vparkb park_b 0  {vdd}

* ---------------------------------------------------------------- driver and switch pair
Xdut   d ck swp swn park park_b vddl 0 avdd vswl 0 sw_driver
* one unary cell's switches, 16 units of 1.6/0.3 um a side
Xswp   outp  swp  vy  0  sg13_lv_nmos  w=1.6u  l=0.3u  m=16
Xswn   outn  swn  vy  0  sg13_lv_nmos  w=1.6u  l=0.3u  m=16

* ---------------------------------------------------------------- latch start
* The master starts on d = 0, so the first edge writes a defined state.
.ic v(xdut.m)={vddl} v(xdut.mb)=0

.control
save v(ck) v(avdd) v(vswl) v(swp) v(swn)
tran 5p 15.5n

* falling clock edges and the last crossing after each
let clock_level = v(ck)/v(avdd)
meas tran edge_up when clock_level=0.5 fall=2
meas tran edge_down when clock_level=0.5 fall=3
meas tran cross_up when v(swp)=v(swn) cross=last from=8.5n to=10.5n
meas tran cross_down when v(swp)=v(swn) cross=last from=13.5n to=15.5n

* clock-to-crossing delay
let delay_rise_ps = (cross_up-edge_up)*1e12
let delay_fall_ps = (cross_down-edge_down)*1e12
let delay_ps = 0.5*(delay_rise_ps+delay_fall_ps+abs(delay_rise_ps-delay_fall_ps))
print delay_rise_ps delay_fall_ps delay_ps

* crossing level below avdd
meas tran level_up find v(swp) at=cross_up
meas tran level_down find v(swn) at=cross_down
let drop_up = v(avdd)[0]-level_up
let drop_down = v(avdd)[0]-level_down
let drop_mv = 500*(drop_up+drop_down+abs(drop_up-drop_down))

* rising gate within 50 mV of avdd, released gate within 50 mV of vswl
let near_top = v(avdd)-0.05
let near_bottom = v(vswl)+0.05
meas tran top_up when v(swp)=near_top cross=last from=8.5n to=10.5n
meas tran top_down when v(swn)=near_top cross=last from=13.5n to=15.5n
meas tran bottom_up when v(swn)=near_bottom cross=last from=8.5n to=10.5n
meas tran bottom_down when v(swp)=near_bottom cross=last from=13.5n to=15.5n
let on_up = top_up-edge_up
let on_down = top_down-edge_down
let off_up = bottom_up-edge_up
let off_down = bottom_down-edge_down
let on_ps = 0.5e12*(on_up+on_down+abs(on_up-on_down))
let settle_ps = 0.5e12*(off_up+off_down+abs(off_up-off_down))
print drop_mv on_ps settle_ps
.endc
.end
