=============================
Yarstep design notes
=============================

Each note records a design failure met while building the DAC, its cause and
its fix. Figures are schematic unless a note says otherwise.

1. Array and bias
=================

1.1 Cascoded reference in triode
--------------------------------
The first reference put a cascode above the two-unit diode. The long T0
(10/1.4 um) has a VGS of only 0.26 to 0.40 V, so the cascode sat in triode
and the reference drain fell to 0.15 to 0.20 V, below the knee of the array's
T0. Cell currents came out 1 to 11 % high across corners. The reference is now
a plain diode.

1.2 vb1 current source in triode
--------------------------------
The PMOS that feeds the vb1 diode has only about 0.2 V between avdd and vb1 at
ss_cold. With 2/1 um units it gave 13.6 uA instead of 19.6 uA. The units are
now 8/1 um.

1.3 vswl follower of the wrong type
-----------------------------------
A PMOS source follower would sink the drivers' inflow well, but an lv PMOS
needs 0.5 to 0.86 V of VSG, which would put its gate below avss at ss_cold. An
NMOS diode to avss tracks avss and not avdd. vswl is now an NMOS follower from
avdd (vswl = avdd - VGS) with a sink of 12 unit T0s (235 uA at tt), so it
follows avdd and the drivers' inflow only displaces the follower's current.

1.4 Single wide devices
-----------------------
One w=400 um device showed almost no width dependence in the kit's model.
Wide devices are built with m, with no single finger wider than 10 um.

1.5 Switch too narrow for the VGS window
----------------------------------------
A 0.8 um unit switch gave 0.655 V of VGS at ss_hot, over the 0.65 V bound.
The unit switch is 0.9/0.3 um.

1.6 Supply tone through vb1 and vb0
-----------------------------------
The first cut rejected the 10 MHz avdd tone by only 26.99 dB at tt (psrr
bench). The psrr_ac bench, a small-signal run of the array and bias alone,
gave the same figure and showed three paths. The PMOS that feeds the vb1 diode was in triode at the ss
corners, so vb1 moved 0.106 V/V. T0's drain overlap carried the tail swing
into vb0, and the vswl sink's drain overlap did the same. The second cut
widens that PMOS to 16/1 um, puts 39 pF and 36 pF of MOS decoupling on vb0
and vb1, lengthens the unit T0 to 14/2.0 um (half the overlap per unit of
gate) and feeds the sink's gate from vb0 through an RC of about 2 MHz. The
psrr_ac bench reads 39.4 dB at tt, 36.1 dB at ss_cold, 32.9 dB at ss_hot and
40.5 dB at ff_hot.

1.7 Supply tone through vy
--------------------------
The ON switch's gate sits at avdd and its drain on the load to avdd, so vy
follows avdd at 0.9 V/V. This is the plan's choice (R5), which keeps the
switch's source on the output's supply. The cascode's gain of 16 to 20 and
T0's output resistance of 100 to 130 kohm then pass the tone into the cell
current. A scratch copy of the psrr_ac bench with vb0 and vb1 held by AC
grounds reads 0.0060 V/V (44 dB) at tt, and less at ss_hot where T0 and T1 are short of
room. A longer L barely helps in this model (15 % more gain at twice the
length). The psrr_avdd row stayed open until the supply feedforward of
note 1.12.

1.8 Headroom at ss_hot
----------------------
With the kit's own VDSAT (PSP ``vdss``) the stack does not hold 50 mV on each
of T0, T1 and the ON switch at ss_hot. The first cut gave margins of 26 mV
(T0), -69 mV (T1) and 124 mV (switch). Raising vb1 to give T0 its margin
lowered Zout at every corner and pushed T1 to -106 mV. The second cut takes
the switch and cascode to W/L = 4 (1.2/0.3 um a unit), which lowers the
switch VGS by about 34 mV, and splits the room: 12 mV (T0), 5 mV (T1) and
110 mV (switch) at ss_hot, with 32 mV left on the switch at ff_hot. At
L = 0.3 um, 50 mV at ff_hot needs W/L of 2.5 or less, while a switch VGS of
0.65 V or less at ss_hot needs W/L of about 2.8 or more, and the model's
VDSAT values add up to about 0.72 V against 0.67 V of room. The output
impedance row holds with room (144.8 kohm at ss_hot).

1.9 Full-scale current
----------------------
The first cut's diode reference held its T0 at VDS = VGS while the array's
T0 sits at vb1 - VGS(T1). The output swing per side read 4.572 mA at ss_cold
(linearity bench, sample 0), 8.6 % under 5 mA. The second cut diode-connects
the reference T0 through a cascode on vb1 (a wide-swing reference), drawn
twice as wide as a unit T1 because vb0 leaves it near triode. Full scale
reads 4.958 mA (tt), 4.857 mA (ss_cold), 4.942 mA (ss_hot) and 5.167 mA
(ff_hot), inside the project row of 4.75 to 5.25 mA.

1.10 Decoupling drawn as a diode
--------------------------------
The first MOS decoupling on vb0 had its drain on vb0, which pulled vb0 to
0.21 V and full scale to 0.71 mA. Drain and source now sit on avss.

1.11 Resistor inside the reference loop
---------------------------------------
A first wide-swing draft kept a 0.5/0.5 um rppd between iref and vb0. The
iref node is high impedance, so the resistor added a second pole inside the
diode connection. A silicide link replaces it, and a step of iref from 39.2
to 43 uA settles vb0 without overshoot at tt and ff_hot.

1.12 Supply tone, third attempt
-------------------------------
The second cut rejected the avdd tone by 39.42 dB (tt), 36.07 dB (ss_cold),
32.92 dB (ss_hot) and 40.50 dB (ff_hot) in the psrr_ac testbench. An
estimate of each path from the same runs (gm0 times the vb0 swing, and the
tail swing over ro0, summed over 255 units into 50 ohm) put the vb0 path at
0.0040 to 0.0090 V/V and the stack path at 0.0053 to 0.0135 V/V, so vb0 was
as large as the stack at every corner. T0's drain overlap (8.3 fF a unit,
2.1 pF in all against 92 pF on vb0) carried about three quarters of the vb0
swing at tt.

Sizing was taken first. The shared T1, T2 and T3 size went from 1.2/0.3 to
1.6/0.3 um a unit, which lowers the switch VGS at ss_hot from 604 to 570 mV
and leaves 33 mV (T0) and 41 mV (T1) above vdss there instead of 13 and
5 mV. The cascode bias resistor went from 19.5 to 21 um to split that room.
vb0 decoupling went from 40 to 80 units and vb1 from 30 to 50. With sizing
alone the testbench reads 41.47, 38.97, 37.68 and 42.69 dB (psrr_ac with the
injection MIM removed). The stack's own impedance, ro0 times the ratio of
vy to tail swing, is then 2.06, 1.53, 1.26 and 2.37 Mohm, so the stack
misses the 1.8 Mohm budget at ss_cold and ss_hot. Wider or longer cascodes
bought only about 1 dB more, at a cost in Zout and switch skew (note 1.14).

The fix is a supply feedforward in bias_gen. A matched NMOS pair on two
units of current inverts the avdd tone, which is sensed through a 1 pF MIM
and a 54 kohm rhigh on one gate. A 0.66 pF MIM adds the inverted tone to
vb0, which holds 130 pF, so the cell currents are pulled back by about the
amount that the stack and bias paths push them up. The high pass pole near
3 MHz gives the injection about 16 degrees of lead, which matches the
capacitive part of the cell error at 10 MHz. The stage has no loop, carries
no DC into vb0 and draws about 45 uA at tt.

The split of the paths with the feedforward in place is given below (psrr_ac
testbench, schematic). Gains are magnitudes at 10 MHz in V/V, and the vb0
figure now holds the injected tone.

::

  corner   rejection dB  vb0      vb1      vy      tail    inverted
  tt       51.32         0.00282  0.00518  0.912   0.0504  0.708
  ss_cold  46.91         0.00336  0.00615  0.911   0.0599  0.773
  ss_hot   46.94         0.00234  0.00628  0.903   0.0807  0.669
  ff_hot   52.04         0.00181  0.00481  0.916   0.0466  0.540

The whole-DAC psrr testbench reads 51.65 dB (tt), 47.48 dB (ss_cold),
46.63 dB (ss_hot) and 51.78 dB (ff_hot), schematic. Over mismatch seeds 1 to
8 at each corner, run by hand in the psrr_ac testbench with the kit's
mismatch libraries, the least figures are 50.0 dB (tt), 45.2 dB (ss_cold),
46.6 dB (ss_hot) and 51.8 dB (ff_hot). The injection is fixed while the
error that it cancels grows with temperature, so cold corners at high supply
are over-cancelled. The psrr_ac testbench reads 42.1 dB at ss, 1.32 V,
-40 C, 44.0 to 46.5 dB at the other cold crossings (sf and fs at 1.32 V, tt
at 1.2 V, ff at 1.32 V) and 44.5 to 56.9 dB at the hot ones, schematic.
The whole-DAC psrr testbench at ss_cold with avdd at 1.32 V (vddl 1.08 V)
reads 42.37 dB.
The 0.66 pF injection is sized against the vb0 decoupling and must be
resized with it.

The other figures of the same change, all schematic, are these. The least
unary Zout is 164, 199, 128 and 95 kohm (zout testbench). Full scale reads
4.952, 4.867, 4.946 and 5.114 mA (linearity testbench). Worst of 30 samples
at tt, INL is 0.266 LSB, DNL 0.185 LSB and the prediction error 0.00087
LSB. SFDR reads 62.23 dBc at tt and 61.21 dBc at ss_hot, with 6.83 mW at tt
(sfdr testbench).

The stage described here did not track the error over the crossings and was
changed after a review (note 1.19).

1.13 vb1 filter that filtered nothing
-------------------------------------
A 22 kohm rhigh between the vb1 generator and the decoupled vb1 line left
the tone on vb1 at 0.0108 to 0.0126 V/V with 2.4 um cascodes (psrr_ac
testbench, all four corners). The tone does not come from the PMOS source
but from the cascodes' own drain overlap to vy, which swings at 0.9 V/V.
The filter was dropped and vb1 got more decoupling instead.

1.14 Wider switches and the driver
----------------------------------
The switch gate load grows with the shared size. In the driver testbench at
ss_cold the cell-to-cell skew was 1.3 ps at 1.2/0.3 um, 3.9 ps at 1.6/0.3
um, 5.4 ps at 1.8/0.3 um, 10.2 ps at 2.4/0.3 um and 18.5 ps at 2.4/0.4 um,
against a 5 ps budget, with the binary cells crossing early. vswl moved
28 to 37 mV in the busiest clock at 2.0 to 2.4 um against its 20 mV budget.
The shared size stops at 1.6/0.3 um, the vswl decoupling grows to 38 units
and the sink to 16 units. With the fingered devices of note 1.17 the driver
testbench reads 4.2 ps of skew, 18.0 mV of vswl movement, a 22.9 mV vy dip
and -1.5 ps of hand-off difference at ss_cold. The sink then stands at
338 uA at tt, and vswl sits at 0.277 V at ss_cold instead of 0.336 V, which
widens the gate swing and the pull-down overdrive.

1.15 Binary dummies on vy
-------------------------
Tying the binary cells' dummy switch channels to the cell's own vy, so that
their gate load would look like a real switch's, raised the skew to 54.8 ps
(driver testbench, ss_cold, 1.8 um). The dummies' capacitance swamps the
small vy node of the low-weight cells. The dummies stay on avss.

1.16 Wider T0
-------------
A 20/2.0 um T0 in place of 14/2.0 um lowered the rejection by 1.4 to 1.7 dB
at every corner (psrr_ac testbench, 2.4 um cascodes). The lower vdss was
worth less than the lost ro0 and the larger drain overlap on vb0.

1.17 Single wide fingers
------------------------
In the kit's model one 14 um finger carries 22 % more current than two 7 um
fingers at VGS = 0.35 V and 13 % more at 0.5 V (tt, L = 2 um), and one 10 um
finger 21 % more than two 5 um fingers. The array is drawn with fingers of
at most 10 um, so every device wider than that now carries ng: the unit T0,
Xref0 and Xnmir in two 7 um fingers, and the 16 um PMOS in two 8 um
fingers. The reference scales with the array, so the margins barely move:
T0 keeps 33 mV at ss_hot (zout testbench) and full scale reads 4.952 mA at
tt instead of 4.973 mA. vb0 rises, and the vswl sink, whose 10 um finger
follows vb0, carries 338 uA instead of 272 uA at tt. The figures of note
1.12 are those of the fingered netlist.

1.18 Planted fault
------------------
The fault reference_cascode_unit_width draws Xref1 as one unit T1 instead
of two units of twice the unit width. Full scale then reads 5.852 mA at
ff_hot and 5.463 mA at ss_hot against 5.114 and 4.946 mA on the clean
netlist (linearity testbench without samples, a patched copy), so the
full_scale row fails. Drawn at the unit width but still two units, the
same slip gave only 5.294 mA at ff_hot, too close to the 5.25 mA bound to
be a sure catch.

1.19 Feedforward that did not track
-----------------------------------
A review of the first feedforward stage worked it through the crossings of
the specification's ranges on the extracted array. The cell error without
the feedforward runs from 36.5 dB (ss MOS, bcs passives, 1.08 V, 125 C) to
44.1 dB (ff MOS, wcs passives, 1.32 V, 125 C), and the swing that the
inverted node needs runs from 0.33 to 1.50 V/V, about twice as large hot
as cold. The first stage gave 0.52 to 0.79 V/V, largest when cold, because
its gain was set by the rhigh high pass and by the local loop of its tie.
It read 39.61 dB at ss MOS with bcs passives, 1.08 V and 125 C (psrr_ac,
and 39.52 dB in a scratch copy of the whole-DAC psrr testbench), and at
ss_cold with avdd at 1.32 V it over-corrected to 39.37 dB in the worst of
30 mismatch samples, below the 42.4 dB of no feedforward at all.

The sense device is now degenerated by a short rhigh, whose sheet falls
with temperature and at bcs, so the swing rises where the error does
(0.36 V/V at ss_cold against 0.83 V/V at ff_hot). The tie is 540 kohm, which
puts the high pass corner near 0.3 MHz, where its spread no longer moves the
10 MHz gain. The pair grew to 4 and 9 um2 against mismatch, and the load to
four units, which puts the inverted pole near 120 MHz. A flat gain could at
best have reached about 42 dB at the worst crossing.

With the drawn array extracted, psrr_ac reads 53.0, 52.4, 48.6 and 49.2 dB
at tt, ss_cold, ss_hot and ff_hot. Over 56 crossings of MOS corner (tt, ss,
ff, sf, fs), passives (wcs, bcs), avdd (1.08, 1.32 V) and temperature (-40,
125 C) the least is 44.7 dB (ff MOS, bcs resistors, wcs capacitors, 1.32 V,
125 C), and none is under 42 dB. Over 30 mismatch samples the least is
42.4 dB at ss MOS with bcs passives, 1.08 V and 125 C, and 43.9 dB at the
worst crossing. These crossings were run in a scratch copy of the psrr_ac
testbench with the kit's corner libraries set by hand, which reproduces
signoff's figures at the locked corners, because signoff moves only the
supply, temperature and parameters of a corner. The whole-DAC psrr testbench
reads 48.4 dB at ss_hot and 44.7 dB at ss MOS with bcs passives, 1.08 V and
125 C. The stage's own loop through vb0 and the PMOS mirror, broken at the
injection MIM, has a loop gain of at most 0.011 from 10 kHz to 1 GHz.

The rejection stays better than with no feedforward from 1 to about 35 MHz
at tt, and is worse above (38.3 against 39.5 dB at 50 MHz, 33.3 against
35.3 dB at 100 MHz, psrr_ac). The cell error leads with frequency like a
derivative of about 1.65 ns, while the stage lags by its inverted pole.
A gate resistor on the load (an active inductor) and a MIM across the
degeneration were tried, and neither gave the lead. psrr_ac prints the
least rejection from 1 to 100 MHz (33.4 dB at tt).

1.20 Third harmonic of the circuit
----------------------------------
The sfdr testbench's own-spur figure reads the third harmonic at bin 41
(64.1 MHz) at -64.96 dBc on the schematic and -64.12 dBc on the extracted
array (tt). Its phase against the fundamental is that of an error growing
with the square of the code step, not of a static bow. Three scratch runs
at tt on the schematic tested the shared rails: three times the vb1
decoupling read -64.73 dBc, twice the vswl decoupling -64.88 dBc and about
two and a half times the vb0 decoupling -65.01 dBc. None of the rails sets
it, and it stays open.

1.21 Reference current 10 % high at the slow-hot corner
-------------------------------------------------------
With iref at 43.12 uA (110 %) T1 sits 9.6 mV above VDSAT at ss_hot, under
the 20 mV budget, and the ON switch sits 1.0 mV below its knee at ff_hot.
Zout (least 143.3 kohm, ff_hot) and psrr_ac (least 44.47 dB, ss_hot) still
hold (zout_iref110 and psrr_ac_iref110 testbenches of ``make conditions``,
four corners, commit 4147f68, extracted array). At 35.28 uA (90 %) T0 keeps
27.7 mV at ss_cold. The datasheet's iref range therefore stops at 43.1 uA.

1.22 Supply rejection outside 2 to 20 MHz
-----------------------------------------
The supply feedforward cancels the stack's error near 10 MHz only. The
psrr_curve testbench splits the output into the array's own path (the ON
gates and loads on avdd, vy and the stack, with vb0 and vb1 held still),
the path through vb0, split again into the feedforward's injection and the
rest, and the path through vb1. The paths add to the whole within 0.012 %
(``make psrr-curve``, commit eca391a with the vb1 diode of note 1.23,
extracted array). Each level below is one path alone in dB below the tone,
and "without" is the rejection with that path taken out.

Above 20 MHz the stack path sets the rejection, because Z_stack falls with
frequency. Alone it reads 45.0 dB below the tone at 10 MHz, 41.1 dB at
44.7 MHz and 35.7 dB at 100 MHz at tt (34.8, 32.7 and 36.0 dB at 100 MHz at
ss_cold, ss_hot and ff_hot). The feedforward's injection stays flat (40.8 to
43.6 dB at tt) and turns in phase, so the cancellation lapses. Without the
stack path the rejection at 100 MHz would read 45.3, 47.1, 46.3 and 44.7 dB
instead of 33.5, 33.1, 31.1 and 33.5 dB (tt, ss_cold, ss_hot, ff_hot).

Below 2 MHz the stack and the tone on vb1 set it together. At 100 kHz vb1
alone reads 42.5, 38.7, 40.1 and 46.1 dB, because vb1's decoupling no
longer shunts the PMOS mirror's tone, and the stack 45.3, 43.3, 41.1 and
47.1 dB. Without vb1 the rejection would read 49.2, 46.0, 42.7 and 47.8 dB,
and without the stack 49.6, 49.6, 43.2 and 48.1 dB, instead of 41.3, 40.2,
36.1 and 41.5 dB. At ss_cold the rest of the vb0 path is as large as vb1
(39.9 dB). Near 1 MHz the feedforward is not yet in antiphase, because its
high pass (about 0.3 MHz) still turns its phase, and the stack is the
largest lever (43.4, 44.0, 42.8 and 43.1 dB without it). No row is at these
frequencies, and the datasheet gives the curve.

1.23 vb1 that followed the resistor sheet
-----------------------------------------
vb1 was the VGS of a unit-size cascode diode plus 19.6 uA through 42 squares
of rppd, so the bcs sheet lowered vb1 and the tails with it. At ss MOS with
bcs passives, avdd 1.08 V and 125 C, T0 sat 2.3 mV below its VDSAT (zout
testbench through ``benches/crossings.toml``, commit 8d2256d), and at
ff_hot_low it kept 19.3 mV. The rppd is gone, and vb1 is now the VGS of one
narrower and longer diode (0.48/0.6 um) at the same 19.6 uA. The tails'
voltage is then the difference between two MOS VGS and does not see the
resistor sheet. Every crossing now keeps T0 at least 30.7 mV and T1 at least
35.5 mV above VDSAT (design review record section 3), and the project rows
headroom_t0 and headroom_t1 hold 20 mV at every corner.

1.24 Triode shift for vb1 that did not track temperature
--------------------------------------------------------
An NMOS in triode with its gate on vb1 was tried first in place of the rppd,
as in the usual wide-swing arrangement. Its drop rises strongly with
temperature, so the margins split apart between cold and hot. At 1/1 um T0
kept 14.8 mV at ss_cold while T1 kept 45 mV at ss_hot, and at 1/2 um T1 fell
to -63 mV at ss_hot. A single narrow diode at the cascode's 0.3 um length
tracked better, but left T1 only 22.7 mV at ss_hot (0.3/0.3 um), and at 1 um
length T0 fell to 12.8 mV at ss_cold. 0.48/0.6 um leaves the largest least
margin of the sizes tried, 30.7 mV (T0 at ss_cold). These were scratch runs
of the zout testbench's operating point at 12 cases of MOS corner,
temperature, avdd and passives, extracted array.

2. Drivers and clock
====================

2.1 Cross-coupled pull-downs
----------------------------
The first driver pulled each switch gate low only through the other gate. The
rising gate's pull-up fought the still-on pull-down, the crossing came about
570 ps after the clock, the skew was 60 ps and vswl rose 72 to 81 mV from
crossbar current (scratch run at tt with a stand-in array).

2.2 Series interlock
--------------------
A series stack of each gate's own input and the other gate removed the
crossbar current, but the released gate floated. It was pushed 70 to 170 mV
above avdd through the switch pair and fell slowly, and the hand-off moved 14
to 23 ps per 30 mV of vswl. The driver now pulls a gate up at once and
releases the other only after a two-inverter delay (about 165 ps at tt), and
its first pull-down is a PMOS whose current does not depend on vswl. The
hand-off now moves 0.3 to 1 ps per 30 mV of vswl.

2.3 Unequal slave inputs
------------------------
The slave took s from mb and sb from an inverter behind it, which gave 4.9 ps
of skew between directions with the real array at tt. Two equal inverters now
feed both slave inputs, and the skew is 2.6 ps.

2.4 Driver size and simulation time
-----------------------------------
The first driver held about 54 transistors, and the 19 drivers made up 1030
of the whole DAC's 1250, which set the simulation time (note 4.4). The
present driver writes its master with NMOS stacks under one clock NMOS,
writes an avdd slave through PMOS from the master, and holds each slave node
through a 16 kohm rhigh from the other node's gate-control inverter, which
is also the release delay. It has 27 transistors and two resistors, and the
driver bench runs about 40 % faster.

2.5 Slow release ramp
---------------------
A first lean driver drove the PMOS pull-down straight from a slave node held
by a weak 0.3/1.0 um keeper. The slow ramp left both gates within a few mV of
avdd at the crossing, so the crossing was ill-defined (hand-off difference
37.7 ps, skew 37.9 ps at tt). The ramp is squared by the gp and gn inverters
and a second inverter for the PMOS pull-down.

2.6 Charge sharing in the slave
-------------------------------
One clock PMOS shared by both slave write PMOS dumped its common node's
charge into the slave's low node whenever the master changed, a 0.49 V bump
at tt, close to the gate-control trip. One clock PMOS next to each latch node
cuts it to 0.06 V. A first rhigh of 11 um delayed the release to 718 ps
after the clock at tt, and 5.5 um gives 572 ps.

2.7 Clock-to-crossing delay against vddl
----------------------------------------
With the first driver, at ss_cold the delay from the clock pin to the
crossing moved about 27 ps per 20 mV of vddl (scratch runs at vddl 1.06 and
1.10 V), against the plan's budget of 3 ps. The tree gave 13.5 ps of it, the
latch 5.5 ps and the level shift 6.3 ps. CMOS gates at 1.08 V and -40 C are
slow and supply dependent. The present driver moves its slave to avdd, but
the tree still runs on vddl, and the latch_supply bench reads -53.2 dBFS at
ss_cold and -55.7 dBFS at ss_hot against the -60 dBFS stretch row (-61.5 dBFS
at tt). The tree must move to avdd behind a level shift after the receiver,
which changes the clk_tree ports.

2.8 Clock path moved to avdd
----------------------------
Note 2.7's tree and receiver ran on vddl. With the present driver the
driver testbench at ss_cold read 917.4 ps from the clock pin to the
reference cell's crossing at vddl 1.06 V and 887.8 ps at 1.10 V, 14.8 ps per
20 mV against the 3 ps budget. The receiver, branches and leaves now run on
avdd. The receiver is a plain avdd inverter (PMOS 1.5 um, NMOS 1 um) whose
threshold sits near avdd/2 whatever vddl is. The same steps read 970.28 and
971.79 ps, 0.76 ps per 20 mV (driver testbench with wire loads, schematic
array), and latch_supply read -64.42, -64.79, -64.35 and -64.02 dBFS at tt,
ss_cold, ss_hot and ff_hot.

2.9 Driver testbench without wire loads
---------------------------------------
The driver testbench joined tree, drivers and array without the wire loads
of dac_top, so skew and vswl movement were read on lighter nets. It now
carries the same loads, and the clock-to-crossing delay at ss_cold rose from
902 to 971 ps.

2.10 Binary cells crossing early
--------------------------------
During a hand-off both switches conduct and vy lifts by about 80 mV. A unary
gate couples to vy through its whole switch, while half of a binary gate's
load is dummy gate tied to avss, so the unary gate is kicked further above
avdd (68 against 28 mV) and reaches the crossing later. The skew between the
binary and unary cells reads 5.60 ps at ss_hot and 4.71 ps at ss_cold on the
extracted array with the 1.6 um switch (driver testbench), and 9.5 ps at ss
MOS with bcs passives at -40 C (first switch size, crossing run), against the
5 ps budget. A 10 um pull-up with stronger gate control evened the crossings
(0.85 ps) but delayed the release, and the SFDR in latch_supply fell from
60.74 to 57.58 dBc at ss_cold and from 61.03 to 58.45 dBc at ss_hot. Dummy
channels on the cell's vy raised the skew to 11.1 ps. The driver keeps its
6 um pull-up. The binary cells carry 15 of 255 units, and SFDR holds at
every corner. With the parked driver of section 8 the skew reads 1.55 to
3.84 ps at the four corners and 6.82 ps at ss MOS with bcs passives at
125 C (driver testbench and crossing runs, commit 4147f68).

With the five blocks drawn and extracted the skew reads 1.17, 1.21, 2.14 and
2.78 ps at tt, ss_cold, ss_hot and ff_hot, and the reference cell's hand-off
with 19 cells switching against one -0.67, -3.48, 0.23 and 0.52 ps (driver
testbench, clean-clone CI run of eeb3a55). In the 19-cell step the four
binary cells turn off while the unary cells turn on, and the unary cells
cross within 0.6 ps of each other, while the larger binary cells cross
earlier. The first drawn driver read 8.80 ps at ss MOS with bcs passives at
125 C (crossing run), and the driver with gp and gn on Metal5 and the
wider gpb stages of note 5.11 reads 4.30 ps there and 3.76 ps at -40 C
(crossing runs of eeb3a55), within the 5 ps budget at every case run.

2.11 Crossing measure at a touch
--------------------------------
With a trial 10 um pull-up at ss MOS, -40 C, avdd 1.32 V and vddl 1.08 V,
the rising gate reached avdd about 300 ps before the release, and the two
gates met within 2 mV there. The first crossing after the clock was read,
and the skew showed 325.6 ps. The testbench now takes the last crossing in
the window, since both switches are fully on while both gates sit at avdd.

2.12 Narrow gate pull-ups seen at one corner
--------------------------------------------
With both switch-gate pull-ups at 0.6 um (the planted fault
gate_pullup_narrow) the reference cell's hand-off with 19 cells switching
against 1 moves from -0.06, -0.88, 1.71 and 0.36 ps to 2.99, 4.16, 7.39 and
2.47 ps at tt, ss_cold, ss_hot and ff_hot (driver testbench, commit
0554897, extracted array). The 5 ps budget of the project row
driver_handoff catches it at ss_hot alone, by 2.4 ps. The cell-to-cell skew
moves far more, to 64 to 126 ps, because the binary cells that turn off in
the 19-cell step cross late. A skew row would catch the fault at every
corner, but the clean skew at ss_hot already stands above its 5 ps budget
(note 2.10), so no such row was added.

2.13 Clock hold that slowed every crossing
------------------------------------------
The power-down hold makes the tree's second receiver stage a NOR with pd.
The first version widened the stage PMOS from 6 to 8 um behind the 20 um
header, to keep the series pair's strength. The clock-to-crossing delay of
one switching cell then grew by 16.0 ps (tt), 24.1 ps (ss_cold), 24.2 ps
(ss_hot) and 10.7 ps (ff_hot), because the 1.5 um receiver PMOS drives the
stage PMOS's gate on the falling clock edge that times every crossing
(driver testbench, commit 1de7fc3). The stage PMOS is back at 6 um, since
the header only slows the rising edge of that stage, which starts the
master's write, and the hold NMOS is 0.3 um. The delay now moves by 0.3 to
1.0 ps and the skew by 0.03 to 0.16 ps (driver testbench, four corners,
commit 7e80638).

2.14 vswl rail with its resistance
----------------------------------
The top level joined every driver to bias_gen's vswl node with 120 fF of
wire and no resistance, so the schematic could not show the bump at the far
drivers that a rail along the driver row gives. dac_top now carries the
rail as the kit's parasitic resistance, 4.2 ohm up the side of the array
and 0.157 ohm between drivers, and each driver carries 200 um2 of MOS
decoupling under the rail. The busiest clock's charge then returns
locally. Over the sine, vswl reads 20.8 mV peak-to-peak at bias_gen and
22.3 mV at the farthest driver at tt, and 15.0 and 17.8 mV at ff_hot (sfdr
testbench, CI run of 4147f68), and the driver testbench's busiest step
moves vswl by 9.2 to 9.6 mV (18.2 mV before).

The drawn driver row carries the rail as 82 um of Metal2 across each 7.14 um
column, 0.0089 ohm a column at the kit's 103 mohm/sq, and all of vswl's
decoupling, 400 um2 in each driver (4.74 pF, 90 pF along the row), while
bias_gen keeps only the follower and the sink. dac_top keeps the climb from
bias_gen as an estimated 4.2 ohm and 38 fF until the macro is drawn. Over
the sine, vswl reads 20.77, 20.74, 20.83 and 15.89 mV peak-to-peak at
bias_gen and 20.99, 20.90, 21.07 and 16.09 mV at the farthest driver (sfdr
testbench, tt, ss_cold, ss_hot and ff_hot, CI run of eeb3a55), and the
driver testbench's busiest step moves it by 8.73 to 9.43 mV at the farthest
driver.

3. Decoder
==========

3.1 Library name from vlnggen
-----------------------------
vlnggen names the library after its first ``.v`` argument. With only ``.sv``
sources it wrote a hidden ``.so``. The wrapper is a ``.v`` file, so the
library is ``decoder_cosim.so``.

3.2 Path case in the d_cosim model
----------------------------------
ngspice lowers the case of an unquoted string. The model line in each deck
quotes the library path, which keeps a clone path with capitals working.

3.3 Icarus constant selects
---------------------------
Icarus refused constant selects inside ``always_*`` processes. The upper
nibble is taken into a separate ``segment`` wire first.

3.4 Clock tree that ran through standby
---------------------------------------
The first flow of the clock-gated decoder drew 0.192 mW in standby at the
typical library with the data toggling, against the 0.2 mW of the project
row decoder_standby_power. The clock tree synthesis took the two clock
gates as sinks of the free clock and built two trees for it, with two delay
buffers to balance them against the gated trees: nine buffers that kept
switching in standby, about 87 uW. The trees are now built only on the two
gated clock nets, and the free clock reaches the six mode flip-flops and
both gates directly, eight sinks within the fanout limit of 8. Standby
then reads 0.1035 mW, and the setup slack rose (flow testbench, commit
32ac788).

3.5 Stopped clock read as a running one
---------------------------------------
The power report of the gate-level run with the clock stopped low still
showed the full power of the clock network, because OpenSTA takes the
activity of a clock from the constraints and not from the VCD. The clock
cannot be deleted before the VCD is read, since ``read_vcd`` needs one
(STA-0820), so ``flow/power.tcl`` deletes it afterwards when the run's
clock is stopped.

3.6 Dump that caught the clock's last fall
------------------------------------------
The stopped-clock run still showed a little switching power, because the
VCD started while the clock was high and caught its last fall. The
testbench now stops the clock one period before the dump starts, and
``flow/run.py`` fails when the stopped run shows any switching at all.

3.7 Keyword and directive slips
-------------------------------
A function named ``matches`` in ``flow/power_tb.v`` stopped Icarus under
``-g2012``, where it is a keyword, and was renamed. In ``rtl/kit_cells.vlt``
a comment that began with the word Verilator was read as a directive and
gave a syntax error, so it was reworded.

3.8 Kit warnings over the reset figures
---------------------------------------
With the kit's cell models in the reset test, Icarus printed many "sorry"
warnings on their specify blocks ahead of the ``reset_`` lines. The reset
target now writes the compile log to ``build/logic/iverilog.log`` and shows
it only when the compile fails.

4. Benches
==========

4.1 Operating point per code state
----------------------------------
The first linearity bench solved each of the 276 states as a fresh operating
point. In one mismatch sample (tt, sample 23) the point for code 184
converged 2.2 mA away from its neighbours and INL read 56 LSB. The bench now
runs one DC sweep over a state index, so every point starts from its
neighbour's solution.

4.2 Equality on a solved node
-----------------------------
The test-mode states compared a solved node voltage with a whole number, and
in one sample (tt, sample 17) the comparison missed and the prediction error
read 254 LSB. The state index is now taken from the sweep source through
``floor``, and test-mode states are matched within half a step.

4.3 Ternaries in source lines
-----------------------------
A ``{a ? b : c}`` written in a source line was read by ngspice as an
unbracketed ternary, and every switch gate sat at 0 V. Ternaries now stand
in ``.param`` lines, with only ``{name}`` in the source lines.

4.4 Simulation time of the whole DAC
------------------------------------
With the first driver the whole DAC held about 1250 PSP transistors, 1030 of
them in the 19 drivers. A matrix load took about 12.8 ms, and at reltol 1e-4
the 680 ns record did not finish within the bench's 30 minute limit. Three
changes bring it to 13.7 CPU minutes at tt (sfdr bench, schematic): the lean
driver of note 2.4, a warm-up of 40 ns instead of 160 ns, and reltol 1e-3 in
the whole-DAC transients. At tt reltol 1e-3 read 62.14 dBc where 1e-4 read
62.18 dBc in 26.3 minutes. The supply-rejection record was cut from 400 ns to
two periods of the tone, 200 ns.

4.5 Record end on the last slot edge
------------------------------------
A transient that stopped at exactly 680 ns ended a rounding error short of
the last slot edge, and the spectrum code refused the record. The transient
now runs to 681 ns.

4.6 Matrix solver
-----------------
The whole-DAC transients were timed with both of ngspice's direct solvers on
the first 60 ns of the sfdr deck at tt (schematic, one core). Sparse took
38.2 s and KLU 41.3 s, because the run is set by device evaluation in a
circuit of about 800 nodes and not by the matrix. Sparse, ngspice's default
here, is kept.

4.7 Extracted fingers in the whole-DAC transients
-------------------------------------------------
Magic's netlist of the drawn array holds every finger as a device, 1511 of
them against 84 instances in the schematic. With it in place of the
schematic the same 60 ns of the sfdr deck took 126.4 s instead of 38.2 s,
which would have put the four corners of sfdr and latch_supply alone past
the CI budget. Fingers that share their four nets, model, width and length
are one PSP device with nf fingers, so ``layout/merge_fingers.py`` writes
each parallel group as one instance with the total width, ng and the summed
junction areas and perimeters, drops the 236 dummies whose terminals all sit
on avss, and keeps every capacitor. The merged netlist has 84 devices, signoff
matches it against the schematic in LVS, and the 60 ns took 49.4 s. Power
over that window read 5.4189 mW merged against 5.4202 mW with every finger.

4.8 Headroom read by device name
--------------------------------
The zout testbench read the PSP ``vdss`` of T0, T1 and the ON switch of
cell 4 by instance path. The extracted netlist renumbers its devices, so
every corner stopped with "no such device". The testbench now holds one unit
of each device at cell 4's own node voltages through controlled sources and
reads ``vdss`` from these replicas. On the schematic it prints the same
margins as before (88.5, 213.2 and 127.5 mV at tt), and a test holds the
replicas to the array's unit sizes.

4.9 Linearity states from their neighbours
------------------------------------------
Note 4.1's single DC sweep started each state from its neighbour's
solution. Over 300 mismatch samples at tt five read nonsense (prediction
errors of 76.3 and 135.1 LSB in samples 34 and 40, INL of 123.7 and 114.2
LSB in samples 41 and 66, a prediction error of 0.46 LSB in sample 292), and
in one of them vb0 sat at -21 V. Each state is now an operating point of its
own, with the bias, tail and common-source nodes nodeset to state 0's
solution, so that no state depends on another. The bench refuses any state
in which a node, model-internal nodes included, leaves avss to avdd by more
than 0.1 V, or in which the two output currents add up to more than 0.1 %
away from state 0's sum, and names the state and the node. The five samples
then read INL of 0.198, 0.102, 0.128, 0.233 and 0.148 LSB with prediction
errors near 0.0007 LSB, and the other 295 agree with the old bench within
3e-5 LSB (``make linearity300``, schematic array, before the third attempt
of note 1.12).

4.10 Latch-supply spur read under the code table's own spur
-----------------------------------------------------------
The latch_supply testbench read the worst of bins 7, 22 and 36 of the plain
record. The ideal 8-bit table of the 29/128 sine has a spur of its own at
bin 7 (-64.30 dBFS), so the testbench read that spur scaled by each
corner's full scale (-64.13 to -64.78 dBFS) and could not see a latch spur
below it, or one in antiphase to it. A -58 dBFS tone in antiphase reads
-63.75 dBFS in the plain record. spur_dbfs now reads the tone's bins of the
record less the ideal table after the fitted gain and delay, as the
circuit's own spur is read, and the plain figure is printed as
record_spur_dbfs. At tt the latch supply's own spur reads -90.81 dBFS
against -64.33 dBFS for the plain record of the same run (latch_supply, tt,
commit ee24ee6, extracted array).

4.11 Path split that disturbed the bias lines
---------------------------------------------
The rejection curve splits the avdd tone into paths with a second copy of
the array whose vb0 and vb1 are held still and driven by injection sources.
The first copy took vb0 and vb1 through 1 Gohm to 1 F. The gates' leakage
through 1 Gohm moved the copy's bias, its transfer from vb0 read -0.42 V/V
instead of about -3.4 V/V, and the three paths added to 107 % more than the
whole. With 1 kohm the DC was right, but vb0 then saw 1 kohm to AC ground
and the 10 MHz rejection read 55.36 dB against psrr_ac's 53.01 dB. The copy
now takes vb0 and vb1 through unity followers (testbench sources) into
1 kohm and 1 F, and the paths add to the whole within 0.015 %.

4.12 Three sines a corner
-------------------------
The sfdr, latch_supply and model testbenches each ran the same 681 ns sine
of the whole DAC at every corner, and with the model's 5 ps switching fit
they took about 400 of the 498 CPU-minutes of release 0.4's CI run. The
latch_supply sine differed only by its 20 mV vddl tone, which moved SFDR by
0.02 to 0.09 dB against the sfdr sine at the four corners. The sfdr
testbench is now a command bench that runs ``benches/sfdr.spice``, which
carries the tone, and then fits the model at the same corner. It prints
the latch-supply spur and the model's agreement from that one sine, and
the latch_supply and model testbenches are gone.

4.13 Simulator settings of the sine
-----------------------------------
Any XSPICE device makes ngspice lower trtol to 1 for the whole circuit, so
the decoder's bridges held every whole-DAC transient to trtol 1. A ``set
xtrtol`` line in the deck's control section sets it instead. The settings
were chosen against one tight reference run of ``benches/sfdr.spice`` at tt
(reltol 1e-4, trtol 1, 10 ps print step, Sparse), each run alone in its own
process on the extracted array, six of them side by side. Every setting
keeps reltol 1e-3, and the print step bounds the time step.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Settings
     - SFDR (dBc)
     - Own spur (dBc)
     - Iterations
     - Steps
     - Rejected
     - CPU (s)
   * - Reference
     - 62.071
     - -64.457
     - 252512
     - 83353
     - 10373
     - 3334
   * - trtol 1, Sparse, 50 ps (release 0.4)
     - 62.208
     - -64.651
     - 97448
     - 25558
     - 5590
     - 1278
   * - xtrtol 3, KLU, 50 ps
     - 62.207
     - -64.700
     - 74110
     - 20450
     - 3158
     - 922
   * - xtrtol 3, KLU, 200 ps
     - 62.380
     - -65.138
     - 59601
     - 13510
     - 3243
     - 705
   * - xtrtol 7, KLU, 50 ps
     - 62.372
     - -65.708
     - 58713
     - 17819
     - 1268
     - 765
   * - xtrtol 7, KLU, 100 ps
     - 62.021
     - -64.601
     - 49123
     - 12854
     - 1405
     - 581
   * - xtrtol 7, KLU, 200 ps
     - 62.289
     - -64.989
     - 44208
     - 10554
     - 1541
     - 541

The errors do not fall steadily with tighter settings. xtrtol 7 with a
50 ps step read the own spur 1.25 dB low, while the same with 100 ps read
it 0.14 dB low, so the spread among the cheap settings is about 0.3 dB of
SFDR and 1 dB of own spur. The deck runs xtrtol 7 with KLU and a 100 ps
print step, 0.05 dB of SFDR and 0.14 dB of own spur from the reference in
17 % of its CPU time, and power reads 6.857 mW against 6.859 mW. At ss_cold
release 0.4's settings read 60.039 dBc and -61.996 dBc in 1195 s, and
xtrtol 7 with KLU read 59.970 and -61.863 dBc with the 100 ps step in 581 s
(60.052 and -61.938 dBc with 200 ps). Note 4.6 had found KLU slower on the
schematic array at trtol 1, where device evaluation set the time. Every run
of this note used the circuits and decoder of commit 478cdaa, whose analog
blocks this release leaves as they are, the extracted array, and the sine
deck of commit 005d9bb with each row's settings and release 0.4's reset
pulse, which leaves the same starting state.

4.14 Settings of the short whole-DAC testbenches
------------------------------------------------
The psrr, standby, powerdown_current and powerdown_sine testbenches carry
the decoder's bridges too, and each was run at tt against a tight
reference of its own (reltol 1e-4, trtol 1, 10 ps print step, Sparse).
Each now runs xtrtol 7 with KLU at reltol 1e-3, with the longest step that
its readings allow: 500 ps for psrr, whose 200 ns record reads a 10 MHz
tone, 1 ns for powerdown_current, whose figures are averages and levels
with the clock stopped, 200 ps for powerdown_sine, whose readings are
interpolated at set times, and a 50 ps print step with steps up to 200 ps
for standby, whose readings index the 50 ps grid. Against the references
psrr read 0.003 dB low (55.16 dB), powerdown_current 0.0005 uA low (3.649
uA), powerdown_sine's step ratio 0.0002 low at tt and 0.0016 low at ss_hot
(0.767 and 0.685), and standby's step ratio 0.012 high (0.846). Each
setting was also compared with release 0.4's settings at one more corner.
powerdown_sine reads its output at set instants, and at ss_hot one reading
lands on an edge, so its ratio moved by up to 0.02 with the settings there
(0.703 with a 50 ps step against the reference's 0.685). Its step was
therefore chosen against a reference at ss_hot as well as at tt.

4.15 Step of the switching fit
------------------------------
The model's switching transient runs ``tran 5p`` over 133.5 ns, which holds
every step to 5 ps and takes 13 to 18 CPU-minutes a corner, more than the
sine itself with the settings of note 4.13. Longer steps were run against
it on the same fit (model_budget testbench, extracted array), and the bound
was 0.5 ps on each hand-off fit and 10 % on each charge fit. The charges
held within 4 % even at 50 ps, but the hand-off did not.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Step, corner
     - 1 cell (ps)
     - 19 cells (ps)
     - 19 less 1 (ps)
     - Unary on (fC)
     - Feedthrough (fC)
     - CPU (s)
   * - 5 ps, tt
     - 664.13
     - 662.88
     - -1.26
     - 17.58
     - 0.174
     - 836
   * - 8 ps, tt
     - 664.08
     - 662.96
     - -1.13
     - 17.52
     - 0.163
     - 665
   * - 10 ps, tt
     - 664.28
     - 663.02
     - -1.26
     - 17.44
     - 0.190
     - 442
   * - 20 ps, tt
     - 662.66
     - 662.46
     - -0.20
     - 17.22
     - 0.318
     - 339
   * - 50 ps, tt
     - 662.90
     - 662.70
     - -0.20
     - 17.43
     - 0.176
     - 300
   * - 5 ps, ss_hot
     - 963.74
     - 964.42
     - 0.68
     - 16.30
     - 0.630
     - 828
   * - 8 ps, ss_hot
     - 963.45
     - 964.28
     - 0.83
     - 16.24
     - 0.627
     - 690
   * - 10 ps, ss_hot
     - 963.19
     - 964.07
     - 0.88
     - 16.19
     - 0.607
     - 476
   * - 20 ps, ss_hot
     - 963.68
     - 965.32
     - 1.64
     - 15.51
     - 0.579
     - 295
   * - 5 ps, ss_cold
     - 1040.82
     - 1041.08
     - 0.26
     - 28.50
     - 0.716
     - 1062
   * - 8 ps, ss_cold
     - 1040.16
     - 1040.43
     - 0.27
     - 28.42
     - 0.695
     - 778

20 ps and longer move the difference between 19 cells and 1 by about 1 ps,
and 10 ps moves the one-cell hand-off at ss_hot by 0.55 ps. 8 ps holds every
figure at tt and ss_hot, but moves both hand-offs at ss_cold by 0.66 ps, a
common shift that leaves their difference within 0.01 ps and past the
bound all the same. 7 ps held the hand-offs within 0.42 ps at the four
corners but moved the binary cells' charge at ff_hot by 20 %, and 6 ps held
the hand-offs within 0.21 ps and the unary charges within 3 %, with the
binary charge at ff_hot 10.0 % off, on the bound, for about 15 % fewer
iterations. The fit keeps 5 ps in this release, the step of the CI run of
the README, since 6 ps would save about 10 CPU-minutes in all and sits on
the bound at one corner. The CPU times are single runs side
by side with other runs, which read within about 1.5 times, and the 5 ps
run at tt gives its wall time from the run folder's file times.

4.16 Whole-DAC testbenches without a reset pulse
------------------------------------------------
A reset now parks the switches (note 8.8), so a testbench that resets at
2 ns starts from an operating point with the tails in triode. When the park
is released about 15 ns later the tails kick vb0 by about 20 mV, and full
scale takes about 1.5 us to come within 0.5 LSB (standby_wake), far longer
than the 681 ns sine. The whole-DAC testbenches therefore hold rst_n high
from time 0, and the decoder's library is built with every register at 0
(Verilator's ``--x-initial 0``), which is the state that the standby exit
leaves with code 0. The analog operating point is the one they had before,
so their figures do not move. The reset itself is covered by the Icarus
reset test and by ``make startup``, which ramps the supplies, releases the
reset with the clock stopped and wakes the macro from standby.

4.17 Reset held low from time zero
----------------------------------
The first start-up run with the new reset read -4.85 mA before the clock
at ss_cold, every cell on outn, where a parked macro carries no cell
current. The decoder model runs two-state with every register at 0, and
its asynchronous reset acts at a falling edge of rst_n or at a clock edge.
With rst_n low from time zero and the clock stopped, neither came, so the
model stayed in its all-zero state with park low. The start-up testbench's
rst_n now follows the logic supply up and falls at 0.8 us, as a supply
supervisor's reset would, and the outputs then carry at most 24 pA before
the clock (design review record section 4). The Icarus reset test, which
is four-state, sees the reset from its first instant.

5. Layout
=========

5.1 First matrix against the DRC deck
-------------------------------------
The first GDS of ``layout/cs_array.py`` broke seven rules of the kit's
KLayout deck (pSD.c1, Cnt.b, Cnt.g2, M1.e, V1.b, Pin.f on Metal2 and
Metal3). pSD stopped flush with the ties' active area, the switch-band tie
left its contacts 5 nm too close to the pSD edge, tie lines ran 0.19 um from
the next row's gate line where 0.22 um is needed, the ties of the T2 and T3
rows met at the mirror axis with their contacts 0.17 um apart, and the pin
boxes were wider than their tracks. pSD now overlaps every tie by 0.03 um,
the band tie is 0.36 um high, the unit tile pitch is the finger width plus
1.45 um, the merged tie takes one Via1 at each end of the band, and the pin
boxes are 0.2 um squares. The second GDS was clean and matched in LVS at the
first try.

5.2 Drawn array against the schematic's wide finger
---------------------------------------------------
The first extracted array gave 3.943 mA of full scale at tt against 4.958 mA
on the schematic (zout testbench operating point). The schematic's unit T0
was one 14 um finger, while the drawn unit is two 7 um fingers, and the
kit's model gives one wide finger 13 to 22 % more current. Every device
wider than 10 um now carries ng in the schematic (note 1.17), and the drawn
and schematic arrays agree.

5.3 Extracted Zout above the schematic's
----------------------------------------
The least unary Zout at 100 MHz reads two to three and a half times the
schematic's figure on the extracted array. The drawn fingers share their
inner diffusion strips, so vy carries about half the junction capacitance
that the schematic's unshared units get, and the extracted devices run
with ``pre_layout=0``, which drops the model's own fringe estimate (492.4
kohm at tt with ``pre_layout=1`` against 695.3 kohm without, first layout).

5.4 Wire load on the driver's held slave node
---------------------------------------------
The first extracted driver crossed 597 ps after its clock at tt against
405 ps on the schematic (sw_driver_delay testbench). The release time scales
with the capacitance of the held slave node s, whose track ran beside gpr,
which switches the other way. gpr now runs one track further away, the
tracks are 0.20 um wide, park_b runs on the cell's axis above the footers
and the avss spine steps off s. s fell from 6.7 to 4.4 fF and the delay to
496 ps.

5.5 Metal2 slit rule seen only in the driver row
------------------------------------------------
One driver was clean in DRC, but 19 abutted copies broke Slt.c.M2, because
the vswl plane joined across the cells into Metal2 wider than 30 um. The
plane is now three full-width bands under 30 um high, joined at the axis.

5.6 Delay row blind to narrow gate pull-ups
-------------------------------------------
The driver's own row was first a bound on the clock-to-crossing delay.
With both gate pull-ups drawn at 0.6 um the crossing came 47 to 129 ps
later but 204 to 279 mV below avdd, and the clean delay at ss_cold
(805 ps) stands above the faulty one at ff_hot (366 ps), so no bound on the
delay separates them (sw_driver_delay testbench, extracted driver, four
corners). The row now bounds the crossing's drop below avdd at 50 mV,
against 0.08 to 1.3 mV clean, and the delay stays a printed figure. A clean
drop of 1.42 mV at ff_hot then stood inside signoff's band of figures that
seem to lack their unit's prefix, so the row failed on a clean driver; the
bench now lists drop_mv as printed.

5.7 First DRC runs of the drawn blocks
--------------------------------------
The first GDS of each block broke a few rules of the kit's deck. In the
driver, 0.24 um wires met 0.29 um via pads with notches (M2.b), a poly bar
ended inside a contact's enclosure (Cnt.g), taps stood 0.20 um from the
n-well edge (NW.e) and a 0.3 um keeper's drain with its pad was under the
Metal1 area. In the tree the 0.3 um hold NMOS's drain strip with its pad
was under the Metal1 area (M1.d). In the bias the pmos PCell's own pSD,
0.18 um beyond its active, left 0.18 um gaps between PCells 0.54 um apart
(pSD.b), and the vb0 and vb1 ports ended in bare via pads under the Metal2
and Metal3 area. In mode_ctl the gate-contact pads were under the Metal1
area (M1.d), the rhigh's own pSD and EXTBlock stood 0.29 and 0.27 um from
the tie's pSD (pSD.b, EXTB.c) and the avdd tap ended 0.20 um inside the
well (NW.e). In the driver's second pass gp's Metal3 landings under its
Metal5 track were bare via pads (M3.d, maximal deck), now 0.29 x 0.50 um. Wires are now as wide as their pads, the small drains
carry larger pads, one pSD box covers each PMOS row and every port ends in
a 0.4 um pad. Every block then passed LVS at its first run.

5.8 Substrate shared by two grounds
-----------------------------------
The driver's vddl-side NMOS had their bodies on vssl and the rest on avss.
Both tie the same substrate, so LVS sees one net. The bodies of the six
vddl-side NMOS now sit on avss, and vssl is the net of their sources only.
Both are 0 V in every testbench.

5.9 Extracted gates without the model's fringe
----------------------------------------------
On the first extracted tree the leaves of the fourth branch switched
0.18 ps late at tt. The dummy leaf's load had been moved beside its leaf,
which shortened its wire from 2.33 to 1.51 fF, but the lag stayed. The
extracted devices run with ``pre_layout=0``, which drops the model's gate
fringe and overlap estimate, so the extracted dummy PMOS takes 3.95 fC
from 1.2 V to 0 against 6.89 fC for the testbench's schematic load. With
``pre_layout=1`` on the two dummy devices the skew fell to 0.139 ps. It was
left as drawn, because the extracted drivers' clock gates run with
``pre_layout=0`` too (clk_tree_skew testbench, 0.15 to 0.34 ps at the four
corners).

5.10 Mode level shifts slowed by their wires
--------------------------------------------
With the first extracted mode_ctl, park rose 2.27 to 2.31 ns after its
request at the slow corners against 1.50 to 1.52 ns on the schematic
(mode_ctl_delay testbench). The 0.5 um level-shift and NOR devices carry 5
to 15 fF of wire against 2 to 4 fF of gate load, and neighbouring tracks
switch the other way. Each stage's NMOS and PMOS now share one row, which
brought the delay to 1.88 to 1.92 ns; a wider track pitch saved only 25 ps.
The routed decoder gives park_v 0.536 ns after the clock at the slow
library, so at a 40 % clock duty park may no longer lead the latches'
write, while park_b, which disables the gate control, still leads it by
about 0.6 ns (open, datasheet section 11).

5.11 Third harmonic from the drawn driver's gate-control nets (open)
--------------------------------------------------------------------
With the array, tree and bias extracted and the driver as its schematic,
the whole-DAC sine at tt read 61.50 dBc with the circuit's own third
harmonic at -65.17 dBc. With the first drawn driver it read 60.32 and
-62.50 dBc. Scratch copies of the extracted driver with groups of
capacitors removed gave the cause (sfdr_deck sine at tt each): without the
19.9 fF on gp, gn, gpb and gnb the sine read 61.32 and -64.53 dBc, without
the 28.3 fF on swp and swn 59.81 and -61.59 dBc, so the switch-gate load is
not the cause and in fact helps. gp and gn now run on Metal5 over their
tracks, which cut gp from 7.47 to 5.41 fF and its coupling to gpb from 2.28
to 0.79 fF, and the gpb and gnb stages are 1.5 times wider, because their
4 fF of wire down the column equals their gate load. The sine then reads
60.57 and -62.70 dBc, and 60.52 and -62.63 dBc with mode_ctl extracted too
(sfdr testbench, clean-clone CI run of eeb3a55). Removing the rest of the gpb and gnb wiring (6.6 fF,
mostly to static nets) would still gain about 1.5 dB of own spur, while a
stiffer gpb stage did not, so the cause is not plain RC delay and is not
found yet. SFDR holds at every corner.

5.12 Layout scripts that deleted each other's PCell code
--------------------------------------------------------
In the clean-clone CI run of 6244bb5 the driver's two planted faults were
built at once, and one build stopped in the kit's PCell library with
FileNotFoundError on /tmp/NoFillerStack_code_pre.py. The library writes each
preprocessed module to one fixed name in the temporary folder and deletes it
after loading, so two scripts loading it together delete each other's
file. Eight plain loads at once failed once here. ``layout/drawing.py`` now
loads the library with a temporary folder of its own for each script, and
six drivers drawn at once came out alike and equal to one drawn alone.

6. Model
========

The figures of this section come from the model testbench and its
model_fits and model_budget variants on the extracted array, unless a note
names another run.

6.1 Hand-off fitted across two-way steps
----------------------------------------
The first delay fit took the midpoint crossing of every step of the
switching transient, the major carry 0x7F to 0x80 among them, where one
unary cell rises while four binary cells fall. Its crossing came 413 to
419 ps after the clock edge against 633 to 646 ps for the one-way steps,
so the fitted line gave 2.9 ps for every further cell switching. The model
then read 55.55 dBc with its own spur at -56.5 dBc against 61.82 dBc on the
transistors (model testbench, tt, extracted array). The delay is now fitted
to one-way steps only, and every step's glitch charge is taken against the
model's step at the fitted delay. The model read 62.56 dBc afterwards.

6.2 Switching steps that returned to code 0
-------------------------------------------
The first switching sequence stepped from code 0 to N and back. Down steps
then crossed 646.5 ps after the edge against 633.4 ps up for one unary cell,
a split that the sine's steps do not show (633.2 and 633.4 ps, read from the
sfdr testbench's tt trace). The split follows the sign of the step times the
height of its middle above mid-scale, so it is an effect of level and not of
direction. The transistor sine's one-way steps read 636.9 ps plus 0.0726 ps
per code of signed level (0.49 ps rms residue over 49 steps). The sequence
now steps about mid-scale with three-cell steps both ways near the top and
the bottom, and the delay fit carries a signed-level term.

6.3 Activity memory mistaken for the level term
-----------------------------------------------
A burst of four 19-cell steps followed by one-cell probes near the bottom
read 634.7 to 636.9 ps against 640.9 ps after quiet clocks, and a memory
term fitted -0.071 ps per cell of decayed activity. The probes sat at low
codes, where the level term alone predicts the shift (-7.6 ps), and the
model with the memory term moved its own spur the wrong way (-88.8 dBc
against -64.2 dBc on the transistors, tt). The memory term was dropped and
the probes replaced by level steps.

6.4 Level term of isolated steps (open)
---------------------------------------
The block transient's one-way steps give 0.046 to 0.058 ps per code of
signed level over the four corners, the transistor sine's own crossings
0.073 ps per code at tt. With the fitted term the model read its own spur
at -69.3 dBc at bin 41 against -64.2 dBc on the transistors in an earlier
fit, and with the term set to 0.073 ps per code by hand at -65.8 dBc. The
final fit, which also carries a level term in the glitch charge, reads
-62.97 dBc against -64.19 dBc (model testbench, tt). The cause of the
difference between isolated steps and the sine was not found.

6.5 Glitch charge read as delay
-------------------------------
Against the ideal step at the crossing, each side draws about +19 fC when a
unary cell joins it and -19 fC when one leaves it (tt). Both switches
conduct for about 200 ps after the rising gate is pulled up, the output sits
at half a step, and the crossing comes at the end of that plateau. That
charge changes sign with the step and acts as delay. The part that keeps its
sign, the feedthrough, is 0.12 fC per unary edge at tt. The model fits
both, and the feedthrough is the figure held to the 10 fC budget.

6.6 .noise without an AC input
------------------------------
ngspice stops .noise when the named input source has no AC value ("Noise
input source iref has no AC value"), which left no spectrum. The admittance
deck's test current on outp, at AC 1, now names the input. Only the output
density is used.

6.7 Planted fault that stopped the DAC
--------------------------------------
The first try at the fault that moves a model figure drew the timed-release
resistors of sw_driver at 0.55 um instead of 5.5 um. The held node then won
against the write and no switch changed state, while the switching fit still
returned crossings picked from flat traces (10 to 106 ps) and a hand-off
spread of 29 ps. The fit now refuses a one-way step whose output moves less
than half or more than one and a half times its nominal step. The vswl
decoupling drawn as one unit (about 1.4 pF in place of 53 pF) read 1.36 fC
and -1.50 ps at tt, inside both budgets, so it could not serve either. The
planted fault draws the switch-gate pull-ups at 0.6 um instead of 6 um:
hand-off 649.95 ps with one cell and 630.30 ps with 19, against 641.61 and
640.60 ps clean (model_budget testbench, tt).

6.8 Early step crossings in the ss_cold switching fit (open)
------------------------------------------------------------
With the five blocks extracted, the model's switching fit at ss_cold reads
a hand-off of 65.06 ps with 19 cells against one and 1.70 fC of feedthrough
per unary edge (0.26 ps and 0.72 fC with schematic drivers, CI run of
9b83517), while the driver testbench reads -3.48 ps at the same corner.
Two of its 3-cell steps, 0xF8 to 0xC8 and 0x08 to 0x38, put their crossing
at 856 and 858 ps after the edge against about 1100 ps for every other
one-way step (sfdr testbench, clean-clone CI run of eeb3a55). The fit takes
a step's crossing as the first pass of the differential output through the
step's midpoint after the edge, which a small step's edge glitch can pass
early. The cause is not confirmed. The fitted model still agrees with the
transistor sine to 0.97 dB of SFDR and 1.19 dB of own spur at ss_cold.

7. Test mode and plots
======================

The figures of this section come from runs on the extracted array.

7.1 Variable name that swallowed the extension
----------------------------------------------
The first Zout sweep deck wrote ``wrdata admittance_$cell.txt``, and ngspice
read ``$cell.txt`` as one variable name, so every cell's run stopped. The
files are now written without an extension. The sweep then read 486.6 kohm
at 100 MHz at tt, as the zout testbench does.

7.2 Reference admittance rounded to six digits
----------------------------------------------
The zout testbench carries the all-to-outp admittance between runs as a
string, which ngspice prints with six significant digits. A unary cell's
1/Zout is a difference of about 1.3 uS on 200 uS, so the rounding moves Zout
by up to 0.04 %: 761.47 kohm at ss_cold against 761.65 kohm from the sweep,
which reads the same circuit with eleven digits (extracted array, commit
0cb34f1). No row is near its limit, and the testbench was left as it is.

7.3 Worst code picked by exact equality
---------------------------------------
The tester tool's first search for the worst code took the first code whose
error equalled the largest exactly. Along a flat stretch of INL, where every
code of one unary segment carries the same error, rounding made one code a
few 1e-17 LSB larger, so the code reported could fall anywhere in the
stretch. Errors within 1e-9 LSB of the largest now count as a tie, and the
lowest code is reported.

8. Standby and power-down
=========================

The figures of this section come from runs with the drawn array extracted
and every other block a schematic with wire loads.

8.1 Park through series devices in the output stage
---------------------------------------------------
The first park put a 12 um PMOS (gate park) between avdd and each switch-gate
pull-up, and the NMOS pull-downs on a shared tail. The degenerated pull-up
held the rising gate less firmly against the kick from vy. The skew rose
from 5.60 to 12.19 ps at ss_hot and from 2.87 to 7.29 ps at ff_hot, and the
vy dip from 16.3 to 22.1 mV at tt (driver testbench, four corners). With
30 um heads the skew was still 7.67 ps at ss_hot. The pull-ups now stay on
avdd, and park forces their gates through NAND gate control.

8.2 Hold resistors on forced nodes
----------------------------------
With gp and gn forced high in standby, the slave's hold resistors that hung
on them would have pulled both slave nodes high. park falls while the clock
is high, with the slave closed, so both nodes would then have fallen
together and raced. This was found on the schematic before any run. Each
resistor is now fed by a hold inverter of its own on the other slave node.

8.3 Hold inverters that slowed the release
------------------------------------------
0.3/0.6 um hold inverters with the 0.5/5.5 um rhigh moved the hand-off 29 ps
later at ff_hot and 69 ps later at ss_hot (driver testbench). A 0.5/1 um
inverter with a 0.5/3.2 um rhigh brought it to +0.6 and +20 ps, but the
skew between binary and unary cells grew to 5.02 ps at ff_hot. A 1/1 um
inverter with a 0.5/3.6 um rhigh gave 8.58 ps of skew at ss_hot. The driver
keeps 0.5/1 um and 0.5/4 um, and the clock-to-crossing delay is 12 to 42 ps
longer over the corners than before the park.

8.4 Release that drew the tails' charge from one output
-------------------------------------------------------
Parked tails and switch sources sit at avss, and about 2 pC flows back into
them when the switches are released. Released straight to the code, the ON
switch alone carries it. Three designs were tried (standby testbench, whole
DAC, entry and exit mid-sine).

- A fast release (park_b from a 4/8 um stage) pulled outp to 0.40 V for
  about 0.3 ns at tt, and the exit move read 689 mV against the sine's own
  largest step of 322 mV, a ratio of 2.14.
- park_b rising over about 15 ns (a 0.5/0.5 um last stage) still let the
  gates snap once the NAND gate control crossed. The ratio read 1.43 (tt),
  1.21 (ss_cold), 1.15 (ss_hot) and 1.26 (ff_hot).
- In the present design both gates of each pair are first held at avdd for
  about 4 ns, a gap that mode_ctl holds between park and park_b, so the
  charge is drawn as common mode. The ratio reads 0.83 to 0.87 at the four
  corners.

8.5 Latch nodes read by name in a loop
--------------------------------------
A control-language loop that built node names from its index read no node,
because ``xdac.xdriver$&k.m`` parses as a vector named ``k.m``, and the first
run printed latch_split = 1 from its starting value. The standby testbench
now writes out the 38 pairs.

8.6 Power-down entry before the park
------------------------------------
Without the drivers' park, power-down entry forces q = 0 and steers every
cell to outn, so the output steps from the last code to the all-to-outn
level. Entered right after code 254 and read twice a clock, that step was
1.539 times the sine's own largest step (powerdown_sine testbench, tt). An
earlier version of the testbench entered after code 163 and read once a
clock, which let the step pass by chance (ratio 0.94 to 0.98), so it was
changed. With the park the output falls to the parked mid level instead,
and the ratio read 0.589 at tt and 0.767 at ss_hot in a scratch run before
the two modes were merged.

8.7 Simulation time of the parked driver
----------------------------------------
The park devices, NAND gate control, hold inverters and release precharge
add 17 transistors to each driver, from 27 to 44, and the vswl decoupling
one more. The whole DAC's transients are set by device evaluation (note
4.4), and the first 60 ns of the sfdr deck at tt took 143.8 s of CPU
against 93.1 s before the park (the two run side by side, one thread each,
without the decoupling). The mid-sine mode rows therefore run at
tt and ss_hot only, to keep CI within its CPU budget.

8.8 Reset that turned the macro on
----------------------------------
The decoder's asynchronous reset cleared park and pwdn. With power_down
high and the clock stopped low, a reset pulse (a system reset during sleep)
therefore brought the bias and vswl up and released the switches with
q = 0, so every cell steered to outn, about 6.6 mW at tt with a full-scale
DC output for as long as the clock stayed stopped. The reset state is now
standby: the mode register reads standby, park is high and pwdn low. After
a reset no cell current reaches the outputs whatever the clock does, and
the supplies draw the standby figure at most (less with the clock stopped).
With both mode pins low the usual standby exit follows once the clock runs,
and with power_down high pwdn rises at the third rising edge. Power-down
was not chosen as the reset state, because every reset would then turn the
bias off, and the macro would need the power-down wake-up of about 4 us
after each one instead of the standby wake-up of about 2 us. The Icarus reset
test checks this sequence value by value (logic_reset_state). The cost to
the whole-DAC testbenches is in note 4.16.

8.9 Standby budget without the decoder
--------------------------------------
The standby row read avdd, vddl and the kit cells on vdd, 0.701 mW at tt,
but the decoder runs as a Verilator model there and draws nothing, while
its 40 flip-flops kept clocking in either mode: 0.556 to 0.653 mW at 200 MHz
at the typical library, which put the macro at 1.26 to 1.35 mW against
1 mW. The data, test and output registers are now clocked through the
kit's clock gate, sg13g2_lgcp_1, which stops them once q = 0 has been
taken, and only the six mode and sequencing flip-flops stay on the free
clock. The budget is split into two project rows at tt: the analog blocks
at most 0.8 mW (standby testbench) and the routed decoder at most 0.2 mW
(flow testbench, 0.1035 mW with the data toggling, commit 32ac788). The
analog clock tree keeps running in standby, since the analog blocks meet
their share without holding it.
