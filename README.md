# Yarstep

Yarstep is an 8-bit, 200 MS/s current-steering transmit DAC for the baseband
of a radio transceiver, on IHP SG13G2 (sg13_lv MOS, 1.2 V). It is delivered as
a hard macro with a production test mode in which one cell at a time steers to
the positive output, so that a tester can measure every cell current and
predict INL without a full code sweep.

Each cell is a cascoded current source (T0, T1) with a differential switch
pair (T2, T3), where the cascode and both switches share one size. Fifteen
unary cells of 16 units and four binary cells of 1, 2, 4 and 8 units give
5 mA of full scale, which swings each output 250 mV below avdd into 50 ohm
and the pad capacitance.

The datasheet is `doc/datasheet.rst`, and the production test procedure
`doc/tester_procedure.rst`.

## 1. Block diagram

```
 d[7:0] ---+  +--------------+ 15 therm  +---------+     +------------------+ swp/swn +--------------+ outp - 50 ohm -+
 test_en   +->| decoder (SV) +---------->| kit     +---->| sw_driver x19    +-------->| cs_array     |               avdd
 test_sel  |  | reg @ clk ^  | 4 binary  | sg13g2_ |     | latch @ clk v    |  avdd   | 15 unary x16 | outn - 50 ohm -+
 twos_comp.+  |              |           | buf_1   |     | (vddl), output   |  ..vswl | 4 binary 1-8 | (+ C_PAD each)
 standby --+  |              | park,pwdn +---------+     | stage avdd..vswl |         +------^-------+
 power_down+  |              +---------> mode_ctl (avdd) -> park: drivers; pd: tree, bias   | vb0 vb1
 rst_n ------>+--------------+                           +------------------+                |
 clk ------------------------------------------------->  clk_tree (avdd) --> latches         |
 iref --------------------------------------------------> bias_gen -- vswl (sink + decap) ---+
```

The blocks are hand-written SPICE subcircuits, one a file, in `spice/`.

| Block | File | Contents |
|---|---|---|
| cs_array | `spice/cs_array.spice`, `layout/cs_array.py` | 15 unary and 4 binary cells, each T0, T1, T2 and T3, every cell its own instances; drawn as a common-centroid matrix |
| bias_gen | `spice/bias_gen.spice`, `layout/bias_gen.py` | wide-swing reference of two unit T0s, vb1 from a narrow cascode diode, a supply feedforward into vb0, vswl from an NMOS follower over a 338 uA sink, MOS decoupling, and shunts that turn it off in power-down |
| sw_driver | `spice/sw_driver.spice`, `layout/sw_driver.py` | falling-edge master latch on vddl, slave on avdd, timed-release output stage between avdd and vswl, park devices that hold both switch gates at avss in standby and power-down, and its share of vswl's decoupling |
| clk_tree | `spice/clk_tree.spice`, `layout/clk_tree.py` | avdd receiver and a balanced two-level tree of inverters to the 19 latches, all on avdd, held low in power-down |
| mode_ctl | `spice/mode_ctl.spice`, `layout/mode_ctl.py` | level shifts of the standby and power-down requests from vdd to avdd, and their buffers |
| decoder | `rtl/decoder.sv`, `spice/decoder.spice`, `flow/` | input and output registers, clock-gated by the kit's sg13g2_lgcp_1 in either mode, two's complement input, 4-to-15 thermometer, test-mode select, standby and power-down sequencing, run in ngspice through d_cosim and Verilator, and routed by the PDK's stock OpenROAD flow |
| top level | `spice/dac_top.spice` | the drawn blocks joined by name, with estimated loads (`cparasitic`) on the wires between blocks that are not drawn yet (decoder outputs, mode lines, vswl's climb from bias_gen) and the vswl rail's resistance (`Rparasitic`) |

Three pins set the data format and the modes, each registered by the
decoder at the rising clock edge. `twos_complement` reads d[7:0] as two's
complement. `standby` parks every switch pair with both gates at avss while
the bias stays up, for a wake-up of about 2 us. `power_down` also turns the
bias, the switch rail and the clock tree off, for leakage only and a
wake-up of about 4 us. In either mode the decoder's data, test and output
registers stop clocking. A reset leaves the macro in standby, so it never
turns the cells or the bias on by itself. The datasheet's section 11 gives
the sequence, currents and wake-up times.

Every analog block is drawn by a short script in `layout/` that places the
kit's PCells with klayout.db, and each has its own sign-off configuration
with one row on that block alone at the four corners. The blocks abut as
the macro will place them: the 19 drivers stand side by side over the
array's switch columns, so every swp and swn runs straight down with one
length, the clock tree has a row of its own over the drivers with each leaf
directly above its latch, mode_ctl stands at the left end of the driver row
and continues its park rails into it, and bias_gen stands beside the array.
The top wiring between blocks is not drawn yet. Magic extracts each block
for capacitance, `layout/merge_fingers.py` writes each group of parallel
fingers as one device, and signoff matches that netlist against the
schematic. Every whole-DAC row runs on the five extracted blocks.

| Block | Drawn as | Size (um) | Area (um2) | Own row, configuration |
|---|---|---|---|---|
| cs_array | a 16 x 16 matrix of unit T0s (240 unary, 15 binary, one spare) in a ring of dummies, each unary cell in four point-symmetric groups about the centre and the binary units at the centre, T1, T2 and T3 in a band above, outp and outn as mirrored buses of equal length | 138.96 x 187.90 | 26110 | unary cell Zout at 100 MHz, `signoff/cs_array.toml` |
| sw_driver | one cell of the switch column's 7.14 um pitch, used 19 times, the swp and swn halves mirror images, the two release resistors alike and side by side, 400 um2 of vswl decoupling under its rail | 7.14 x 118.60 each | 847 each, 16089 for 19 | crossing of swp and swn within 50 mV of avdd, `signoff/sw_driver.toml` |
| clk_tree | receiver and four branches centred in a row of twenty 7.14 um columns, every leaf alike and in one orientation, the dummy leaf at the end of its branch, the branches fed through an H of equal paths | 142.80 x 18.20 | 2599 | leaf-to-leaf skew at most 2 ps, `signoff/clk_tree.toml` |
| bias_gen | reference T0 pair and cascode replica in the array's finger and orientation, the feedforward's sense and load side by side, vb0 and vb1 decoupling as an array of 10 x 10 um units, the two MIMs | 158.95 x 153.89 | 24461 | feedforward's vb0 tone of 1 to 7 mV/V at 10 MHz, `signoff/bias_gen.toml` |
| mode_ctl | the level shifts and buffers in one column beside driver 0 | 11.10 x 100.00 | 1110 | release gap of park_b after park at least 2 ns, `signoff/mode_ctl.toml` |

The sizes are printed by `make layout`, and the pictures are written by
`make layout-png`.

![cs_array layout](doc/cs_array_layout.png)
![bias_gen layout](doc/bias_gen_layout.png)
![sw_driver layout](doc/sw_driver_layout.png)
![mode_ctl layout](doc/mode_ctl_layout.png)

![clk_tree layout](doc/clk_tree_layout.png)

## 2. Results

Every figure below was made by `signoff run` on the six configurations
inside `.ci/run`, on a clean clone of commit eeb3a55 with an empty HOME.
All six ended SIGNOFF PASS. In these runs every analog block is drawn and
extracted for capacitance: array, drivers, clock tree, bias and mode_ctl.
The decoder runs as a Verilator model with its flow's timing, 19 kit
buffers on vdd stand for its output cells, and the wires between blocks
that are not drawn yet carry estimated loads. The last column says which
extracted blocks each row's testbench holds: "five blocks" is the whole
DAC, "array and bias" the benches that hold the switch gates by sources,
and "tree, drivers, array and bias" the driver testbench. The table gives
the rows of the specification at each corner (tt; ss_cold is ss, 1.08 V,
-40 C; ss_hot is ss, 1.08 V, 125 C; ff_hot is ff, 1.32 V, 125 C). One sine
a corner serves SFDR, power, the latch-supply spur and the model's
agreement: the sfdr bench runs `benches/sfdr.spice`, which carries a 20 mV
tone at 10.9375 MHz on vddl, and then fits the model at the same corner.
The model column gives the model's figure of the same row at the four
corners, in the same order.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Model | Status, extracted blocks |
|---|---|---|---|---|---|---|---|
| SFDR, 45.3 MHz, 200 MS/s (dBc) | at least 50 | 60.52 | 58.87 | 58.93 | 62.20 | 59.70, 57.91, 58.29, 61.24 | met, five blocks |
| SFDR stretch (dBc) | at least 56 | 60.52 | 58.87 | 58.93 | 62.20 | 59.70, 57.91, 58.29, 61.24 | met, five blocks |
| Model and transistors agree on SFDR (dB) | at most 3 | 0.82 | 0.97 | 0.64 | 0.96 | | met, model and sine on the five blocks |
| Power, full-scale sine, load included (mW) | at most 14 | 6.88 | | | | not modelled | met, five blocks; avdd, vddl and 19 kit buffers on vdd that stand for the decoder's output cells. The whole macro with the routed decoder at the sine's activity drew about 7.62 mW with the schematic blocks (datasheet section 10) |
| Unary cell Zout at 100 MHz (kohm) | at least 40 | 484.8 | 779.3 | 291.3 | 182.6 | not modelled | met, array and bias; the array alone in its own configuration |
| avdd tone rejection, 10 MHz (dB) | at least 40 | 55.17 | 50.50 | 47.57 | 48.09 | not modelled | met, five blocks |
| Latch supply spur, stretch (dBFS) | at most -60 | -94.11 | -77.51 | -86.04 | -94.92 | not modelled | met, five blocks; the record less the ideal code table, read from the SFDR sine |
| Output swing per side, codes 0 to 255 (mA) | 4.75 to 5.25 | 4.931 | 4.877 | 4.964 | 5.143 | not modelled | met, array and bias (project row) |

The drawn blocks cost the sine 1.5 dB of SFDR at tt against the run of
9b83517, which had the array alone drawn (62.02 dBc). The drawn driver's
gate-control wiring lowers the circuit's own third harmonic, and a second
layout pass won back 0.25 dB of it (design note 5.11). The simulator
settings of the sine (xtrtol 7, KLU, reltol 1e-3, 100 ps print step) were
chosen against one tight reference run at tt (reltol 1e-4, trtol 1, 10 ps
steps) on the schematic blocks, which read 62.07 dBc with the circuit's own
spur at -64.46 dBc. The CI settings read 0.05 dB of SFDR and 0.14 dB of own
spur from it (design note 4.13). The short whole-DAC benches were set the
same way (design note 4.14). Neither choice was repeated on the extracted
blocks.

The linearity rows are judged at tt over 30 fixed-seed mismatch samples.

| Row | Limit | Worst of 30 | Status, extracted blocks |
|---|---|---|---|
| \|INL\|, untrimmed (LSB) | at most 0.75 | 0.269 (sample 26) | met, array and bias |
| \|DNL\|, untrimmed (LSB) | at most 0.5 | 0.158 (sample 23) | met, array and bias |
| INL predicted from test-mode currents against the sweep (LSB) | at most 0.1 | 0.0007 | met, array and bias |

The decoder's rows stand at one corner. The flow times the slow and fast
corners of the standard cells, each alone with a 5 % derate.

| Row | Limit | Figure | Status |
|---|---|---|---|
| Decoder bench failures, both data formats, both modes and the gated clocks | 0 | 0 | met |
| Unknown outputs after reset, Icarus | 0 | 0 | met |
| Wrong outputs after reset, clock stopped and restarted, Icarus (project row) | 0 | 0 | met |
| Routed decoder, violations | 0 | 0 | met |
| Worst setup slack (ns) | at least 0 | 1.0015 (slow corner) | met |
| Worst hold slack (ns) | at least 0 | 0.1242 (fast corner) | met |
| Routed decoder in standby, clock running, typical library (mW, project row) | at most 0.2 | 0.1035 | met |

The project's own rows of the whole DAC's configuration are given below,
from the same run. The mid-sine mode rows run at tt and ss_hot only, to
hold CI's time (design note 8.7). The rows on array and bias are
psrr_ac_supply_range, headroom, the two wake-ups and the power-down bias
current; the hand-off runs on tree, drivers, array and bias; every other
row runs on the five blocks.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Array and bias rejection at 1.08 and 1.32 V (dB) | at least 40 | | 50.92, 57.60 | 47.79, 49.67 | |
| T0 above its vdss, full scale (mV) | at least 20 | 43.9 | 30.8 | 38.4 | 65.6 |
| T1 above its vdss, full scale (mV) | at least 20 | 259.2 | 149.3 | 34.9 | 326.6 |
| Model and transistors agree on the circuit's own spur (dB) | at most 3 | 0.92 | 1.19 | 0.53 | 0.94 |
| Hand-off, 19 cells switching against 1, driver bench (ps) | -5 to 5 | -0.67 | -3.48 | 0.23 | 0.52 |
| Standby, analog blocks, all three supplies, clock running (mW) | at most 0.8 | 0.663 | | | |
| Standby wake-up, error 2 us after release (LSB) | at most 0.5 | 0.041 | 0.059 | 0.245 | 0.292 |
| Standby entry and exit mid-sine, step against the sine's own | at most 1 | 0.857 | | 0.835 | |
| Standby, latch pairs at opposite rails after exit (fraction of supply) | at least 0.95 | 0.99981 | | 0.99998 | |
| Standby, vb0 kick on exit (mV) | at most 30 | 20.0 | | 26.0 | |
| Power-down, all three supplies, clock stopped (uA) | at most 5 at tt, 100 at every corner | 3.70 | 0.75 | 2.23 | 48.79 |
| Power-down, undefined latch nodes | 0 | 0 | 0 | 0 | 0 |
| Power-down wake-up, error 10 us after release (LSB) | at most 0.5 | 0.00003 | 0.00025 | 0.00016 | 0.00002 |
| Power-down, array and bias avdd current (uA) | at most 100 | 3.08 | 0.25 | 1.38 | 41.37 |
| Power-down entry and exit mid-sine, step against the sine's own | at most 1 | 0.413 | | 0.770 | |
| Power-down mid-sine, undefined latch nodes, clock stopped and after exit | 0 | 0, 0 | | 0, 0 | |

With the routed decoder's 0.1035 mW the whole macro draws about 0.77 mW
in standby at tt, against the 1 mW budget. The power-down rows hold the
clock stopped low. With the clock left running in power-down the routed
decoder's free clock drew about 93 uA at tt and the macro about 100 uA with
the schematic blocks (datasheet section 11.1). The power-down bias current
at ff_hot rose from 24.0 to 41.4 uA against the run of 9b83517, because its
testbench now carries the drivers' 7600 um2 of vswl decoupling, whose
gates sit on avdd, where it carried bias_gen's 3800 um2 before. A scratch
copy of the testbench without any vswl decoupling read 5.9 uA there, so
the gate leakage of the decoupling is most of it. The whole DAC carried
7600 um2 before as well, and its power-down current moved only from 48.28
to 48.79 uA at ff_hot.

Each drawn block's own configuration passes DRC and LVS, and holds its row
on the block alone at the four corners, in the same run. The table gives
those rows.

| Configuration | Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| `cs_array.toml` | unary cell Zout at 100 MHz (kohm) | at least 40 | 484.7 | 779.0 | 291.3 | 182.6 |
| `sw_driver.toml` | swp and swn crossing below avdd, unary switch load (mV) | at most 50 | 0.20 | 0.08 | 0.67 | 1.84 |
| `clk_tree.toml` | leaf-to-leaf skew of the falling edge, latch loads (ps) | at most 2 | 0.21 | 0.34 | 0.32 | 0.15 |
| `bias_gen.toml` | feedforward's vb0 tone at 10 MHz (mV/V) | 1 to 7 | 2.72 | 1.89 | 3.83 | 3.81 |
| `mode_ctl.toml` | park_b rising after park falls, leaving standby (ns) | at least 2 | 4.69 | 7.30 | 5.55 | 3.55 |

The seven planted faults are each caught. In the whole DAC's configuration:
a thermometer off by one (decoder bench), the reference cascode drawn at
unit width in the schematic and the layout alike (full_scale), the
switch-gate pull-ups drawn at a tenth of their width in both
(driver_handoff, at ss_hot), and the vswl follower's gate left on avdd in
both, which makes array and bias draw far more than 100 uA in power-down
(powerdown_bias_current). Each of these three is redrawn and extracted
before its run. In the blocks' own configurations: a missing via under the
array's switch gates (LVS), a release resistor drawn without its contacts at
one end (LVS), and the narrow pull-ups again, which lower the crossing
204 to 279 mV below avdd (crossing_drop).

The same run prints the figures below, which are not rows. The circuit's
own largest spur is the record less the ideal code table after a fitted
gain and delay. It is the third harmonic at every corner on both sides
(design notes 1.20 and 5.11). The noise figure is an estimate from .noise,
because ngspice has no periodic noise analysis. At ss_cold the model's
switching fit reads two small steps' crossings about 250 ps early, so its
hand-off there is no figure of the circuit, whose driver bench reads
-3.48 ps (design note 6.8).

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| circuit's own largest spur, bin 41, transistors (dBc) | -62.63 | -60.82 | -60.54 | -64.48 |
| circuit's own largest spur, bin 41, model (dBc) | -61.71 | -59.63 | -60.01 | -63.54 |
| feedthrough charge per unary edge, model fit (fC) | 0.18 | 1.70 | 1.00 | 0.34 |
| hand-off, 19 cells against 1, model fit (ps) | 0.26 | 65.06 | 4.78 | -1.41 |
| output noise density, estimate (nV/rtHz) | 2.24 | 2.15 | 2.28 | 2.34 |
| ON switch above its vdss (mV) | 127.4 | 211.3 | 95.0 | 19.2 |
| vswl peak-to-peak over the sine at bias_gen, at the farthest driver (mV) | 20.8, 21.0 | 20.7, 20.9 | 20.8, 21.1 | 15.9, 16.1 |
| clk falling to the crossing, one cell, driver bench (ps) | 659.3 | 1069.4 | 973.1 | 437.3 |
| cell-to-cell skew, 19 cells, driver bench (ps) | 1.17 | 1.21 | 2.14 | 2.78 |

The skew reads 4.30 ps at ss MOS with bcs passives at 125 C and 3.76 ps at
-40 C, within its 5 ps budget (crossing runs of `benches/crossings.toml` on
eeb3a55, design note 2.10).

The routed decoder takes 204 cells and 3560 um2, with two of the kit's
clock gates, and draws 0.396 mW at the fast corner at OpenSTA's default
activity (flow bench, same run).

`make linearity300` ran the linearity bench over 300 mismatch samples at
tt on commit 665235f, before the vb1 change of design note 1.23 and with
the array alone drawn, in 45 CPU minutes. No sample was refused by the
bench's checks, and the worst figures were 0.295 LSB of INL (sample 112),
0.223 LSB of DNL (sample 96) and 0.0007 LSB of prediction error (sample
53). The model's curves (`make model-frequency`, `make model-mismatch`) are
in the datasheet, from earlier commits with the array alone drawn.

`signoff/pending` holds no row of the specification, no part and no
budget. The crossing runs, the start-up runs, the 300-sample linearity run
and the supply feedforward's review are recorded in `doc/design_review.rst`,
and each design failure in `doc/design_notes.rst`.

The whole `.ci/run` took 37.9 minutes on eight cores and 194.9 CPU minutes
on the clean clone of eeb3a55 (user and system time of the run and every
process under it, printed by the run itself), while a few short scratch
runs outside CI shared the machine in its last quarter. A second clean
clone, of 46f68a3 (only the records and the bench-minute script changed),
took 39.9 minutes and 204.2 CPU minutes with the machine to itself, with
every row's figure as before. CI therefore stands at or just over the 200
CPU minutes that the project allows, and that limit is not met with
margin: the time must be cut before the macro is drawn. The run of 08392d8,
with the array alone drawn, took 153.5. The table gives each bench's runs,
summed over its corners and samples, as wall minutes from the file times of
its run folders (`make bench-minutes`). signoff reports no CPU time per
run, but each run is one single-threaded ngspice process and no more ran
than there are cores, so these stand close to the CPU time. They add up to
190.5 of the run's 194.9 CPU minutes, the rest being the build, the tests
and the five blocks' own configurations, whose benches and faults take
about 2.4 minutes.

| Bench | Runs | Minutes |
|---|---|---|
| sfdr (sine, then the model's fits) | 4 | 120.2 |
| linearity | 34 | 14.0 |
| psrr | 4 | 9.8 |
| standby | 2 | 8.2 |
| driver | 4 | 8.1 |
| powerdown_sine | 2 | 6.7 |
| powerdown_current | 4 | 6.4 |
| flow | 1 | 2.7 |
| standby_wake, powerdown_wake | 8 | 2.2 |
| zout, psrr_ac, logic | 9 | 0.7 |
| planted faults, the four of this configuration, with their builds | 33 | 11.5 |

In each corner's sfdr run the sine took about 10.3 minutes and the model's
fits about 20 (file times of the run folders), so the fits, whose 5 ps
switching step was kept at that step (design note 4.15), are the place to
save time before the macro is drawn. The extracted blocks made the sfdr
bench 30 % slower than with the array alone drawn.

The spectrum of the tt run is shown below, drawn by
`benches/sfdr_post.py --plot` from that run's trace. Its largest spur is
the circuit's own third harmonic at bin 41, just above the code table's
own spurs, whose ideal SFDR is 62.60 dBc.

![SFDR spectrum at tt](doc/sfdr_spectrum_tt.png)

## 3. Set-up and use

The project needs the sign-off command `signoff`, which is installed on the
machine and is not part of this repository. Its last line is its verdict, and
only `SIGNOFF PASS` is signed off. ngspice 45, Verilator, Icarus Verilog,
Magic, netgen, OpenROAD and Yosys with OpenROAD-flow-scripts (`$FLOW_HOME`,
by default `/opt/orfs/flow`), KLayout's Python module (`$PYTHON_EXE`, by
default `/opt/eda/bin/python3`) and the IHP SG13G2 PDK under `$PDK_ROOT`
must also be present.

On a fresh machine two commands do all the set-up. The first builds the
decoder, draws and extracts the analog blocks, runs the main job, the SFDR bench's
sine at typical (`benches/sfdr.spice` alone, without the model's fits that
the CI bench adds), and writes its spectrum to `build/sfdr_spectrum.png`. The second
passes the tests. When HOME is not set the Makefile gives the tools
`build/home`, because Magic stops on signal 11 without one. `make sfdr-doc`
renews the datasheet's copy of the spectrum, `doc/sfdr_spectrum_tt.png`,
from the last run.

```
make sfdr
make test
```

Each bench can be run alone at one corner, for example
`signoff sim signoff/yarstep.toml zout --corner ss_hot`. The whole sign-off
is `signoff run` on every configuration in `signoff/`: `yarstep.toml` for
the whole DAC and one for each drawn block. `.ci/run` does everything that
CI does, and `make bench-minutes` then prints the minutes of each bench in
its run of the whole DAC. Figures not yet met, and parts
not yet built, are listed in `signoff/pending`.

A tester's log of the 20 test-mode readings is read by
`python3 -m yarstep.tester FILE.csv`, which prints every cell's current and
the INL and DNL of every code (`doc/tester_procedure.rst`).

The longer runs are make targets outside CI, each recorded in
`doc/design_review.rst` or the datasheet.

| Target | Runs |
|---|---|
| `make crossings` | driver, zout, psrr_ac and psrr at the crossings of the specification's ranges, with the headroom rows, into `build/crossings.md` |
| `make startup` | power-up from zero at ss_cold and ff_hot, and once without iref |
| `make linearity300` | the linearity bench over 300 mismatch samples at tt, into `build/linearity300.md` |
| `make layout-png` | the picture of each drawn block in `doc/BLOCK_layout.png` |
| `make model-frequency` | the model's SFDR against output frequency and amplitude at tt, into `build/model_frequency.md` and `doc/model_sfdr_frequency.png` |
| `make model-mismatch` | the model's SFDR with the cell currents of the 30 mismatch samples at tt, into `build/model_mismatch.md` |
| `make model-budget` | the model's switching fits at tt against the feedthrough and hand-off budgets |
| `make linearity-plot` | INL and DNL of the worst of 30 samples in `doc/linearity_tt.png`, and its test-mode states as a tester's log |
| `make zout-plot` | Zout of one unary cell from 1 MHz to 1 GHz at four corners in `doc/zout_unary.png` |
| `make test-mode` | the whole DAC in test mode at tt, with the settling of each state |
| `make sfdr-png` | the spectrum of the last tt sfdr run, redrawn into `build/sfdr_spectrum.png` without simulating |
| `make sfdr-doc` | the spectrum of the last tt sfdr run, into `doc/sfdr_spectrum_tt.png` |
| `make psrr-curve` | avdd rejection of array and bias from 100 kHz to 100 MHz at four corners with each path's share, into `build/psrr_curve.md` and `doc/psrr_frequency.png` |
| `make psrr-source` | rejection at 10 MHz at ss_cold and ss_hot against iref's source resistance returned to avdd with 0.1 pF |
| `make conditions` | bias settling after iref, zout and psrr_ac at 90 and 110 % of iref at four corners, and the driver bench at 40 and 60 % clock duty at ss_cold and ff_hot |
| `make decoder-power` | the routed decoder's power at the typical library with the sine table's activity |
| `make decoder-pins` | setup and hold at the decoder's pins and the margin of q at three clock duties |

## 4. Files

| Folder | Contents |
|---|---|
| `spice/` | block subcircuits and the top level |
| `layout/` | the layout script of each analog block, their shared drawing steps, and the finger merge of the extracted netlists |
| `rtl/` | decoder, its d_cosim wrapper, its self-checking bench and reset test |
| `flow/` | the decoder's OpenROAD flow script, settings and constraints |
| `benches/` | ngspice decks, command benches (sfdr, linearity), the model's block fits, their post-processing scripts, and the configurations of runs outside CI |
| `yarstep/` | spectrum, code table, linearity, tone, the model and the tester tool |
| `tests/` | pytest tests; `tests/cases/` holds inputs written for them, `tests/faults/` the planted faults |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, tester procedure, design review record, design notes and plots |
