* ==============================================================================
* bias_gen.spice  Wide-swing cascode bias and switch-driver low rail
* ==============================================================================

.subckt bias_gen iref vb0 vb1 vswl avdd avss

* ---------------------------------------------------------------- reference
* The reference T0 pair is diode-connected through a cascode on vb1, so it sits
* at the array's own VDS and the full scale no longer leans on T0's low output
* resistance. The cascode is held near triode because vb0 sits at most 0.16 V
* above the tail, so it is drawn twice as wide as a unit T1 to bring its
* source back up to the array's tail voltage.
Xref1    iref   vb1    nref   avss  sg13_lv_nmos w=3.2u l=0.3u         m=2
* Devices wider than 10 um are split into fingers as the array is drawn,
* because the kit's model gives one wide finger 13 to 22 % more current than
* the same width in narrower fingers.
Xref0    nref   vb0    avss   avss  sg13_lv_nmos w=14u  l=2.0u  ng=2  m=2
* A silicide link, not a filter resistor: any resistance here would put a
* second pole inside the diode connection.
Xlink    iref   vb0    avss         rsil        w=1u   l=1u

* ---------------------------------------------------------------- pmos mirror
* left uncascoded: a cascode here would need vb1, which needs this current
Xnmir    vbp    vb0    avss   avss  sg13_lv_nmos w=14u  l=2.0u  ng=2  m=2
* wide units, so the vb1 source stays saturated with avdd - vb1 = 0.25 V at ss_cold
Xpdio    vbp    vbp    avdd   avdd  sg13_lv_pmos w=16u  l=1u    ng=2  m=2
Xpvb1    vb1    vbp    avdd   avdd  sg13_lv_pmos w=16u  l=1u    ng=2  m=1

* ---------------------------------------------------------------- cascode bias
* vb1 = VGS of a unit cascode at unit current + 19.6 uA x 10.8 kohm (tt).
* This splits the room under the switch at ss_hot into 33 mV above vdss for
* T0 and 41 mV for T1 (zout testbench, schematic).
Xcasdio  vb1    vb1    ncas   avss  sg13_lv_nmos w=1.6u l=0.3u         m=1
Xrcas    ncas   avss   avss         rppd        w=0.5u l=21u

* ---------------------------------------------------------------- supply feedforward
* At full-scale code the ON gates sit on avdd, so vy, and through the cascode
* every tail, follow the supply and the cell currents rise with it. This stage
* inverts the avdd tone and adds it to vb0 through a small MIM, which pulls
* the cell currents back at every corner.
* The matched NMOS pair sets the inverted swing by the 1 pF and 54 kohm high
* pass on the sense gate, not by a transistor's gain. Its pole near 3 MHz
* leads the tone by about 16 degrees, as the capacitive part of the cell
* error does. Two units of load current keep the inverted node stiff against
* the injection MIM.
* The 0.66 pF injection is sized against the 130 pF on vb0, so it must be
* resized with the vb0 decoupling.
Xpinv    inverted vbp      avdd   avdd  sg13_lv_pmos w=16u   l=1u    ng=2  m=2
Xninv    inverted inverted avss   avss  sg13_lv_nmos w=4u    l=0.5u         m=1
Xnsense  inverted sense    avss   avss  sg13_lv_nmos w=4u    l=0.5u         m=1
Xrsense  inverted sense    avss         rhigh        w=0.5u  l=20u
Xcsense  avdd     sense                 cap_cmim     w=26u   l=26u
Xcinject inverted vb0                   cap_cmim     w=21u   l=21u

* ---------------------------------------------------------------- driver low rail
* vswl is a supply for the drivers' pull-down. The nmos follower from avdd sets
* vswl one VGS below avdd, so it tracks avdd and the pull-down's own threshold.
* The sink stands at 16 units (338 uA at tt), five times the drivers'
* average inflow with the 25.6 um unary switch gates, and driver inflow only
* displaces the follower's current.
Xfollow  avdd   avdd   vswl   avss  sg13_lv_nmos w=2u   l=0.13u        m=3
Xsink    vswl   vbs    avss   avss  sg13_lv_nmos w=10u  l=1.4u         m=16
* The sink's gate is fed from vb0 through an RC of about 2 MHz, because its
* drain follows avdd and its overlap capacitance would otherwise carry the
* supply tone into vb0.
Xrvbs    vb0    vbs    avss         rppd        w=0.5u l=40u
Xcvbs    avss   vbs    avss   avss  sg13_lv_nmos w=10u  l=10u          m=4

* ---------------------------------------------------------------- decoupling
* Nmos gate capacitance (about 10 fF/um2, seven times MIM) to avss, because
* vb0 and vb1 must hold still against the rail the array's sources sit on.
* A 10 um channel keeps the threshold near 0.2 V, so vb0 (0.25 to 0.39 V) still
* inverts it. vb0 carries 78 pF besides the array's 44 pF of T0 gate, and vb1
* 61 pF in all against the cascodes' drain overlap from vy. This keeps the
* tone on vb0 at 0.8 to 1.5 mV/V and on vb1 at 4.9 to 6.3 mV/V before the
* feedforward acts (psrr_ac testbench).
Xcvb0    avss   vb0    avss   avss  sg13_lv_nmos w=10u  l=10u          m=80
Xcvb1    avss   vb1    avss   avss  sg13_lv_nmos w=10u  l=10u          m=50
* Gate on avdd and channel on vswl, always inverted, so it ties vswl to the
* rail it follows. The busiest clock returns up to 0.8 pC with the wider
* switches, so 20 mV needs about 40 pF; 3800 um2 gives about 53 pF.
Xcvswl   vswl   avdd   vswl   avss  sg13_lv_nmos w=10u  l=10u          m=38

.ends bias_gen
