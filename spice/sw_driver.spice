* ==============================================================================
* sw_driver.spice  Falling-edge latch and high-crossing switch driver
* ==============================================================================

.subckt sw_driver d ck swp swn park park_b vddl vssl avdd vswl avss

* ---------------------------------------------------------------- data in, vddl
* d arrives on vdd, so it enters through gates and never through a pass device.
* Minimum-length inverter, PMOS twice the NMOS, light load on the kit buffer.
* The vddl-domain NMOS have their bodies on avss: the substrate is tied to
* avss alone, and vssl is only the net of their sources.
Xndb    db   d    vssl avss sg13_lv_nmos w=0.5u  l=0.13u
Xpdb    db   d    vddl vddl sg13_lv_pmos w=1.0u  l=0.13u

* ---------------------------------------------------------------- master, written while ck is high
* ck comes from the avdd tree, so it may swing 0.24 V above or below vddl.
* Above, the clock NMOS only gets more drive. Below, a gate at 1.08 V still
* writes a master on 1.32 V well inside the half period (driver testbench,
* ss_cold with vddl at 1.32 V).
* The master settles half a period ahead, so one 1 um NMOS stack a side is
* enough to flip it, and a 1 um clock NMOS keeps the load on the clock leaf low.
* The clock NMOS is drawn as two 0.5 um fingers about the cell's axis, with mt
* in the middle.
Xnwm    m    d    mt   avss sg13_lv_nmos w=1.0u  l=0.13u
Xnwmb   mb   db   mt   avss sg13_lv_nmos w=1.0u  l=0.13u
Xnmck   mt   ck   vssl avss sg13_lv_nmos w=1.0u  l=0.13u ng=2

* Keeper NMOS at 0.5 um holds the low node against the kick of the slave's
* write gates. Keeper PMOS at 0.3/0.3 um is weak, so the write stack wins
* with d at 1.08 V and vddl at 1.32 V.
Xnmk    mb   m    vssl avss sg13_lv_nmos w=0.5u  l=0.13u
Xpmk    mb   m    vddl vddl sg13_lv_pmos w=0.3u  l=0.3u
Xnmbk   m    mb   vssl avss sg13_lv_nmos w=0.5u  l=0.13u
Xpmbk   m    mb   vddl vddl sg13_lv_pmos w=0.3u  l=0.3u

* ---------------------------------------------------------------- slave, written while ck is low, avdd
* The slave sits on avdd and is written by PMOS from avdd with gates on vddl.
* With vddl 0.24 V below avdd the off gates leak in subthreshold only, and
* with vddl above avdd they are off. No ck inverter is needed.
* The clock PMOS sits next to the latch node, one a side. With one clock
* device shared by both data PMOS, their common node dumped its charge into
* the low latch node whenever the master changed (a 0.5 V bump at tt).
* 2 um each pulls the new high node past the gate-control trip about 50 ps
* after the clock edge (tt).
Xpws    sa   m    avdd avdd sg13_lv_pmos w=2.0u  l=0.13u
Xpsck   s    ck   sa   avdd sg13_lv_pmos w=2.0u  l=0.13u
Xpwsb   sba  mb   avdd avdd sg13_lv_pmos w=2.0u  l=0.13u
Xpsbck  sb   ck   sba  avdd sg13_lv_pmos w=2.0u  l=0.13u

* Each latch node is held through a resistor from an inverter on the other
* node, which closes the loop. The resistor is also the release delay.
* The hold inverters are apart from gp and gn, which park forces high: fed
* from them, both latch nodes would be pulled high in standby and race when
* it ends. Their load on the latch nodes slows the release, so the rhigh is
* 0.5/4 um (about 12 kohm) where it was 0.5/5.5 um on gp and gn. Hand-off
* then sits 12 to 44 ps later than before over the corners (driver
* testbench), and the write sees about 90 uA against it. A shorter resistor
* or a wider hold inverter widened the skew between binary and unary cells.
Xrs     s    gnr  avss rhigh w=0.5e-6 l=4.0e-6
Xrsb    sb   gpr  avss rhigh w=0.5e-6 l=4.0e-6
Xngpr   gpr  s    avss avss sg13_lv_nmos w=0.5u  l=0.13u
Xpgpr   gpr  s    avdd avdd sg13_lv_pmos w=1.0u  l=0.13u
Xngnr   gnr  sb   avss avss sg13_lv_nmos w=0.5u  l=0.13u
Xpgnr   gnr  sb   avdd avdd sg13_lv_pmos w=1.0u  l=0.13u

* ---------------------------------------------------------------- gate control
* gp and gn fall fast with the written node and rise late with the held one,
* so a switch gate is pulled up at once and let go only after the other has
* risen. 1/2 um drives the 6 um pull-up and the NMOS pull-down in about
* 40 ps and squares up the slow RC edge.
Xngp    gp   s    footp avss sg13_lv_nmos w=1.0u  l=0.13u
Xpgp    gp   s    avdd  avdd sg13_lv_pmos w=2.0u  l=0.13u
Xngn    gn   sb   footn avss sg13_lv_nmos w=1.0u  l=0.13u
Xpgn    gn   sb   avdd  avdd sg13_lv_pmos w=2.0u  l=0.13u

* The second gate turns the PMOS pull-down on one stage after the pull-up
* is off, so no current runs from avdd into vswl. It drives one 2 um gate,
* but the drawn gpb runs down the column with about 4 fF of wiring, as much
* as that gate, so the stage is 0.75/1.5 um where 0.5/1 um served the
* schematic. The extracted clock-to-crossing delay at tt fell from 477.7 to
* 473.8 ps with it (sw_driver_delay testbench).
Xngpb   gpb  gp   footp avss sg13_lv_nmos w=0.75u l=0.13u
Xpgpb   gpb  gp   avdd  avdd sg13_lv_pmos w=1.5u  l=0.13u
Xngnb   gnb  gn   footn avss sg13_lv_nmos w=0.75u l=0.13u
Xpgnb   gnb  gn   avdd  avdd sg13_lv_pmos w=1.5u  l=0.13u

* park forcing
* Both gate-control stages are NANDs with park_b, so a parked driver holds
* its pull-ups and PMOS pull-downs off. One footer serves the two stages of
* a side, since gp and gpb never fall in the same clock. It is 3 um with
* its gate on avdd, so it adds little to the 1 um stage's pull-down.
Xnftp   footp park_b avss  avss sg13_lv_nmos w=3.0u  l=0.13u
Xnftn   footn park_b avss  avss sg13_lv_nmos w=3.0u  l=0.13u
* minimum width: they only hold the parked nodes high
Xpgpk   gp   park_b  avdd  avdd sg13_lv_pmos w=0.3u  l=0.13u
Xpgnk   gn   park_b  avdd  avdd sg13_lv_pmos w=0.3u  l=0.13u
Xpgpbk  gpb  park_b  avdd  avdd sg13_lv_pmos w=0.3u  l=0.13u
Xpgnbk  gnb  park_b  avdd  avdd sg13_lv_pmos w=0.3u  l=0.13u

* ---------------------------------------------------------------- output stage, avdd to vswl
* A PMOS whose gate is driven to avss pulls the falling gate down from avdd.
* Its current is set by the falling gate itself and not by vswl, so the
* crossing does not move when vswl lifts with activity. The NMOS pulls the
* last part of the way to vswl, below the PMOS threshold.
* Pull-up 6 um: raises the switch gate (25.6/0.3 um) and holds it at avdd
* while the other gate falls. Do not widen it or delay the release to even
* out binary and unary crossings (up to 12.7 ps apart with ss MOS and bcs
* passives, crossing runs).
* At 10 um the hand-off with 19 cells switching moved to -2.9 ps at ss_cold,
* and SFDR fell by about 3 dB through the third harmonic (latch_supply).
* PMOS pull-down 2 um: a wider one dips vy further through the switch's
* gate-source coupling. NMOS pull-down L = 0.3 um for its lower threshold
* (0.45 V at ss_cold): about 0.33 V of overdrive at ss_cold with vswl at its
* loaded peak of 0.296 V (driver testbench, extracted array).
* Each pull-up is drawn as three 2 um fingers.
Xpupp   swp  gp   avdd avdd sg13_lv_pmos w=6.0u  l=0.13u ng=3
Xpdpp   swp  gpb  vswl avdd sg13_lv_pmos w=2.0u  l=0.13u
Xnpdp   swp  gp   npd  avss sg13_lv_nmos w=2.0u  l=0.3u
Xpupn   swn  gn   avdd avdd sg13_lv_pmos w=6.0u  l=0.13u ng=3
Xpdpn   swn  gnb  vswl avdd sg13_lv_pmos w=2.0u  l=0.13u
Xnpdn   swn  gn   npd  avss sg13_lv_nmos w=2.0u  l=0.3u

* ---------------------------------------------------------------- park
* Parked, gp and gn sit high, so the NMOS pull-downs are on. Their common
* tail cuts them from vswl, and the park devices pull both switch gates to
* avss. Nothing then runs from avdd or vswl.
* The tail is shared, because only one gate falls to vswl in a clock. 6/0.3 um,
* the pull-downs' own length for the low threshold, adds about a third to the
* resistance that holds the low gate. Drawn as two 3 um fingers about the
* cell's axis, one for each side's pull-down.
Xnpdt   npd  park_b vswl avss sg13_lv_nmos w=6.0u  l=0.3u ng=2
* 1 um empties a 0.1 pF switch gate in about 0.5 ns.
Xnpkp   swp  park avss avss sg13_lv_nmos w=1.0u  l=0.13u
Xnpkn   swn  park avss avss sg13_lv_nmos w=1.0u  l=0.13u

* ---------------------------------------------------------------- release precharge
* The parked tails sit at avss, and the switch pair must charge them from
* the outputs when standby ends. Released straight to the code, the ON side
* draws it all, a pulse of several mA on one output (2 pC at tt). While park
* and park_b are both low, in the gap that mode_ctl holds between them on
* the way out, these stacks pull both gates of the pair to avdd, so the
* charge comes from both outputs alike. 1/1 um charges a gate in about 1 ns.
Xpprp   prep park   avdd avdd sg13_lv_pmos w=1.0u  l=0.13u
Xpprpb  swp  park_b prep avdd sg13_lv_pmos w=1.0u  l=0.13u
Xpprn   pren park   avdd avdd sg13_lv_pmos w=1.0u  l=0.13u
Xpprnb  swn  park_b pren avdd sg13_lv_pmos w=1.0u  l=0.13u

* ---------------------------------------------------------------- vswl decoupling
* Each driver carries its share of vswl's decoupling under the rail, so the
* busiest clock's charge (about 0.8 pC in 100 ps) returns locally and not
* through the rail's resistance to bias_gen. Gate on avdd and channel on
* vswl: 400 um2 in eight 5/10 um fingers, drawn as one device that fills
* the column below the driver. It holds 4.74 pF a driver and 90 pF along the
* row (.ac of the device alone at tt, vswl 0.44 V).
Xcvswl  vswl avdd vswl avss sg13_lv_nmos w=40u  l=10u  ng=8

.ends sw_driver
