===========================================
Yarstep 8-bit 200 MS/s current-steering DAC
===========================================

1. Description
==============

Yarstep is an 8-bit, 200 MS/s current-steering transmit DAC for the baseband
of a radio transceiver, delivered as a hard macro on IHP SG13G2 with sg13_lv
MOS at 1.2 V. It drives 5 mA of differential full scale into 50 ohm per side
to the analog supply, a swing of 250 mV per side, and holds 50 dBc of SFDR
at 45.3 MHz output at every corner.

Every cell is a cascoded current source (T0, T1) under a differential
switch pair (T2, T3), where the cascode and both switches share one size.
This keeps the charge fed through the switches small while the output
impedance holds across Nyquist. Fifteen unary cells of 16 units and four
binary cells of 1, 2, 4 and 8 units make up the 255 units of full scale. A
production test mode steers one cell at a time to outp, so that a tester can
measure every cell current and predict INL without a code sweep.

The blocks are shown in the diagram below. The decoder registers the code on
the rising clock edge, and each cell's latch passes it to the switch driver
on the falling edge half a period later. The drivers swing the switch gates
between avdd and vswl, a rail that the bias generator holds 0.7 to 0.8 V
below avdd, so the switch source follows the output's own supply. The
decoder also registers the format and mode pins, and mode_ctl shifts its
park and pwdn requests to avdd, where park holds the drivers and pd turns
the clock tree and the bias off (section 11).

::

   d[7:0] ---+  +--------------+ 15 therm  +---------+     +------------------+ swp/swn +--------------+ outp - 50 ohm -+
   test_en   +->| decoder (SV) +---------->| kit     +---->| sw_driver x19    +-------->| cs_array     |               avdd
   test_sel  |  | reg @ clk ^  | 4 binary  | sg13g2_ |     | latch @ clk v    |  avdd   | 15 unary x16 | outn - 50 ohm -+
   twos_comp.+  |              |           | buf_1   |     | (vddl), output   |  ..vswl | 4 binary 1-8 | (+ C_PAD each)
   standby --+  |              | park,pwdn +---------+     | stage avdd..vswl |         +------^-------+
   power_down+  |              +---------> mode_ctl (avdd) -> park: drivers; pd: tree, bias   | vb0 vb1
   rst_n ------>+--------------+                           +------------------+                |
   clk ------------------------------------------------->  clk_tree (avdd) --> latches         |
   iref --------------------------------------------------> bias_gen -- vswl (sink + decap) ---+

2. Pins
=======

The macro's pins are listed below in the order of its top-level subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 18 8 24 50

   * - Pin
     - Dir
     - Level
     - Function
   * - clk
     - in
     - vddl CMOS
     - sample clock, 200 MHz, received by an avdd stage
   * - rst_n
     - in
     - vdd logic
     - asynchronous reset of the decoder, active low. It leaves the macro
       in standby with every switch pair parked, whether the clock runs
       or not, and the mode pins then take effect once the clock runs
       (section 11)
   * - d0 to d7
     - in
     - vdd logic
     - code, offset binary or two's complement (d0 the LSB), taken at the
       rising edge of clk
   * - test_en
     - in
     - vdd logic
     - test mode, taken at the rising edge of clk
   * - ts0 to ts4
     - in
     - vdd logic
     - test_sel[4:0] (ts0 the LSB), the cell steered alone to outp in
       test mode
   * - twos_complement
     - in
     - vdd logic
     - data format, taken at the rising edge of clk. High reads d0 to d7
       as two's complement, so code -128 gives -5 mA and 127 gives +5 mA
   * - standby
     - in
     - vdd logic
     - standby, taken at the rising edge of clk. Every switch pair is
       parked off while the bias stays up (section 11)
   * - power_down
     - in
     - vdd logic
     - power-down, taken at the rising edge of clk. The bias, the switch
       rail and the clock tree are turned off (section 11)
   * - iref
     - in
     - one VGS above avss
     - reference current, 39.2 uA into the pin
   * - outp, outn
     - out
     - avdd - 0.25 V to avdd
     - current outputs, 50 ohm each to avdd
   * - avdd, avss
     - supply
     - 1.2 V
     - array, bias, clock tree, latch slaves, driver output stages
   * - vddl, vssl
     - supply
     - 1.2 V
     - data input and latch masters
   * - vdd, vss
     - supply
     - 1.2 V
     - decoder

The current into outp is c units and the current into outn is 255 - c units
at code c, so the differential current I(outp) - I(outn) runs from -5 mA at
code 0 to +5 mA at code 255. The unit current is half of iref, 19.6 uA.

3. Operating conditions
=======================

The macro works within the conditions of the table below. Each figure
comes from the run named beside it, on the extracted array with the other
blocks as schematics. Each output carries 50 ohm to avdd and the analog
pad's capacitance, 0.25 pF (``make padcap`` at tt read 0.254 pF at 45.3 MHz
and 0.251 pF at 100 MHz).

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Condition
     - Value
     - Run
   * - avdd, vddl, vdd
     - 1.08 to 1.32 V each, independently of the others
     - every corner and the crossing runs
   * - Temperature
     - -40 to 125 C
     - every corner
   * - Reference current into iref
     - 39.2 uA nominal, 35.3 to 43.1 uA (full scale 4.36 to 5.64 mA per
       side)
     - zout and psrr_ac at 90 and 110 % of iref, four corners
       (``make conditions``)
   * - Reference source
     - a current source into iref returned to avss. An output impedance
       returned to avdd must be at least 120 kohm with at most 0.1 pF, and
       200 kohm is recommended
     - psrr_source at ss_cold and ss_hot (``make psrr-source``)
   * - iref pin voltage at 39.2 uA
     - 0.253 V (ff_hot) to 0.395 V (ss_cold)
     - bias_settle, four corners (``make conditions``)
   * - Bias settling after iref starts
     - full scale within 0.5 LSB in at most 3.6 us (ss_hot), with up to 11 % of
       overshoot on the way
     - bias_settle, four corners (``make conditions``)
   * - Clock
     - 200 MHz, high for 40 to 60 % of the period
     - driver testbench at 40 and 60 % duty at ss_cold and ff_hot
       (``make conditions``), and the decoder's timing
       (``make decoder-pins``, commit 32ac788)
   * - Setup of d, twos_complement, test_en, test_sel, standby and
       power_down before the rising clk edge
     - 0.49 ns (slow), 0.31 ns (typical), 0.21 ns (fast)
     - ``make decoder-pins``, commit 32ac788
   * - Hold of the same pins after the rising clk edge
     - 0 ns (the worst requirement is -0.07 ns, fast)
     - ``make decoder-pins``, commit 32ac788
   * - rst_n release before the rising clk edge (recovery) and after it
       (removal)
     - 1.32 ns and 0.04 ns
     - ``make decoder-pins``, commit 32ac788, slow library

A source resistance returned to avdd with 0.1 pF across it lowers the
rejection of an avdd tone at 10 MHz as the table below gives
(psrr_source testbench, commit ee24ee6, extracted array). The 0.1 pF alone
is about 160 kohm at 10 MHz, so the figure rises little past 1 Mohm. A
resistance to avdd also adds its own current to iref and raises the full
scale (5.30 mA at 200 kohm, ss_cold). The testbenches' own source, 10 Mohm
returned to avss, gives 52.41 dB at ss_cold and 48.55 dB at ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 28 9 9 9 9 9 9 9 9

   * - Resistance to avdd
     - 100 k
     - 120 k
     - 150 k
     - 200 k
     - 300 k
     - 500 k
     - 1 M
     - 10 M
   * - Rejection, ss_cold (dB)
     - 39.94
     - 41.07
     - 42.21
     - 43.32
     - 44.36
     - 45.08
     - 45.53
     - 45.85
   * - Rejection, ss_hot (dB)
     - 39.01
     - 40.28
     - 41.55
     - 42.78
     - 43.93
     - 44.73
     - 45.24
     - 45.61

The iref range was run with the outputs held at the full-scale level that
each current gives (``make conditions`` at commit 4147f68, extracted array).
At 110 % T1 keeps only 9.6 mV above VDSAT at ss_hot and the ON switch sits
1.0 mV below its knee at ff_hot, while Zout (at least 143.3 kohm) and the
rejection (at least 44.47 dB) still hold, so 43.1 uA is the top of the
range. At 90 % T0 keeps 27.7 mV at ss_cold, Zout is at least 228.8 kohm and
the rejection at least 47.87 dB.

The setup and hold figures come from ``make decoder-pins`` on the routed
decoder of commit 32ac788. OpenSTA
reads the routed netlist with its parasitics and the 5 % derate, and each
figure is the input delay at the clk pin at which the pin's worst slack is
zero. standby and power_down also enable the input register's clock gate,
and their figures include that gate's check. With a duty cycle of 40 or
60 % the hand-off and skew read as at 50 % (-1.21 ps and 1.55 ps at
ss_cold, 0.45 and 0.72 ps of hand-off and 3.84 and 3.86 ps of skew at
ff_hot), and the latches' setup margin on q at the slow library is
0.50 ns at 40 % (1.00 ns at 50 %, same run).

3.1 Start-up and missing inputs
-------------------------------

The bias has no self-biased loop and no second operating state. After the
supplies are up and iref starts, the full scale settles within 0.5 LSB in
2.5 to 3.6 us and reads up to 11 % high 2 us after the start (bias_settle
testbench, four corners, ``make conditions`` at commit 4147f68, array and
bias with the switch gates held as the drivers hold them). The overshoot
comes from vb0, which rises above its final level while vb1, which comes up
later through the PMOS mirror, holds the reference cascode in triode. From
supplies ramped from zero over 1 us, with iref following at 1 us, every bias
node is within 4 mV of its final value by 4 us (``make startup`` at ss_cold
and ff_hot, design review record section 4).

With iref absent the outputs carry about 0.2 uA, vb0 and vb1 stay near avss,
and vswl rises toward avdd with its sink off (0.974 V at tt at the end of
the record). A reset leaves the macro in standby whatever the clock does,
so with the clock stopped after the reset no cell current reaches the
outputs (at most 24 pA in the start-up runs). Once the clock runs, its
first three edges take the macro out of standby and the standby wake-up of
section 11.2 follows, so full scale is within 0.5 LSB about 2 us after the
release (``make startup`` at ss_cold and ff_hot, commit 9b83517, whole DAC,
extracted array, design review record section 4). A clock stopped during
operation was not simulated. The latches are static, so the output is
expected to stay at the last code. The mode pins need the clock too, since
the decoder registers them (section 11).

The figures of this datasheet are given at the four corners of the table
below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 24 18 28

   * - Corner
     - MOS
     - avdd, vddl, vdd (V)
     - Temperature (C)
     - Resistors, capacitors
   * - tt
     - tt
     - 1.20
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.08
     - -40
     - wcs
   * - ss_hot
     - ss
     - 1.08
     - 125
     - wcs
   * - ff_hot
     - ff
     - 1.32
     - 125
     - bcs

The short testbenches were also run at the crossings of these ranges (sf and
fs, fast and hot at low supply, supplies split both ways, passives against
MOS), as the design review record gives in its section 3.

4. Performance
==============

Every figure in the tables of this section was made by the sign-off command
in the clean-clone CI run of commit eeb3a55. Every analog block in these
runs is drawn and extracted for capacitance, and the wires between blocks
that are not drawn yet carry estimated loads. SFDR, power and the latch-supply spur come from
one sine a corner, which carries a 20 mV tone at 10.9375 MHz on vddl. The
table gives the specification's rows at each corner.

.. list-table::
   :header-rows: 1
   :widths: 30 11 8 8 8 8 27

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Testbench, run
   * - SFDR, 45.3 MHz out, 200 MS/s (dBc)
     - at least 50
     - 60.52
     - 58.87
     - 58.93
     - 62.20
     - sfdr, CI run of eeb3a55, five blocks extracted
   * - SFDR, stretch (dBc)
     - at least 56
     - 60.52
     - 58.87
     - 58.93
     - 62.20
     - sfdr, CI run of eeb3a55, five blocks extracted
   * - Unary cell Zout at 100 MHz (kohm)
     - at least 40
     - 484.8
     - 779.3
     - 291.3
     - 182.6
     - zout, CI run of eeb3a55, array and bias extracted
   * - avdd tone rejection, 10 MHz, full scale (dB)
     - at least 40
     - 55.17
     - 50.50
     - 47.57
     - 48.09
     - psrr, CI run of eeb3a55, five blocks extracted
   * - Spur from a 20 mV vddl tone, stretch (dBFS)
     - at most -60
     - -94.11
     - -77.51
     - -86.04
     - -94.92
     - sfdr, CI run of eeb3a55, five blocks extracted
   * - Power, full-scale sine, load included (mW)
     - at most 14
     - 6.88
     -
     -
     -
     - sfdr, CI run of eeb3a55, five blocks extracted
   * - Output current per side, codes 0 to 255 (mA)
     - 4.75 to 5.25
     - 4.931
     - 4.877
     - 4.964
     - 5.143
     - linearity, CI run of eeb3a55, array and bias extracted

The output current per side is a row of the project, which holds the scale
of the unit current that SFDR in dBc and INL in LSB cannot see. Power is
specified at tt alone.

The static rows are judged at tt over 30 fixed-seed mismatch samples, with
the results given below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Row
     - Limit
     - Worst of 30
     - Testbench, run
   * - \|INL\|, untrimmed (LSB)
     - at most 0.75
     - 0.269 (sample 26)
     - linearity, CI run of eeb3a55, array and bias extracted
   * - \|DNL\|, untrimmed (LSB)
     - at most 0.5
     - 0.158 (sample 23)
     - linearity, CI run of eeb3a55, array and bias extracted
   * - INL from test-mode currents against the code sweep (LSB)
     - at most 0.1
     - 0.0007
     - linearity, CI run of eeb3a55, array and bias extracted

``make linearity300`` ran the same testbench over 300 samples at tt on
commit 665235f, before the vb1 change of design note 1.23. Its worst figures
were 0.295 LSB of INL (sample 112), 0.223 LSB of DNL (sample 96) and
0.0007 LSB of prediction error (sample 53).

The spectrum of the tt run is shown below. Its largest spur is the
circuit's own third harmonic at bin 41 (64.1 MHz), just above the spurs of
the 8-bit code table itself, whose ideal SFDR is 62.60 dBc. The circuit's
own largest spur, the record less the ideal code table after a fitted gain
and delay, is that third harmonic at -62.63, -60.82, -60.54 and -64.48 dBc
at tt, ss_cold, ss_hot and ff_hot. The drawn driver's gate-control wiring
raised it by about 2.5 dB at tt (design note 5.11).

.. image:: sfdr_spectrum_tt.png
   :alt: Spectrum of the 45.3 MHz full-scale sine at tt

The INL and DNL of the worst of the 30 samples (sample 10) are plotted
below, from ``make linearity-plot`` at commit 0cb34f1 (linearity testbench,
tt, extracted array), which read 0.214 LSB before the vb1 change of the
design notes' section 1.23.

.. image:: linearity_tt.png
   :alt: INL and DNL against code, worst of 30 mismatch samples at tt

The rejection of an avdd tone at the differential output, at full-scale
code, is shown below from 100 kHz to 100 MHz for the array and bias at the
four corners (psrr_curve testbench, ``make psrr-curve`` at commit eca391a,
extracted array). The bias generator's supply feedforward cancels the
stack's error near 10 MHz, where the rejection peaks at 49.2 to 58.3 dB
(5.6 to 7.9 MHz). It is at least 40 dB at every corner from 1.26 to
25.1 MHz, and falls to 35.5 dB at its least below 2 MHz (ss_hot, 0.25 MHz)
and to 31.1 to 33.5 dB at 100 MHz. The specification's row is the figure at
10 MHz. The table gives the rejection at selected frequencies.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Frequency (MHz)
     - tt (dB)
     - ss_cold (dB)
     - ss_hot (dB)
     - ff_hot (dB)
   * - 0.1
     - 41.28
     - 40.16
     - 36.07
     - 41.54
   * - 1
     - 41.40
     - 39.34
     - 39.50
     - 41.64
   * - 2
     - 46.04
     - 43.42
     - 44.23
     - 44.91
   * - 10
     - 54.67
     - 52.10
     - 48.66
     - 48.40
   * - 20
     - 46.57
     - 46.17
     - 42.57
     - 44.59
   * - 44.7
     - 39.38
     - 39.18
     - 36.25
     - 38.83
   * - 100
     - 33.47
     - 33.10
     - 31.08
     - 33.49

.. image:: psrr_frequency.png
   :alt: avdd rejection against frequency at four corners

Above 20 MHz the stack under the ON switch sets the rejection, and below
2 MHz the stack and the tone on vb1 together (design note 1.22). A supply
whose noise lies outside 2 to 20 MHz must be filtered to the level that
these figures allow.

5. Timing
=========

A code taken at a rising edge of clk passes the decoder's output register at
the next rising edge and the cells' latches at the falling edge after it.
The switches therefore cross 1.5 clock periods after the edge that takes the
code, plus the delay from the falling edge to the crossing. The table gives
that delay for one switching cell (driver testbench, clean-clone CI run of
eeb3a55, tree, drivers, array and bias extracted).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Falling clk edge to switch crossing (ps)
     - 659.3
     - 1069.4
     - 973.1
     - 437.3
   * - Cell-to-cell skew, 19 cells switching (ps)
     - 1.17
     - 1.21
     - 2.14
     - 2.78

The decoder is synthesised and routed by the PDK's stock OpenROAD flow
(``flow`` testbench, routed decoder of commit 32ac788). Two of the kit's
clock gates (sg13g2_lgcp_1) clock its registers: input_gate the 15 data and
test flip-flops, and output_gate the 19 flip-flops of q. The six mode and
sequencing flip-flops and both gates take the free clock directly, and the
clock tree is built under the two gates only. The registers are timed with
the 200 MHz clock at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
corners of the standard cells, each corner on its own with a 5 % derate,
with the results given below. Inputs change 0.3 ns after the rising edge,
and the outputs are taken by the latches at the falling edge.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Value
     - Worst corner, path
   * - Routing violations
     - 0
     -
   * - Worst setup slack (ns)
     - 1.002
     - slow, q[18] register to output q[18]
   * - Worst hold slack (ns)
     - 0.124
     - fast, power_down_mode to q[2]
   * - Clock gate enable, setup slack (ns)
     - 3.687
     - slow, output_gate
   * - Clock gate enable, hold slack (ns)
     - 0.201
     - fast, output_gate
   * - Cells, fill cells left out
     - 204
     -
   * - Cell area (um2)
     - 3559.85
     -

6. Test mode
============

With test_en high, the cell numbered by test_sel (0 to 18) steers alone to
outp and every other cell to outn, and a value from 19 to 31 steers every
cell to outn. The data inputs are then ignored. test_en and test_sel pass
the same registers and latches as the code, so the clock must run. The
tester reads the currents into both outputs in these 20 states and computes
each cell's current, the transfer of every code and its INL and DNL.
The procedure, the pins to set, the settling time and the tool are given in
the Yarstep production test procedure.

7. Output impedance
===================

The output impedance of a unary cell is the change of outp's admittance when
that cell alone moves to outn, with outp held at its full-scale level. The
plot below gives it from 1 MHz to 1 GHz for the unary cell whose impedance
at 100 MHz is least, at each corner, from ``make zout-plot`` at commit
0cb34f1 (zout_sweep testbench, array and bias, extracted array). The
testbench reuses the circuit of the zout testbench.

.. image:: zout_unary.png
   :alt: Output impedance of one unary cell against frequency at four corners

The same run reads the figures below. Cell 8 is the least at every corner.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Zout of unary cell 8 (kohm)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 1 MHz
     - 1484
     - 1452
     - 722.4
     - 970
   * - 100 MHz
     - 486.6
     - 761.7
     - 292.2
     - 182.1
   * - 1 GHz
     - 45.02
     - 67.24
     - 28.95
     - 17.82

The zout testbench of the CI run reads 761.5 kohm at ss_cold. Its
admittances pass through a printed string of six digits, which accounts for
the difference of 0.2 kohm.

8. Model
========

The Python model (``yarstep/model.py``) computes the differential output of
the DAC from the cell currents, the output admittance, the switch timing and
the glitch charge. Each is fitted at the corner from block simulations that
the sfdr testbench runs in the same command, after its transistor sine and
one ngspice process after the other: DC runs of the array and bias in the
20 test-mode states, .ac of the array's output admittance at five codes,
and transients of the clock tree, drivers, array and bias in which 1 to 19
cells switch. The model then reads the same 128-code table as the sine
with the same spectrum code.
The specification holds the two within 3 dB of SFDR, and a row of the
project holds the model's own largest spur (the record less the ideal code
table) within 3 dB of the transistors', since the code table's spurs set
SFDR on both sides. The table gives the
model's figures of the sfdr testbench at each corner (CI run of 9b83517,
extracted array).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - SFDR, transistors (dBc)
     - 62.02
     - 59.97
     - 60.22
     - 62.39
   * - SFDR, model (dBc)
     - 61.10
     - 59.52
     - 60.11
     - 62.45
   * - Difference, limit 3 dB (dB)
     - 0.92
     - 0.45
     - 0.10
     - 0.06
   * - Circuit's own largest spur, transistors (dBc)
     - -64.60
     - -61.86
     - -62.19
     - -65.42
   * - Circuit's own largest spur, model (dBc)
     - -63.46
     - -61.52
     - -62.26
     - -65.15
   * - Feedthrough charge per unary edge (fC)
     - 0.17
     - 0.72
     - 0.63
     - 0.34
   * - Hand-off, 1 cell switching (ps)
     - 664.1
     - 1040.8
     - 963.7
     - 462.5
   * - Hand-off, 19 cells against 1 (ps)
     - -1.26
     - 0.26
     - 0.68
     - -3.01
   * - Output noise density, estimate (nV/rtHz)
     - 2.24
     - 2.15
     - 2.28
     - 2.34

Both circuit-own spurs are the third harmonic at bin 41 (64.1 MHz), so the
model agrees with the transistors below the code table's quantization
spurs as well, where it reads 0.1 to 1.2 dB apart. The hand-off times run
from the clock edge at the latch pins to the crossing of the output step.
The noise density is the rms of .noise of the array and bias at full scale
over 1 to 100 MHz. It is an estimate only, because ngspice has no periodic
noise analysis and its devices are silent in transient, so the noise of the
switching itself is missing. Over the 100 MHz Nyquist band it is about
23 uV rms against 177 mV rms of a full-scale sine.

The model answers what the transistor records are too short for. The plot
below gives its SFDR against output frequency at tt for full-scale coherent
tones, from ``make model-frequency`` at commit db81630 (model fits at tt,
extracted array), beside the code table's own SFDR and the model's SFDR
with the code table's spurs taken out.

.. image:: model_sfdr_frequency.png
   :alt: Model SFDR against output frequency at tt

The same run reads the SFDR of the 45.3 MHz tone at lower amplitude given
below. Below full scale the code table's own spurs set it.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Amplitude (dBFS)
     - 0
     - -6
     - -12
     - -20
   * - Model SFDR (dBc)
     - 60.71
     - 55.03
     - 49.06
     - 40.54
   * - Code table's own SFDR (dBc)
     - 62.60
     - 54.98
     - 49.28
     - 40.74

With the cell currents of each of the 30 mismatch samples at tt and every
other fit nominal, the model reads 57.08 dBc at worst (sample 3) and
62.71 dBc at best (``make model-mismatch`` at commit db81630, extracted
array).

9. Layout
=========

Every analog block is drawn and extracted for capacitance, and every
whole-DAC figure of this datasheet that names the CI run of eeb3a55 was
made on the five extracted blocks. The blocks abut as the macro places
them: the 19 drivers stand over the array's switch columns at its 7.14 um
pitch, so every swp and swn runs straight down with one length, the clock
tree has its own row over the drivers with each leaf directly above its
latch, mode_ctl stands at the left end of the driver row and carries park
and park_b into it, and bias_gen stands beside the array. The wires between
blocks (decoder outputs, mode lines to the tree and the bias, vswl's climb
from bias_gen) are estimated loads until the macro is drawn. The table
gives each block's size, printed by ``make layout``. Each block is clean in
the kit's DRC deck and matches its schematic in LVS in its own
configuration.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 60

   * - Block
     - Size (um)
     - Area (um2)
     - Layout
   * - cs_array
     - 138.96 x 187.90
     - 26110
     - 16 x 16 matrix of unit T0s (240 unary, 15 binary, one spare) in a
       ring of dummies, each unary cell in four groups point-symmetric about
       the centre, the binary units at the centre; T1, T2 and T3 of every
       cell in a band above; outp and outn as mirrored buses of equal length
   * - sw_driver
     - 7.14 x 118.60
     - 847, 16089 for 19
     - one cell used 19 times; swp and swn halves mirror images about the
       cell's axis, the two release resistors alike and side by side;
       400 um2 of vswl decoupling under the rail, 82 um of Metal2 across
       each column
   * - clk_tree
     - 142.80 x 18.20
     - 2599
     - receiver and four branches centred, the branches fed through an H of
       equal paths, twenty alike leaves in one orientation, one over each
       latch and the dummy at the end of its branch
   * - bias_gen
     - 158.95 x 153.89
     - 24461
     - reference T0 pair and cascode replica in the array's finger and
       orientation, feedforward sense and load side by side, vb0 and vb1
       decoupling as 134 units of 10 x 10 um, the two MIMs
   * - mode_ctl
     - 11.10 x 100.00
     - 1110
     - the level shifts and buffers in one column beside driver 0

The pictures below are written by ``make layout-png``.

.. image:: cs_array_layout.png
   :alt: Layout of the switched current-source array

.. image:: sw_driver_layout.png
   :alt: Layout of one switch driver

.. image:: clk_tree_layout.png
   :alt: Layout of the clock tree row

.. image:: bias_gen_layout.png
   :alt: Layout of the bias generator

.. image:: mode_ctl_layout.png
   :alt: Layout of the mode level shifts

The decoder is placed and routed apart from the analog blocks, in 204
cells of 3560 um2 (``flow`` testbench, routed decoder of commit 32ac788,
fill cells left out).

10. Power
=========

With a full-scale 45.3 MHz sine at 200 MS/s the analog part of the macro
draws 6.82 mW at tt, and the whole macro 7.62 mW with the decoder's logic at
the sine's own activity, against the specification's 14 mW. The table below
gives each part. The analog supplies come from the sfdr testbench (tt, CI
run of 9b83517, extracted array), whose vdd feeds only the 19 kit buffers
that stand for the decoder's output cells, because the logic runs as a
Verilator model inside the simulator. The decoder's figure is the routed
decoder's own, output cells included, from OpenROAD's power report at the
kit's typical library (1.2 V, 25 C) with the parasitics of its routing
(``make decoder-power``, routed decoder of commit 32ac788). Its switching
activity comes from a zero-delay simulation of the routed gate netlist with
the kit's cell Verilog over four periods of the sine's code table, in which
every output matched the expected code. Glitches inside the logic are
therefore left out. The inputs d0 to d7 toggle 0.39 to 0.64 times a clock.

.. list-table::
   :header-rows: 1
   :widths: 55 15 15

   * - Part
     - Supply
     - Power (mW)
   * - Array, bias, clock tree, slave latches, drivers' output stages,
       load current
     - avdd
     - 6.789
   * - Data inputs and master latches
     - vddl
     - 0.034
   * - Analog part
     -
     - 6.823
   * - Decoder registers
     - vdd
     - 0.554
   * - Decoder clock tree and clock gates
     - vdd
     - 0.143
   * - Decoder logic and output cells
     - vdd
     - 0.096
   * - Decoder
     - vdd
     - 0.793
   * - Macro
     -
     - 7.616

The load current of about 5 mA from avdd makes up about 6 mW of the analog
part. The specification's power row reads the sfdr testbench's own figure,
6.88 mW at tt (CI run of eeb3a55, five blocks extracted), which is the
analog part plus 0.036 mW of the 19 stand-in buffers on vdd. The table
above is from the run of 9b83517, with the array alone drawn. The decoder before the clock gating read 0.774 mW through
the same flow and activity, so the gating costs about 0.019 mW while the
data runs. At OpenSTA's default activity (0.1 transitions per clock period
on each input) the routed decoder draws 0.396 mW at the fast corner
(``flow`` testbench, routed decoder of commit 32ac788). The power in standby
and in power-down is given in section 11.


11. Standby and power-down
==========================

The macro has two low-power modes, each requested by a pin that the decoder
registers at the rising edge of clk like the data. Standby is the fast
mode of a time-division radio: every switch pair is parked with both gates
at avss, so no cell current flows, while iref, vb0, vb1 and vswl stay at
their levels and the clock tree keeps running. Power-down turns the bias,
the switch rail and the clock tree off, and with the clock stopped the
macro draws leakage only. In either mode the decoder's clock gates hold its
input and output registers, and only its six mode and sequencing
flip-flops keep the free clock. A reset leaves the macro in standby. The
pins behave as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Pin or node
     - Standby
     - Power-down
   * - outp, outn
     - no cell current, both at avdd less the leakage drop (0.05 to
       0.83 mV across the loads)
     - leakage only, at avdd through the loads
   * - iref
     - at its level, the bias stays up
     - sunk to avss by bias_gen, about 13 to 20 mV. A reference source left
       on keeps flowing into the pin and to avss
   * - vb0, vb1, vswl
     - at their levels
     - at avss
   * - clk
     - must run, since the pin is registered
     - must run for the edge that takes power_down and the two edges after
       it. It may then stop low, or keep running at the higher current of
       section 11.1
   * - d0 to d7, test_en, test_sel, twos_complement
     - ignored
     - ignored
   * - rst_n
     - puts the decoder in standby at once, whatever the clock does
     - puts the decoder in standby at once, so pd falls and the bias wakes
       with every switch pair parked. With power_down still high, pd rises
       again at the third rising edge once the clock runs

The sequence in clocks is given below. Edge n is the rising edge that
registers the pin.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Event
     - Standby
     - Power-down
   * - q forced to 0 and switches parked
     - edge n + 1
     - edge n + 1
   * - Bias, switch rail and clock tree off (pd)
     -
     - edge n + 2
   * - Pin seen low, q follows the data again
     - edge m + 1
     - edge m + 1, pd falls
   * - Switches released
     - edge m + 2, after 4 ns of both gates at avdd
     - edge m + 2, while the bias wakes

A reset sets standby_mode, was_quiet and park, and clears power_down_mode,
was_power_down, pwdn, q and the input register. The outputs then carry no
cell current, and the supplies draw at most the standby figure of section
11.1, whatever the clock does. Once rst_n is released and the clock runs,
the first rising edge registers the mode pins. With both pins low it acts as
edge m of the table, so q follows the data from the second rising edge, the
switches are released at the third, and the standby wake-up of section 11.2
applies. With power_down high it acts as edge n, so pd rises at the third
rising edge and the switches stay parked. The decoder's reset test (``make
reset``, Icarus, commit 32ac788) checks both cases, with the clock running
through the reset and with it stopped low.

When standby or power-down is entered, park_b falls first and park follows
it. The forced q = 0 reaches the latches at the falling clock after edge n +
1. By then park_b is low, and each driver's gate control, whose two NAND
stages and pull-down tail all take park_b, no longer follows its latch, so
the forced code never reaches the switches. Between park_b's fall and park's
rise the release precharge pulls both gates of each pair toward avdd, and
park then takes them to avss. The table below gives the timing within that
clock at the slow corners, where the margin is least, with the clock high
for 40 % of the period. It comes from a copy of the standby testbench with
that clock, which also reads park_b and the clock at each latch (whole DAC,
ss_cold and ss_hot, commit 32ac788, extracted array). Times run from edge n
+ 1 at the clk pin to half avdd.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Time after edge n + 1 (ns), clock high 40 %
     - ss_cold
     - ss_hot
   * - park_b falls at the drivers, decoder model
     - 1.153
     - 1.182
   * - park rises at the drivers, decoder model
     - 1.761
     - 1.777
   * - Clock falls at the earliest latch (the latches' write)
     - 2.350
     - 2.351
   * - park_b ahead of the write, routed decoder
     - 0.670
     - 0.644
   * - park ahead of the write, routed decoder
     - 0.063
     - 0.048

The testbench runs the decoder as a Verilator model in d_cosim, which gives
park 10 ps after clk. The routed decoder gives it 0.536 ns after clk at the
kit's slow library (1.08 V, 125 C) and 0.223 to 0.246 ns at the fast library
(OpenSTA on the routed netlist with its parasitics and the 5 % derate,
routed decoder of commit 32ac788). The kit has no slow library at -40 C, so
the slow library's figure serves both slow corners. The last two rows add
the difference, 0.526 ns, to the model's times. The model's own bridges and
stand-in buffer are then counted twice, so these margins are lower bounds.
park alone leads the write by only 0.05 to 0.06 ns at 40 %, and park_b's
earlier fall is what keeps the forced code from the switches. At 50 % the
write comes 0.5 ns later.

On the way out the latches already hold the real code when the switches
are released, and both gates of each pair are first held at avdd for
about 4 ns, so the charge that the parked tails draw back is common mode.
When power-down is entered, every master latch takes q = 0 before the tree
is held, and each slave then follows its master, so every latch is in a
known state with the clock stopped.

11.1 Supply current
-------------------

In standby with the clock running the analog blocks draw the power below
from avdd, vddl and vdd together, averaged over 26 clocks from 40 ns after
the park (standby testbench, whole DAC, CI run of eeb3a55, five blocks
extracted). Almost all of it is avdd: the bias generator (vswl sink,
reference, mirror and feedforward, about 0.57 mW at tt) and the clock tree
with the latches' clock devices, which keep running. vdd feeds only the
kit cells that stand for the decoder's output cells, because its logic
runs in Verilator. The routed decoder's own standby power comes from
gate-level runs of the routed netlist at the kit's typical library (1.2 V,
25 C) with its parasitics and the clock at 200 MHz (``flow`` testbench,
routed decoder of commit 32ac788).
The macro's standby budget of 1 mW at tt is split into 0.8 mW for the
analog blocks and 0.2 mW for the routed decoder, each a row of the project.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Figure
     - tt
     - ss_hot
     - Limit
   * - Analog blocks, all supplies (mW)
     - 0.663
     - 0.549
     - at most 0.8 at tt
   * - of it avdd (mW)
     - 0.663
     - 0.549
     -
   * - of it vddl and vdd (uW)
     - 0.031
     - 0.066
     -
   * - Routed decoder, d held (mW)
     - 0.068
     -
     -
   * - Routed decoder, d on the sine (mW)
     - 0.103
     -
     - at most 0.2 at tt
   * - Macro, d on the sine (mW)
     - 0.766
     -
     - at most 1 at tt
   * - Full-scale sine before standby, same run (mW)
     - 6.89
     - 6.17
     -

In standby the decoder's clock gates hold its 34 data, test and q
flip-flops, so most of its power goes to the six flip-flops on the free
clock and the two gates. Data on the sine adds the input cells' switching
up to the gated registers. The macro's figure adds the decoder's worst case
to the analog blocks, and counts the stand-in cells on vdd twice, which is
negligible. The standby testbench at ss_cold and ff_hot, run with the
supplies split, reads 0.584 to 0.881 mW (section 11.4).

With power-down asserted and the clock stopped low the analog blocks draw
the currents below, averaged from 300 to 400 ns of the powerdown_current
testbench, about 270 ns after pd rose (whole DAC, CI run of 9b83517,
extracted array). At ss_hot the current is still falling in that window,
so the figure is an upper bound there. The project's rows of 5 uA
at tt and 100 uA at every corner hold this case, with the clock stopped
low. A reference source left on keeps flowing into iref and to avss. That
current is drawn from none of the three supplies and is not counted. A
reference made from avdd (a mirror, for example) should be switched off
with power_down.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Supply current (uA)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - avdd
     - 3.644
     - 0.742
     - 2.175
     - 47.53
   * - vddl
     - 0.003
     - 0.001
     - 0.008
     - 0.294
   * - vdd
     - 0.002
     - 0.0001
     - 0.012
     - 0.462
   * - Total, at most 5 at tt and 100 at every corner
     - 3.649
     - 0.742
     - 2.195
     - 48.28
   * - Routed decoder, leakage
     - 0.038
     - at most 0.193
     - 0.193
     - about 8.6
   * - Macro
     - 3.687
     - at most 0.935
     - 2.388
     - about 56.9

The decoder's leakage is OpenROAD's power report of the routed netlist with
the clock stopped low after power-down (``flow`` testbench, routed decoder
of commit 32ac788), 0.045 uW at the typical library, divided by the supply.
At ss_hot it is 0.209 uW at the slow library (1.08 V, 125 C), from the same
activity and netlist read by hand, not by the testbench. The kit has no slow
library at -40 C, so the ss_hot figure bounds ss_cold, and none at the fast
process and 125 C. The ff_hot figure is therefore an estimate, the
testbench's 23 kit cells on vdd (0.462 uA) scaled by the ratio of the routed
decoder's leakage to theirs at the typical library (18.6). The same scaling
gives 0.037 uA at tt and 0.22 uA at ss_hot against the library figures
above. The macro's row counts the stand-in cells twice, at most 0.46 uA at
ff_hot.

With power-down asserted and the clock left running, the analog blocks draw
the currents below over the same window (a copy of the powerdown_current
testbench with the clock running, whole DAC, commit 32ac788, extracted
array). The powerdown_current testbench itself, run on the same tree, reads
3.649 uA at tt and 2.196 uA at ss_hot as in the CI run, so the running clock
adds 3.26 and 2.86 uA there. The clock receiver's first stage on avdd keeps
switching while pd holds the tree behind it, which is the likely source,
though the runs did not separate it. The routed decoder draws 111.93 uW at
tt in that state with d on the sine (``flow`` testbench, typical library,
routed decoder of commit 32ac788), or 93.3 uA at 1.2 V. Its figure at the
other corners was not run. No row of the specification holds this case, so
the clock should be stopped low where the power-down current matters.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Supply current (uA)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - avdd
     - 6.900
     - 3.660
     - 5.031
     - 51.34
   * - vddl
     - 0.003
     - 0.001
     - 0.008
     - 0.294
   * - vdd
     - 0.002
     - 0.0001
     - 0.012
     - 0.462
   * - Analog blocks
     - 6.904
     - 3.661
     - 5.051
     - 52.10
   * - Routed decoder
     - 93.3
     -
     -
     -
   * - Macro
     - 100.2
     -
     -
     -

The total at tt with the clock stopped rose from 2.03 uA (commit 797f276)
to 3.65 uA when the drivers took their share of the vswl decoupling, whose
gates stay on avdd while vswl sits at avss, so its gate leakage is the
likely part added. The runs did not separate the other parts.

11.2 Wake-up
------------

Standby's wake-up is set by the tails, which sit at avss while parked and
kick vb0 as they charge back. Power-down's is set by the bias waking in
series: iref charges vb0 (about 130 pF), vb0 turns on the PMOS mirror that
charges vb1 (61 pF), and the tails then kick vb0, which settles through the
reference diode. vb0 overshoots on the way because the reference's own
cascode has its gate on vb1 and cannot carry iref until vb1 is up. The
table gives the full-scale error after the release against the settled
full scale, on the array and bias with the switch gates held as the drivers
hold them (standby_wake and powerdown_wake testbenches, commit 4147f68,
extracted array). A wake-up over microseconds is not simulated on the whole
DAC, whose transients cost about a CPU-minute per 50 to 100 ns.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Standby: error 2 us after release (LSB), at most 0.5
     - 0.031
     - 0.056
     - 0.263
     - 0.302
   * - Standby: time to 0.5 LSB (us)
     - 1.29
     - 1.03
     - 1.77
     - 1.81
   * - Standby: vb0 kick (mV)
     - 21.1
     - 17.4
     - 27.4
     - 27.6
   * - Power-down: error 10 us after release (LSB), at most 0.5
     - 0.00018
     - 0.00023
     - 0.00025
     - 0.00011
   * - Power-down: time to 0.5 LSB (us)
     - 2.89
     - 2.53
     - 3.69
     - 3.44
   * - Power-down: vb1 at 99 % (us)
     - 1.68
     - 1.44
     - 2.19
     - 2.39
   * - Power-down: vb0 overshoot (mV)
     - 61.7
     - 67.3
     - 76.5
     - 52.9

Times are counted from the release of the switches (standby) or from pd
falling (power-down), which is one clock after the pin is seen low.

11.3 Entry and exit during a sine
---------------------------------

Each mode was entered and left during the 45.3 MHz sine on the whole DAC
at tt and ss_hot (standby and powerdown_sine testbenches, CI run of
9b83517, extracted array). The table gives the largest output move on the
way in and out against the sine's own largest clock-to-clock step, the
latches after the mode, and vb0's rise when standby ends. No move is
larger than the sine's own step, and no latch node is left away from its
rails.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - Figure
     - tt
     - ss_hot
     - Limit
   * - Standby: largest move against the sine's step
     - 0.857
     - 0.836
     - at most 1
   * - Standby: latch pairs at opposite rails (fraction of supply)
     - 0.99986
     - 0.99999
     - at least 0.95
   * - Standby: vb0 rise when standby ends (mV)
     - 20.1
     - 26.0
     - at most 30
   * - Power-down: largest step against the sine's step
     - 0.766
     - 0.684
     - at most 1
   * - Power-down: undefined latch nodes, clock stopped and after exit
     - 0, 0
     - 0, 0
     - 0

The power-down testbench enters right after code 254, stops the clock low
for 70 ns and releases power-down with the bias still asleep, so the output
afterwards climbs with the bias over the microseconds of section 11.2. The
supply feedforward's node rises with the PMOS mirror as the bias wakes and
couples into vb0 through its injection capacitor. Its share of vb0's
overshoot was not separated by a run. The split-supply runs of the standby
testbench at ss_cold and ff_hot read step ratios of 0.830 to 0.866 and vb0
rises of 16.6 to 26.1 mV (commit 4147f68, before the settings of design
note 4.14).

11.4 Supplies split
-------------------

The standby and power-down requests enter the avdd domain through level
shifters in mode_ctl, since the logic supplies may sit 0.24 V from avdd
either way. The standby and powerdown_current testbenches were each run
once with the supplies split both ways at ss_cold and ff_hot, with the
results below (commit 4147f68, extracted array). In the power-down runs the
decoder's vdd follows vddl, and in the standby runs vdd is split with vddl
at the corner's value. The decoder model's bridges keep the levels of the
corner's vdd in every split run.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Corner, avdd, logic supply
     - Standby (mW)
     - Standby step ratio
     - Park rise (ns)
     - Power-down current (uA)
     - Undefined latch nodes in power-down
   * - ss_cold, 1.08 V, 1.32 V
     - 0.584
     - 0.861
     - 1.66
     - 0.750
     - 0
   * - ss_cold, 1.32 V, 1.08 V
     - 0.804
     - 0.866
     - 1.23
     - 1.285
     - 0
   * - ff_hot, 1.32 V, 1.08 V
     - 0.881
     - 0.833
     - 0.90
     - 83.77
     - 0
   * - ff_hot, 1.08 V, 1.32 V
     - 0.656
     - 0.830
     - 1.11
     - 27.99
     - 0

Every standby row and the power-down current's 100 uA hold in each split.
With the logic supplies 0.24 V below avdd at ff_hot, 83.17 uA of the
power-down current comes from avdd. The slave latches sit on avdd with
write PMOS whose gates swing to vddl, so their subthreshold leakage is the
likely cause, which the runs did not separate. The power-down wake-up with
avdd at the other end of its range (ss_cold at 1.32 V, ff_hot at 1.08 V)
reaches 0.5 LSB in 2.50 and 3.52 us (powerdown_wake testbench, commit
797f276, whose bias_gen is that of 4147f68).

12. Open items
==============

Every row of the specification is met in the runs named in this datasheet,
and the project's pending list holds no row. The items below are budgets of
the design, parts not drawn or not simulated yet and known limits of the
models, none of them a row of the specification.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - State
   * - Stack impedance, 1.8 Mohm at 10 MHz
     - One unit's stack reads 1.54 Mohm at ss_cold and 1.26 Mohm at ss_hot.
       The avdd rejection row is met there through the supply feedforward
       of the bias generator, which lowers the rejection below that of no
       feedforward above about 35 MHz.
   * - Circuit's own third harmonic
     - The circuit's own spur at bin 41 reads -61.9 to -65.4 dBc on the
       transistors. It was not lowered further (design note 1.20).
   * - Macro drawn whole
     - Every analog block is drawn and extracted alone. The wires between
       blocks (decoder outputs, mode lines, vswl's climb from bias_gen, the
       outputs to their pins) are estimated loads, supply rails within a
       block are extracted for capacitance only, and the macro, its top
       wiring and its LEF are not drawn yet.
   * - Third harmonic of the drawn driver
     - The drawn driver's gate-control wiring lowers the circuit's own third
       harmonic by about 2.5 dB and SFDR by about 0.9 dB at tt against the
       schematic driver (design note 5.11). The cause is not found.
   * - Park timing with the drawn mode_ctl
     - The drawn level shifts take 1.88 to 1.92 ns from request to park at
       the slow corners, so at a 40 % duty park may no longer lead the
       latches' write. park_b, which disables the gate control, still leads
       it by about 0.6 ns (design note 5.10). Not rerun on the whole DAC.
   * - Mode entry and exit during a sine
     - Judged at tt and ss_hot only, because each whole-DAC run costs about
       10 CPU-minutes with the parked drivers (design note 8.7).
   * - Model's level term
     - The switch timing's dependence on the step's level is 0.046 ps per
       code in the model's block fit at tt against 0.073 ps per code in the
       transistor sine's own crossings. The cause is not found, and the model
       reads its own spur 0.8 to 1.4 dB above the transistors'.
   * - Decoder delays in the whole-DAC testbenches
     - The testbenches run the decoder as a Verilator model with 10 ps from
       clk to its outputs. The routed decoder's 0.536 ns to park at the slow
       library is added by hand in section 11, where park alone leads the
       latches' write by 0.05 ns at a 40 % duty and park_b by 0.64 ns.
   * - Reset on the whole DAC
     - The reset into standby is checked at the decoder's pins (Icarus) and
       once on the whole DAC in the start-up runs at ss_cold and ff_hot.
       The CI testbenches hold rst_n high and start from the model's
       all-zero state, because the tails' kick on vb0 as they leave the
       park settles over microseconds, longer than their records.
   * - Park timing at a 40 % clock duty
     - Read from a copy of the standby testbench with its clock changed,
       outside the project's configurations, so no make target repeats it.
   * - CPU time of CI
     - 194.9 CPU-minutes on the clean clone of eeb3a55 and 204.2 on that
       of 46f68a3, against the 200 allowed, with the five blocks extracted.
       The limit is not met with margin, and the macro's extraction has no
       room. The model's fits take about 20 of each
       corner's 30 sfdr minutes (design note 4.15).
   * - Model's switching fit at ss_cold
     - Two small steps' crossings read about 250 ps early, so the fitted
       hand-off reads 65 ps where the driver testbench reads -3.48 ps
       (design note 6.8). The model still agrees with the sine.
   * - Power-down with the clock running
     - No row holds it. The routed decoder draws 93.3 uA at tt with the
       clock running against 0.038 uA with it stopped, and its figure at
       the other corners was not run.
   * - Decoder leakage at ss_cold and ff_hot
     - The kit has no slow library at -40 C and no fast library at 125 C.
       The ss_hot figure bounds ss_cold, and the ff_hot figure, about
       8.6 uA, is an estimate (section 11.1).
