=============================
Yarstep design review record
=============================

The plan was reviewed before design work by reviewers who had no part in it,
working from the specification and the plan alone. Each finding below has a
failing case that was worked through by hand, the fix taken into the plan,
and the test or run that covers it. A second set of cases (S1 onwards) was
found by reading the plan and the specification later.

1. Findings
===========

The table lists each finding with its severity and its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - SFDR read from one point per 312.5 ps slot depends on the grid: with
       3 ps of extra delay per switching cell it reads 44.9 dBc at a 250 ps
       offset and 59.3 dBc at 100 to 200 ps. Read to the record's own
       Nyquist, the first hold image sets SFDR at 10.6 dBc.
     - serious
     - The trace is integrated between slot edges, and SFDR is searched over
       bins 1 to 64 only.
     - ``tests/test_spectrum.py``: ideal hold record, known glitch at grid
       offsets 0, 100, 200, 250 and 290 ps.
   * - R2
     - 128 clocks counted from the end of a mid-scale warm-up hold one
       warm-up level (35.2 dBc). The zero-phase code table reads only
       57.4 dBc.
     - serious
     - The code table repeats from clock 0 and its phase is chosen for the
       best ideal SFDR.
     - ``tests/test_spectrum.py`` (record shifted by 1.5 clocks),
       ``tests/test_codes.py``. The sfdr bench prints ``ideal_sfdr_dbc``
       beside ``sfdr_dbc``.
   * - R3
     - Falling gates return 0.42 to 0.6 pC into vswl in the busiest clock, a
       0.18 to 0.25 V rise on 2.3 pF, and the hand-off slows with activity.
     - serious
     - vswl is a supply: an NMOS follower from avdd over a 235 uA sink, with
       about 38 pF of MOS decoupling.
     - Driver bench, section 2: 18.8 mV (tt) and 19.4 mV (ss_cold) in the
       busiest step, hand-off difference -0.86 ps and -1.38 ps.
   * - R4
     - A crossing at 60 % of the swing turns both switches off at ss_cold and
       drains vy by about 0.22 V on every edge.
     - serious
     - The crossing is stated as a vy dip of at most 50 mV. The driver pulls
       a gate up at once and releases the other after a delay.
     - Driver bench, section 2: vy dips 19.4 mV (tt) and 16.5 mV (ss_cold).
       sf and fs are not run yet.
   * - R5
     - With the switch source on vddl, avdd 1.08 V and vddl 1.32 V put the ON
       switch in triode and Zout near 12 kohm.
     - serious
     - The drivers' output stage runs between avdd and vswl behind a level
       shift.
     - Crossing runs with the supplies split both ways, not run yet. They
       belong with the corner work.
   * - R6
     - At ss, 1.08 V, 125 C the stack of T0 and T1 needs 0.44 to 0.52 V
       while vy is 0.36 to 0.47 V.
     - serious
     - Corner ss_hot added, unit T0 10/1.4 um.
     - zout bench margins at every corner. At ss_hot T0 has 12 mV and T1
       5 mV against 50 mV (design note 1.8), while Zout is 144.8 kohm.
       Still open.
   * - R7
     - The fast corner's switch bound assumed a VDSAT that cannot occur at
       125 C.
     - moderate
     - VGS window 0.49 to 0.65 V at the unary current, margins of 50 mV.
     - zout bench prints ``vgs_sw_mv``: 589 mV (tt), 641 mV (ss_cold),
       605 mV (ss_hot), 535 mV (ff_hot), inside the window. The ON switch
       keeps 32 mV above the model's VDSAT at ff_hot, short of 50 mV (design
       note 1.8). Still open.
   * - R8
     - An iref resistor from avdd sets the supply rejection, not the IP.
     - moderate
     - Every bench feeds iref from a 39.2 uA Norton source with 10 Mohm
       returned to avss.
     - psrr bench. The run with the return moved to avdd is not made yet.
   * - R9
     - A 20 mV vddl tone moves the switching instant by 15 to 22 ps.
     - moderate
     - Budget of 3 ps per 20 mV at ss_cold, output stage on avdd.
     - latch_supply bench: -61.5 dBFS (tt), -53.2 dBFS (ss_cold),
       -55.7 dBFS (ss_hot), -64.0 dBFS (ff_hot) against the -60 dBFS stretch
       row. The first driver measured 27 ps per 20 mV at ss_cold (design note
       2.7). Still open.
   * - R10
     - CI time left out the planted faults.
     - moderate
     - Faults aim at short benches; the sfdr run is timed.
     - The sfdr run takes 13.7 CPU minutes at tt and 14.9 at ss_cold
       (section 2), over the 12 minute budget. The one planted fault so far
       aims at the logic bench and takes 13 s.
   * - S1
     - A bias error that scales every unit current passes every row, since
       SFDR is in dBc, INL in fitted LSB and the spur in dBFS.
     - serious
     - The linearity bench prints ``full_scale_ma``, the output swing per
       side between codes 0 and 255, and the project row ``full_scale``
       holds it within 4.75 to 5.25 mA at every corner.
     - Row ``full_scale``: 4.958 mA (tt), 4.857 mA (ss_cold), 4.942 mA
       (ss_hot), 5.167 mA (ff_hot) after the wide-swing reference (design
       note 1.9). The first cut read 4.572 mA at ss_cold.

2. Review runs
==============

The driver bench was run once at each of two corners on the schematic, with
``signoff sim signoff/yarstep.toml driver --corner CORNER``. It steps
0x0F to 0xF0 (all 19 cells switch) and 0x70 to 0x80 (one cell switches), and
unary cell 8 is the reference cell. The table gives its figures.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 30

   * - Figure
     - tt
     - ss_cold
     - Budget
   * - vswl peak movement, 19 cells (mV)
     - 18.8
     - 19.4
     - at most 20
   * - vswl peak movement, 1 cell (mV)
     - 1.10
     - 1.10
     -
   * - clock fall to crossing, 19 cells (ps)
     - 571.5
     - 902.0
     -
   * - clock fall to crossing, 1 cell (ps)
     - 572.4
     - 903.4
     -
   * - hand-off difference (ps)
     - -0.86
     - -1.38
     - at most 5 in magnitude
   * - cell-to-cell skew (ps)
     - 1.24
     - 1.26
     - at most 5
   * - vy dip during a transition (mV)
     - 19.4
     - 16.5
     - at most 50
   * - least T0 drain during a transition (V)
     - 0.231
     - 0.213
     -

The sfdr bench was timed with ``signoff sim`` on one core each: 13.7 minutes
at tt and 14.9 minutes at ss_cold, at reltol 1e-3. At reltol 1e-4 the tt run
took 26.3 minutes and read 62.18 dBc against 62.14 dBc.
