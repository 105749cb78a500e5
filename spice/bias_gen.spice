* ==============================================================================
* bias_gen.spice  Wide-swing cascode bias and switch-driver low rail
* ==============================================================================

.subckt bias_gen iref vb0 vb1 vswl avdd avss

* ---------------------------------------------------------------- reference
* The reference T0 pair is diode-connected through a cascode on vb1, so it sits
* at the array's own VDS and the full scale no longer leans on T0's low output
* resistance. The cascode is held near triode because vb0 is only 60 mV above
* the tail, so it is drawn twice as wide as a unit T1 to bring its source back
* up to the array's tail voltage.
Xref1    iref   vb1    nref   avss  sg13_lv_nmos w=2.4u l=0.3u  m=2
Xref0    nref   vb0    avss   avss  sg13_lv_nmos w=14u  l=2.0u  m=2
* A silicide link, not a filter resistor: any resistance here would put a
* second pole inside the diode connection.
Xlink    iref   vb0    avss         rsil        w=1u   l=1u

* ---------------------------------------------------------------- pmos mirror
* left uncascoded: a cascode here would need vb1, which needs this current
Xnmir    vbp    vb0    avss   avss  sg13_lv_nmos w=14u  l=2.0u  m=2
* wide units, so the vb1 source stays saturated with avdd - vb1 = 0.24 V at ss_cold
Xpdio    vbp    vbp    avdd   avdd  sg13_lv_pmos w=16u  l=1u    m=2
Xpvb1    vb1    vbp    avdd   avdd  sg13_lv_pmos w=16u  l=1u    m=1

* ---------------------------------------------------------------- cascode bias
* vb1 = VGS of a unit cascode at unit current + 19.6 uA x 11.5 kohm, which
* splits the room under the switch evenly between T0 and T1 at ss_hot.
Xcasdio  vb1    vb1    ncas   avss  sg13_lv_nmos w=1.2u l=0.3u  m=1
Xrcas    ncas   avss   avss         rppd        w=0.5u l=19.5u

* ---------------------------------------------------------------- driver low rail
* vswl is a supply for the drivers' pull-down. The nmos follower from avdd sets
* vswl one VGS below avdd, so it tracks avdd and the pull-down's own threshold.
* The sink stands at 12 units (235 uA), and driver inflow only displaces the
* follower's current.
Xfollow  avdd   avdd   vswl   avss  sg13_lv_nmos w=2u   l=0.13u m=3
Xsink    vswl   vbs    avss   avss  sg13_lv_nmos w=10u  l=1.4u  m=12
* The sink's gate is fed from vb0 through an RC of about 2 MHz, because its
* drain follows avdd and its overlap capacitance would otherwise carry the
* supply tone into vb0.
Xrvbs    vb0    vbs    avss         rppd        w=0.5u l=40u
Xcvbs    avss   vbs    avss   avss  sg13_lv_nmos w=10u  l=10u   m=4

* ---------------------------------------------------------------- decoupling
* Nmos gate capacitance (about 10 fF/um2, seven times MIM) to avss, because
* vb0 and vb1 must hold still against the rail the array's sources sit on.
* A 10 um channel keeps the threshold near 0.2 V, so vb0 (0.24 to 0.37 V) still
* inverts it. vb0 carries 39 pF besides the array's 44 pF of T0 gate, which
* holds the tail swing coupled through T0's drain overlap to about 1.5 mV/V.
Xcvb0    avss   vb0    avss   avss  sg13_lv_nmos w=10u  l=10u   m=40
Xcvb1    avss   vb1    avss   avss  sg13_lv_nmos w=10u  l=10u   m=30
* Gate on avdd and channel on vswl, always inverted, so it ties vswl to the
* rail it follows. The busiest clock dumps up to 0.6 pC, so 20 mV needs 30 pF;
* 2700 um2 gives about 38 pF.
Xcvswl   vswl   avdd   vswl   avss  sg13_lv_nmos w=10u  l=10u   m=27

.ends bias_gen
