* ==============================================================================
* pad_cap.spice  Capacitance of the kit's analog IO pad
* ==============================================================================
* Run by `make padcap` at tt only. The kit's bondpad model carries no
* capacitance, so the benches load each output with the figure printed here.
* Run 'make padcap' at tt read 0.254 pF at 45.3 MHz and 0.251 pF at 100 MHz.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi

* pad at the output's mid level
Viovdd iovdd 0 3.3
Vvdd   vdd   0 1.2
.global sub!
Vsub   sub!  0 0
Vpad   pad   0 dc 1.075 ac 1
Xpad   0 vdd 0 iovdd pad padres sg13g2_IOPadAnalog

.control
ac dec 20 40e6 110e6
let c_pad = -imag(i(vpad))/(2*pi*frequency)
meas ac c_pad_45mhz find c_pad at=45.3125e6
meas ac c_pad_100mhz find c_pad at=100e6
.endc
.end
