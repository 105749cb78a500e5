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
     - Driver bench, see section 2.
   * - R4
     - A crossing at 60 % of the swing turns both switches off at ss_cold and
       drains vy by about 0.22 V on every edge.
     - serious
     - The crossing is stated as a vy dip of at most 50 mV. The driver pulls
       a gate up at once and releases the other after a delay.
     - Driver bench, see section 2.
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
     - zout bench margins at every corner. At ss_hot T0 has 26 mV and T1
       -69 mV against 50 mV (design note 1.6), while Zout is 89.9 kohm.
       Still open.
   * - R7
     - The fast corner's switch bound assumed a VDSAT that cannot occur at
       125 C.
     - moderate
     - VGS window 0.49 to 0.65 V at the unary current, margins of 50 mV.
     - zout bench prints ``vgs_sw_mv``: 618 mV (tt), 665 mV (ss_cold),
       639 mV (ss_hot), 569 mV (ff_hot). The ss_cold figure is within its
       0.74 V bound.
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
     - latch_supply bench. The driver measures 27 ps per 20 mV at ss_cold
       (design note 2.4). Still open.
   * - R10
     - CI time left out the planted faults.
     - moderate
     - Faults aim at short benches; the sfdr run is timed.
     - sfdr run timed at tt, see section 2. Planted faults are not built
       yet.
   * - S1
     - A bias error that scales every unit current passes every row, since
       SFDR is in dBc, INL in fitted LSB and the spur in dBFS.
     - serious
     - The linearity bench prints ``full_scale_ma``, the output swing per
       side between codes 0 and 255, and the project row ``full_scale``
       holds it within 4.75 to 5.25 mA at every corner.
     - Row ``full_scale``. It reads 4.572 mA at ss_cold (design note 1.7),
       so the row stands on the pending list.

2. Review runs
==============

The runs below were made once on the schematic, through
``signoff sim signoff/yarstep.toml BENCH --corner CORNER``.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Figure (driver bench)
     - tt
     - ss_cold
     - Budget
   * - vswl peak movement, 0x0F to 0xF0 (mV)
     - 16.0
     - 16.5
     - at most 20
   * - vswl peak movement, 0x70 to 0x80 (mV)
     - 1.03
     - 1.09
     -
   * - hand-off, clock fall to crossing, 19 cells (ps)
     - 598.0
     - 878.2
     -
   * - hand-off, 1 cell (ps)
     - 601.6
     - 883.1
     -
   * - hand-off difference (ps)
     - -3.56
     - -4.89
     - at most 5 in magnitude
   * - cell-to-cell skew (ps)
     - 2.60
     - 2.79
     - at most 5
   * - least vy dip during a transition (mV)
     - 16.2
     - 13.2
     - at most 50
   * - least T0 drain during a transition (V)
     - 0.274
     - 0.234
     -
