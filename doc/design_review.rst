=============================
Yarstep design review record
=============================

The plan was reviewed before design work by reviewers who had no part in it,
working from the specification and the plan alone. Each finding below has a
failing case that was worked through by hand, the fix taken into the plan,
and the test or run that covers it. A second set of cases (S1 onwards) was
found by reading the plan and the specification later, and while building.
Findings R11 to R17 came from a review of the first landing, R18 to R22 from
a review of the revised plan, F1 to F5 from a review of the supply
feedforward added to bias_gen (design note 1.12), which changed the
architecture, R23 to R30 from a review of release 0.3, R31 to R35 from a
review of the plan for the modes and the drawn blocks, and R36 to R38 from a
review of release 0.4.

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
     - Driver bench, section 2, and the crossing runs (section 3), sf and fs
       included: the vy dip is at most 18.8 mV in every case.
   * - R5
     - With the switch source on vddl, avdd 1.08 V and vddl 1.32 V put the ON
       switch in triode and Zout near 12 kohm.
     - serious
     - The drivers' output stage runs between avdd and vswl behind a level
       shift.
     - Crossing runs with the supplies split both ways at ss -40 C and
       ff 125 C (section 3): the driver and psrr_ac work in every case.
   * - R6
     - At ss, 1.08 V, 125 C the stack of T0 and T1 needs 0.44 to 0.52 V
       while vy is 0.36 to 0.47 V.
     - serious
     - Corner ss_hot added, unit T0 10/1.4 um.
     - zout bench margins at every corner (section 2). At ss_hot T0 keeps
       33 mV and T1 41 mV above the model's VDSAT with the 1.6/0.3 um shared
       size (design note 1.12). The 50 mV of the plan is not reached, and the
       rows judge instead (R12).
   * - R7
     - The fast corner's switch bound assumed a VDSAT that cannot occur at
       125 C.
     - moderate
     - VGS window 0.49 to 0.65 V at the unary current, margins of 50 mV.
     - zout bench prints ``vgs_sw_mv`` and the ON switch's margin at every
       corner (section 2). With the wider switch the ON switch keeps 19 mV at
       ff_hot, where the rows hold with margin (R12).
   * - R8
     - An iref resistor from avdd sets the supply rejection, not the IP.
     - moderate
     - Every bench feeds iref from a 39.2 uA Norton source with 10 Mohm
       returned to avss.
     - psrr bench. A scratch copy of psrr_ac at tt with the return moved to
       avdd read 56.70 dB (10 Mohm) and 49.17 dB (100 kohm, full scale
       5.88 mA) against 56.43 dB with the return to avss, at avdd 1.08 V.
       The vb0 decoupling now filters most of this path.
   * - R9
     - A 20 mV vddl tone moves the switching instant by 15 to 22 ps.
     - moderate
     - Budget of 3 ps per 20 mV at ss_cold, output stage on avdd.
     - latch_supply at every corner (README section 2) after the clock path
       moved to avdd (R14, R21), and the driver bench at ss_cold with vddl at
       1.06 and 1.10 V: 0.76 ps per 20 mV (design note 2.8).
   * - R10
     - CI time left out the planted faults.
     - moderate
     - Faults aim at short benches; the sfdr run is timed.
     - The CPU minutes of each bench from the clean-clone CI run are in the
       README. The planted faults aim at the logic bench, the linearity
       bench without samples (full_scale), DRC or LVS of the array and the
       model's own switching fits at tt (``make model-budget``). The model
       bench runs its fits and the transistor sine as two processes.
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
   * - R11
     - The ON gate at avdd makes vy follow the supply at 0.9 V/V, so the
       stack under the switch carries the tone: 39.4, 36.0, 32.9 and 42.2 dB
       at tt, ss_cold, ss_hot and ff_hot.
     - serious
     - Third attempt (design notes 1.12 and 1.19): the shared size of T1, T2
       and T3 went to 1.6/0.3 um, the bias decoupling grew, and a supply
       feedforward in bias_gen injects the inverted tone into vb0 through a
       MIM, with a degenerated sense device so that the correction grows
       with temperature as the error does.
     - Row psrr_avdd at every corner on the extracted array (README section
       2), the project row psrr_ac_supply_range (ss_cold and ss_hot at 1.08
       and 1.32 V), psrr_ac's split of the paths per corner (design note
       1.12) and the crossing runs (section 3).
   * - R12
     - The plan's headroom budget needs about 0.72 V of VDSAT against 0.67 V
       of room at ss_hot.
     - serious
     - The margins stay printed and the rows judge. Room at ss_hot came from
       the wider shared size (R20).
     - zout margins and Zout at every corner (README section 2, design note
       1.12): T0 33 mV and T1 41 mV at ss_hot, the ON switch 19 mV at
       ff_hot, least Zout 182 kohm extracted.
   * - R13
     - SFDR reads the code table's own spurs. The circuit's own third
       harmonic sits under them.
     - moderate
     - The sfdr bench prints ``own_spur_dbc``: the record less the ideal
       table after a fitted gain of either sign and a delay anywhere in the
       period. The model bench prints the same figure for the model's
       record and for the transistor deck that it reruns.
     - ``tests/test_spectrum.py``: a -70 dBc tone under the table's spurs
       read within 1 dB at three gains and delays, the larger of two tones
       in both orders, a garbled record refused. A tt run of the first
       landing's circuit (schematic) read -64.54 dBc at bin 41, as the
       review found. The
       third harmonic stays near -64 dBc (design note 1.20) and is not
       lowered to -66 dBc; the rails were ruled out. The model bench at the
       four corners (CI run of 742b804, extracted array) reads the circuit's
       own spur at bin 41 on both sides: -64.19, -62.88, -63.87 and
       -65.22 dBc on the transistors, -62.97, -61.69, -62.47 and
       -64.40 dBc in the model (tt, ss_cold, ss_hot, ff_hot), so the model
       reproduces the third harmonic within 1.4 dB (design note 6.4).
   * - R14
     - The clock tree on vddl sets the latch-supply spur.
     - moderate
     - Receiver and tree on avdd.
     - latch_supply at every corner (README section 2).
   * - R15
     - CI time grows past its budget with extraction and the model.
     - moderate
     - The extracted array's parallel fingers are merged into one device per
       group (design note 4.7), which keeps the whole-DAC decks within about
       30 % of the schematic's time.
     - CPU minutes of each bench from the clean-clone CI run, README.
   * - R16
     - Start-up and a missing reference are not shown.
     - moderate
     - A start-up testbench ramps every supply from zero over 1 us, then
       iref, releases reset and starts the clock at 4.2 us.
     - ``make startup``, section 4.
   * - R17
     - The linearity bench's DC sweep can land on a non-physical solution.
     - serious
     - Each state is its own operating point from state 0's bias (design
       note 4.9). The bench fails, naming the state and node, on any node
       0.1 V outside the supplies or a current sum 0.1 % off.
     - ``make linearity300`` on the extracted array: no sample of 300
       refused, worst INL 0.295, DNL 0.223 and prediction error 0.0007 LSB
       (README section 2). ``tests/test_linearity.py`` refuses a jumped
       state and a broken current sum.
   * - R18
     - The PSRR budget gave the stack the whole 40 dB.
     - serious
     - Budget split: Z_stack at least 1.8 Mohm per unit, bias paths at most
       -50 dB.
     - psrr_ac's split (design note 1.12). Z_stack reads 2.08, 1.54, 1.26
       and 2.38 Mohm at tt, ss_cold, ss_hot and ff_hot, short at the slow
       corners, and the row is met only with the feedforward's correction.
   * - R19
     - CI passes 200 CPU-minutes before extraction adds to it.
     - serious
     - Faults aim at short benches. Sparse and KLU were timed (design note
       4.6), the merged extraction keeps the decks short (note 4.7), and the
       decks save only the trace and supplies.
     - CPU minutes from the clean-clone CI run, README.
   * - R20
     - Room taken from T0 at fixed area costs PSRR.
     - moderate
     - T0 stays 14/2.0 um. Room came from the shared size of T1, T2 and T3.
     - A 20/2.0 um T0 read 1.4 to 1.7 dB less rejection (design note 1.16).
   * - R21
     - A clock received on vddl still carries the latch supply into every
       edge.
     - moderate
     - The receiver is an avdd inverter, whose threshold does not depend on
       vddl.
     - Driver bench at ss_cold, vddl 1.06 and 1.10 V: 0.76 ps per 20 mV
       (design note 2.8). latch_supply at every corner.
   * - R22
     - R17's check could read only the nodes that it holds.
     - moderate
     - Every node of every state is checked, model-internal nodes included,
       and the sum of the two output currents.
     - ``tests/test_linearity.py``: a jumped state and a broken current sum
       are refused.
   * - R23
     - latch_supply read the code table's own spur at bin 7 (-64.30 dBFS),
       and a vddl spur in antiphase to it could pass.
     - serious
     - spur_dbfs reads the tone's bins of the record less the fitted ideal
       table; record_spur_dbfs keeps the plain figure (design note 4.10).
     - ``tests/test_latch_supply.py``: the table with a -58 dBFS tone at bin
       7 reads -58 dBFS within 0.5 dB in antiphase (plain record -63.75) and
       in phase (plain -54.57), a sideband at bin 36 is read, garbled and
       missing traces fail. latch_supply at every corner in CI.
   * - R24
     - The model-agreement row could not fail, because the code table sets
       SFDR on both sides.
     - moderate
     - Project row own_spur_agreement: the model's own largest spur within
       3 dB of the transistors', every corner.
     - ``tests/test_model.py``: the ideal model passes model_agreement but
       fails own_spur_agreement against the transistors' figures at each
       corner. The model bench in CI.
   * - R25
     - ss MOS with bcs passives, 1.08 V, 125 C: T0 2.3 mV below its VDSAT,
       because vb1 was one cascode VGS plus 19.6 uA through 42 squares of
       rppd, whose bcs sheet lowered the tails.
     - moderate
     - vb1 is the VGS of one narrow diode (0.48/0.6 um), so the tails' room
       is a MOS quantity that does not see the resistor sheet (design notes
       1.23 and 1.24).
     - Project rows headroom_t0 and headroom_t1 (at least 20 mV) at the four
       corners in CI and at every case of ``benches/crossings.toml``, which
       ``make crossings`` now runs through zout at ss_hot_passives_bcs
       (section 3).
   * - R26
     - psrr_post read a tone from any trace, so a stimulus slip that left the
       array near mid-scale would read far above 40 dB.
     - moderate
     - The deck writes the drop sum 2 avdd - outp - outn, and the post fails
       with no rejection unless the mean differential is minus that sum
       within 5 %.
     - ``tests/test_psrr_post.py``: mid-scale, half-scale, 94 % and code-0
       traces fail, full-scale traces read known residues, missing, garbled,
       short and one-column traces fail.
   * - R27
     - The datasheet gave iref as 39.2 uA only, with nothing on the source,
       bias settling, pin timing, clock duty or missing inputs.
     - moderate
     - Datasheet section 3: a table of operating conditions and a start-up
       and missing-input paragraph, each figure from a run.
     - ``make conditions``, ``make psrr-source``, ``make decoder-pins`` and
       the start-up runs of section 4.
   * - R28
     - The supply rejection is narrowband: 31.1 to 33.7 dB at its least over
       1 to 100 MHz.
     - moderate
     - Not changed. The datasheet gives the curve, and design note 1.22 names
       the stack as the path above 20 MHz and vb1 and the stack below 2 MHz.
     - ``make psrr-curve``: ``doc/psrr_frequency.png`` and the paths'
       shares in ``build/psrr_curve.md``.
   * - R29
     - The model bench ran two ngspice processes in one worker, and the
       narrow pull-up fault ran ``make model-budget`` twice (21 minutes).
     - moderate
     - The model bench runs its fits and then the sine. The fault is caught
       by the project row driver_handoff on the driver bench (note 2.12).
     - The fault's entry in ``signoff/yarstep.toml`` (0.76 to 6.77 ps at
       ss_hot with the parked driver), and each bench's minutes in the
       README. The whole CI run took 497.7 CPU-minutes on this machine,
       over the 200 allowed, and stands in ``signoff/pending``.
   * - R30
     - The power row leaves out the decoder's logic.
     - minor
     - The README's row says what it holds. The datasheet gives the whole
       macro's power with the routed decoder at the sine's activity.
     - ``make decoder-power`` and the sfdr bench's power of each supply
       (datasheet section 10).
   * - R31
     - Switch gates parked at vswl do not stop the current, and the tails'
       kick on vb0 as they leave triode sets the standby wake-up.
     - serious
     - The drivers park both gates at avss (NAND gate control, a tail that
       cuts the NMOS pull-downs from vswl, park pull-downs) and precharge
       both gates of a pair at release (design notes 8.1 to 8.4). Row
       standby_wake: full scale within 0.5 LSB 2 us after standby falls.
     - standby_wake at every corner (array and bias, gates held by sources),
       and the standby testbench (whole DAC, entry and exit mid-sine) with
       rows standby_step, standby_latches and standby_vb0_kick.
   * - R32
     - The standby budget of 0.5 mW was below the bias's own draw.
     - serious
     - Standby at most 1 mW at tt with the clock running.
     - Row standby_power on the standby testbench, from a transient, with
       avdd, vddl and vdd printed at every corner.
   * - R33
     - The power-down wake-up counted vb0 alone.
     - moderate
     - Row powerdown_wake: full scale within 0.5 LSB 10 us after power-down
       is released, every corner. The wake time is recorded.
     - powerdown_wake at every corner (array and bias): 2.5 to 3.7 us to
       0.5 LSB, vb0 first, then vb1 through the PMOS mirror, then vb0's
       return.
   * - R34
     - The plan put the clock receiver inside the driver row.
     - moderate
     - The tree has a row of its own above the drivers, receiver and
       branches centred in it, each leaf directly above its latch, every
       leaf alike and in one orientation (``layout/clk_tree.py``).
     - Row leaf_skew of ``signoff/clk_tree.toml`` (at most 2 ps, extracted
       tree with one latch's clock load a leaf: 0.15 to 0.34 ps at the four
       corners), and the drawn driver row, whose 19 cells keep the
       switch-column pitch.
   * - R35
     - vswl's decoupling beside the array is too far from the drivers.
     - moderate
     - All of vswl's decoupling lies in the drivers, 400 um2 under the
       rail in each, and bias_gen keeps only the follower and the sink. The
       rail runs through the drawn driver row as 82 um of Metal2, and
       dac_top gives its climb from bias_gen an estimated 4.2 ohm until
       the macro is drawn (design note 2.14).
     - The sfdr testbench prints vswl's peak-to-peak at bias_gen and at the
       farthest driver, and the driver testbench its movement at the
       farthest driver, on the extracted blocks (design note 2.14).
   * - R36
     - The standby budget leaves out the decoder, whose 40 flip-flops kept
       clocking in either mode: 0.556 to 0.653 mW at 200 MHz, 1.26 to
       1.35 mW for the macro against 1 mW.
     - serious
     - The data, test and output registers are clock-gated in either mode by
       the kit's sg13g2_lgcp_1, only the six mode and sequencing flip-flops
       stay on the free clock, and the clock trees are built under the gates
       only. The 1 mW is split between the analog blocks (0.8 mW) and the
       routed decoder (0.2 mW) (design notes 3.4 and 8.9).
     - Project rows standby_power (standby testbench, tt) and
       decoder_standby_power (flow testbench, gate-level run of the routed
       netlist); the logic bench counts the gated clocks' pulses in either
       mode, and the reset test checks that neither pulses while a mode is
       held.
   * - R37
     - A reset during power-down with the clock stopped cleared park and
       pwdn and turned the macro on, about 6.6 mW with a full-scale DC
       output.
     - moderate
     - The reset state is standby: park high, pwdn low, q = 0. With
       power_down high pwdn rises at the third edge once the clock runs.
       The whole-DAC testbenches hold rst_n high and start from the decoder
       model's all-zero state (design notes 4.16 and 8.8).
     - The Icarus reset test of that sequence, failing on any unknown output
       and counting wrong values (rows logic_reset and logic_reset_state);
       ``make startup``.
   * - R38
     - CI ran the whole-DAC sine three times a corner: 497.7 CPU-minutes
       against 200.
     - serious
     - One sine a corner: the sfdr testbench carries the 20 mV latch-supply
       tone and fits the model at the same corner. Simulator settings chosen
       against one tight reference run (design notes 4.12 to 4.15).
     - The CPU time that ``.ci/run`` prints on a clean clone, and each
       bench's share in the README.
   * - F1
     - At ss MOS with bcs passives, 1.08 V and 125 C the first feedforward
       read 39.61 dB (psrr_ac) and 39.52 dB (whole DAC), and 22 of 30
       mismatch samples fell below 40 dB.
     - serious
     - The correction now grows with temperature and at bcs (design note
       1.19).
     - Crossing runs, case ss_hot_passives_bcs (section 3): psrr_ac and the
       whole-DAC psrr. The 56-crossing grid and the mismatch runs of note
       1.19 are scratch runs, since signoff does not move passives alone.
   * - F2
     - At ss_cold with avdd 1.32 V the first feedforward over-corrected:
       40.93 dB nominal and 39.37 dB in the worst of 30 samples, below the
       42.4 dB of no feedforward.
     - serious
     - As F1, and the pair grew against mismatch.
     - Project row psrr_ac_supply_range in CI, and ``signoff sim ...
       psrr_ac --corner ss_cold --at vdd=1.32 --samples 30``: 55.75 to
       57.78 dB (design note 1.19).
   * - F3
     - The correction acts near 10 MHz only and lowers the rejection above
       about 35 MHz below that of no feedforward.
     - moderate
     - Not mended. The cell error leads with frequency while the stage lags
       (design note 1.19). No row is at another frequency.
     - psrr_ac prints ``least_rejection_db`` over 1 to 100 MHz (33.4 dB at
       tt, design note 1.19).
   * - F4
     - The first feedforward was tuned on the schematic, but the row is
       judged on the extracted array.
     - minor
     - Tuned and quoted on the extracted array.
     - psrr_ac and psrr at the four corners, extracted.
   * - F5
     - The stage's comments claimed more than the circuit did.
     - minor
     - Comments rewritten with the second stage. The stage's loop through
       vb0 and the PMOS mirror has a gain of at most 0.011 (note 1.19).
     - None needed.
   * - S2
     - The kit's model gives one finger wider than 10 um 13 to 22 % more
       current than narrower fingers, so the drawn array gave 20 % less full
       scale than the schematic.
     - serious
     - Every device wider than 10 um carries ng (design notes 1.17 and 5.2).
     - Row full_scale on the extracted array, and cs_array's LVS.
   * - S3
     - The zout bench read device internals by instance path, which the
       extracted netlist renumbers.
     - moderate
     - Headroom read from unit replicas at cell 4's node voltages (design
       note 4.8).
     - ``tests/test_netlists.py`` holds the replicas to the array's unit
       sizes. zout runs in both configurations.

2. Review runs
==============

The driver bench was run at the four corners on the extracted array with
``signoff sim signoff/yarstep.toml driver --corner tt,ss_cold,ss_hot,ff_hot``
at commit 41944d7, with the drivers' park devices and their share of the
vswl decoupling. It steps 0x0F to 0xF0 (all 19 cells switch) and 0x70 to
0x80 (one cell switches), and unary cell 8 is the reference cell. The table
gives its figures, with those of the driver before the park (commit
0554897) in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Budget
   * - vswl peak movement, 19 cells (mV)
     - 9.16 (17.38)
     - 9.56 (18.16)
     - 9.59 (18.25)
     - 8.59 (16.33)
     - at most 20
   * - vswl peak movement, 1 cell (mV)
     - 0.21 (1.00)
     - 0.33 (1.06)
     - 0.27 (0.93)
     - 0.17 (0.86)
     -
   * - clock to crossing, 19 cells (ps)
     - 634.26 (612.48)
     - 1008.7 (966.23)
     - 929.38 (892.77)
     - 430.10 (417.65)
     -
   * - clock to crossing, 1 cell (ps)
     - 634.62 (612.54)
     - 1009.9 (967.11)
     - 928.62 (891.06)
     - 429.87 (417.29)
     -
   * - hand-off difference (ps)
     - -0.36 (-0.06)
     - -1.21 (-0.88)
     - 0.76 (1.71)
     - 0.23 (0.36)
     - at most 5 in magnitude (row driver_handoff)
   * - cell-to-cell skew (ps)
     - 1.91 (0.91)
     - 1.55 (4.71)
     - 3.48 (5.60)
     - 3.84 (2.87)
     - at most 5
   * - vy dip during a transition (mV)
     - 15.58 (16.34)
     - 14.85 (15.64)
     - 9.86 (11.52)
     - 13.93 (15.18)
     - at most 50

With the park the clock-to-crossing delay is 12 to 43 ps longer, because
the slave's hold resistors are now fed by hold inverters of their own
(design note 8.3), and the skew at ss_hot falls under its budget. Before
the park the skew at ss_hot was that of the four binary cells against the
unary ones (design note 2.10). The same bench at ss_cold with vddl at 1.06
and 1.10 V read 970.28 and 971.79 ps from the clock pin to the reference
cell's crossing with the tree on avdd, before the third supply-rejection
attempt and the park (design note 2.8).

The matrix solvers were timed on the first 60 ns of the sfdr deck at tt:
Sparse 38.2 s and KLU 41.3 s on the schematic, and 49.4 s with the merged
extracted array against 126.4 s with every finger (design notes 4.6, 4.7).

3. Crossing runs
================

``make crossings`` runs the short benches at the crossings that the
specification's ranges allow, from ``benches/crossings.toml`` (outside CI),
on the extracted array, and writes ``build/crossings.md``. The table below
is that file's content. The driver columns come from the run of commit
4147f68, with the drivers' park devices. Zout, the headroom of T0 and T1,
psrr_ac and the whole-DAC psrr at ss_hot_passives_bcs come from the runs of
commit 7e80638, whose bias_gen and array are those of 4147f68. The
whole-DAC psrr at the four split cases is from the same commit, before the
park, read by hand with the post script of that time. Zout does not depend
on vddl, so the split cases read as their unsplit twins.

The project's rows there hold psrr_ac and psrr at 40 dB, Zout at 40 kohm,
T0 and T1 at 20 mV above vdss (R25) and the driver to the budgets of
section 2. Every row holds in every case except the skew, which reads
6.82 ps at ss MOS with bcs passives at 125 C (12.72 ps before the park),
again between the binary and the unary cells (design note 2.10). SFDR is
not run at the crossings. At ff MOS, 125 C and avdd 1.08 V the ON switch
sits 2.7 mV inside triode at its vdss (zout margins) and Zout still reads
142.7 kohm.

Before the vb1 change of design note 1.23, T0 sat 2.3 mV below its vdss at
ss_hot_passives_bcs and 19.3 mV above it at ff_hot_low, Zout read
277.4 kohm and psrr_ac 44.84 dB at ss_hot_passives_bcs, and the whole-DAC
psrr there 44.57 dB.

.. list-table::
   :header-rows: 1
   :widths: 10 16 8 8 7 7 7 7 7 7 8 8

   * - Case
     - Conditions
     - Clock to crossing, 1 cell (ps)
     - Hand-off difference (ps)
     - Skew (ps)
     - vy dip (mV)
     - vswl, 19 cells (mV)
     - Zout (kohm)
     - T0 above vdss (mV)
     - T1 above vdss (mV)
     - psrr_ac (dB)
     - psrr (dB)
   * - ss_cold
     - ss, -40 C, avdd 1.08 V, vddl 1.08 V, passives wcs
     - 1009.9
     - -1.212
     - 1.553
     - 14.85
     - 9.556
     - 781.6
     - 30.65
     - 150.4
     - 52.1
     -  
   * - ff_hot_low
     - ff, 125 C, avdd 1.08 V, vddl 1.08 V, passives bcs
     - 571.5
     - 0.982
     - 4.855
     - 9.857
     - 8.247
     - 142.7
     - 39.98
     - 128.1
     - 55.13
     -  
   * - sf
     - sf, 27 C, avdd 1.20 V, vddl 1.20 V, passives typ
     - 614.8
     - -0.4
     - 1.552
     - 15.03
     - 9.385
     - 551.8
     - 47.83
     - 231.9
     - 54.55
     -  
   * - fs
     - fs, 27 C, avdd 1.20 V, vddl 1.20 V, passives typ
     - 653.8
     - -0.201
     - 2.335
     - 15.58
     - 8.913
     - 423.8
     - 40.49
     - 287.9
     - 54.69
     -  
   * - ss_cold_split_up
     - ss, -40 C, avdd 1.08 V, vddl 1.32 V, passives wcs
     - 1017.9
     - -1.283
     - 1.401
     - 14.83
     - 9.552
     -  
     -  
     -  
     - 52.1
     - 51.51
   * - ss_cold_split_down
     - ss, -40 C, avdd 1.32 V, vddl 1.08 V, passives wcs
     - 678.4
     - -0.975
     - 1.556
     - 17.96
     - 10.15
     -  
     -  
     -  
     - 58.62
     - 57.47
   * - ff_hot_split_up
     - ff, 125 C, avdd 1.08 V, vddl 1.32 V, passives bcs
     - 575.2
     - 0.993
     - 4.903
     - 9.861
     - 8.245
     -  
     -  
     -  
     - 55.13
     - 55.39
   * - ff_hot_split_down
     - ff, 125 C, avdd 1.32 V, vddl 1.08 V, passives bcs
     - 429.8
     - 0.759
     - 3.909
     - 13.97
     - 8.575
     -  
     -  
     -  
     - 48.4
     - 48.77
   * - ss_cold_passives_bcs
     - ss, -40 C, avdd 1.08 V, vddl 1.08 V, passives bcs
     - 935.1
     - -0.253
     - 4.881
     - 16.11
     - 9.378
     - 781.4
     - 30.65
     - 150.4
     - 61.63
     -  
   * - ff_hot_passives_wcs
     - ff, 125 C, avdd 1.32 V, vddl 1.32 V, passives wcs
     - 476.0
     - 0.206
     - 2.54
     - 13.27
     - 8.745
     - 182.6
     - 65.54
     - 326.9
     - 49.6
     -  
   * - ss_hot_passives_bcs
     - ss, 125 C, avdd 1.08 V, vddl 1.08 V, passives bcs
     - 900.1
     - 1.308
     - 6.817
     - 10.42
     - 9.408
     - 291.8
     - 38.3
     - 35.5
     - 51.57
     - 51.09

4. Start-up
===========

``make startup`` ramps every supply from zero over 1 us, starts iref at
1 us, asserts reset at 0.8 us and releases it at 1.1 us, starts the clock at
4.2 us, then applies codes 0, 255, 128 and 0 for 200 ns each from 4.2 us
(``benches/startup.spice``, whole DAC, extracted array, commit 9b83517 with
the reset of design note 8.8). The table gives the bias nodes as they settle
and the differential output current at the end of each code.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ss_cold
     - ff_hot
     - tt, no iref
   * - vb0 at 2 / 3 / 4 us (V)
     - 0.459 / 0.397 / 0.395
     - 0.290 / 0.261 / 0.254
     - 0.004 / 0.005 / 0.005
   * - vb0 at the end (V)
     - 0.3953
     - 0.2554
     - 0.0052
   * - vb1 at 2 / 3 / 4 us (V)
     - 0.526 / 0.747 / 0.746
     - 0.357 / 0.645 / 0.684
     - 0.010 / 0.010 / 0.010
   * - vb1 at the end (V)
     - 0.7517
     - 0.7048
     - 0.0211
   * - vswl at 2 / 3 / 4 us (V)
     - 0.205 / 0.265 / 0.273
     - 0.595 / 0.604 / 0.618
     - 0.952 / 0.947 / 0.942
   * - vswl at the end (V)
     - 0.2716
     - 0.6158
     - 0.9744
   * - output before the clock (mA)
     - 1.4e-09
     - -2.4e-08
     - 3.4e-07
   * - code 0, 255, 128, 0 (mA)
     - -5.4432 / 5.0855 / 0.0194 / -4.8836
     - -5.9690 / 5.6031 / 0.0212 / -5.2929
     - -1.9e-04 / 1.2e-04 / -1.4e-06 / -1.1e-04

The bias takes a few microseconds because 39.2 uA of iref charges about
130 pF on vb0 and the vb1 source charges about 61 pF. The reset leaves the
macro in standby, so with the clock stopped every switch pair stays parked
and the outputs carry no cell current, at most 24 pA, while the bias comes
up. The clock's first three edges take the macro out of standby, and the
switches are released about 15 ns after the clock starts. The tails then
kick vb0 as they leave triode, so the codes read 12 to 16 % above the
settled full scale 180 ns later (-4.85 and -5.16 mA in the runs of release
0.4, which started unparked) and 0.8 and 2.6 % above it 780 ns later. Full
scale comes within 0.5 LSB about 2 us after the release at every corner
(standby_wake). At ff_hot vb1 also still settles through the record. With
iref absent the outputs carry about 0.2 uA, and vswl rises toward avdd with
its sink off. The bias has no self-biased loop, so no second operating
state.

The decoder model runs two-state with every register at 0 from the start,
so it takes its reset only at a falling edge of rst_n or at a clock edge.
The testbench's rst_n therefore follows the logic supply up and falls at
0.8 us. With rst_n held low from time zero and the clock stopped, the model
would never reset and the outputs would show the all-to-outn state of its
start, as the first run of this release did (-4.85 mA before the clock at
ss_cold).
