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

Every figure below was made by `signoff run` on both configurations inside
`.ci/run`, on a clean clone of commit 9b83517 with an empty HOME. Both ended
SIGNOFF PASS. The array in these runs is the drawn one, extracted for
capacitance, and the other blocks are schematics with estimated wire loads.
signoff labels such a row "on the schematic" because some of its blocks
are. The table gives the rows of the specification at each corner (tt;
ss_cold is ss, 1.08 V, -40 C; ss_hot is ss, 1.08 V, 125 C; ff_hot is ff,
1.32 V, 125 C). One sine a corner serves SFDR, power, the latch-supply
spur and the model's agreement: the sfdr bench runs `benches/sfdr.spice`,
which carries a 20 mV tone at 10.9375 MHz on vddl, and then fits the model
at the same corner. The model column gives the model's figure of the same
row at the four corners, in the same order.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Model | Status |
|---|---|---|---|---|---|---|---|
| SFDR, 45.3 MHz, 200 MS/s (dBc) | at least 50 | 62.02 | 59.97 | 60.22 | 62.39 | 61.10, 59.52, 60.11, 62.45 | met, extracted array |
| SFDR stretch (dBc) | at least 56 | 62.02 | 59.97 | 60.22 | 62.39 | 61.10, 59.52, 60.11, 62.45 | met, extracted array |
| Model and transistors agree on SFDR (dB) | at most 3 | 0.92 | 0.45 | 0.10 | 0.06 | | met, model against extracted array |
| Power, full-scale sine, load included (mW) | at most 14 | 6.86 | | | | not modelled | met, extracted array; avdd, vddl and 19 kit buffers on vdd that stand for the decoder's output cells. The whole macro with the routed decoder at the sine's activity draws about 7.62 mW (datasheet section 10) |
| Unary cell output impedance at 100 MHz (kohm) | at least 40 | 485.2 | 781.6 | 291.8 | 182.6 | not modelled | met, extracted array, both configurations |
| avdd tone rejection, 10 MHz (dB) | at least 40 | 55.16 | 51.54 | 48.35 | 47.69 | not modelled | met, extracted array |
| Latch supply spur, stretch (dBFS) | at most -60 | -90.83 | -81.55 | -87.89 | -90.53 | not modelled | met, extracted array; the record less the ideal code table, read from the SFDR sine |
| Output swing per side, codes 0 to 255 (mA) | 4.75 to 5.25 | 4.913 | 4.847 | 4.953 | 5.137 | not modelled | met, extracted array (project row) |

The simulator settings of the sine (xtrtol 7, KLU, reltol 1e-3, 100 ps
print step) were chosen against one tight reference run at tt (reltol
1e-4, trtol 1, 10 ps steps), which read 62.07 dBc with the circuit's own
spur at -64.46 dBc. The CI settings read 0.05 dB of SFDR and 0.14 dB of own
spur from it (design note 4.13). The short whole-DAC benches were set the
same way (design note 4.14).

The linearity rows are judged at tt over 30 fixed-seed mismatch samples.

| Row | Limit | Worst of 30 | Status |
|---|---|---|---|
| \|INL\|, untrimmed (LSB) | at most 0.75 | 0.194 (sample 29) | met, extracted array |
| \|DNL\|, untrimmed (LSB) | at most 0.5 | 0.177 (sample 18) | met, extracted array |
| INL predicted from test-mode currents against the sweep (LSB) | at most 0.1 | 0.0007 | met, extracted array |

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

The project's own rows are given below, from the same run. The mid-sine
mode rows run at tt and ss_hot only, to hold CI's time (design note 8.7).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Array and bias rejection at 1.08 and 1.32 V (dB) | at least 40 | | 52.10, 58.62 | 48.66, 49.36 | |
| T0 above its vdss, full scale (mV) | at least 20 | 43.8 | 30.7 | 38.3 | 65.5 |
| T1 above its vdss, full scale (mV) | at least 20 | 259.9 | 150.4 | 35.5 | 326.9 |
| Model and transistors agree on the circuit's own spur (dB) | at most 3 | 1.14 | 0.35 | 0.07 | 0.27 |
| Hand-off, 19 cells switching against 1, driver bench (ps) | -5 to 5 | -0.36 | -1.21 | 0.76 | 0.23 |
| Standby, analog blocks, all three supplies, clock running (mW) | at most 0.8 | 0.700 | | | |
| Standby wake-up, error 2 us after release (LSB) | at most 0.5 | 0.031 | 0.056 | 0.263 | 0.302 |
| Standby entry and exit mid-sine, step against the sine's own | at most 1 | 0.857 | | 0.836 | |
| Standby, latch pairs at opposite rails after exit (fraction of supply) | at least 0.95 | 0.99986 | | 0.99999 | |
| Standby, vb0 kick on exit (mV) | at most 30 | 20.1 | | 26.0 | |
| Power-down, all three supplies, clock stopped (uA) | at most 5 at tt, 100 at every corner | 3.65 | 0.74 | 2.20 | 48.28 |
| Power-down, undefined latch nodes | 0 | 0 | 0 | 0 | 0 |
| Power-down wake-up, error 10 us after release (LSB) | at most 0.5 | 0.00018 | 0.00023 | 0.00025 | 0.00011 |
| Power-down, array and bias avdd current (uA) | at most 100 | 1.55 | 0.12 | 0.97 | 23.99 |
| Power-down entry and exit mid-sine, step against the sine's own | at most 1 | 0.766 | | 0.684 | |
| Power-down mid-sine, undefined latch nodes, clock stopped and after exit | 0 | 0, 0 | | 0, 0 | |

With the routed decoder's 0.1035 mW the whole macro draws about 0.80 mW
in standby at tt, against the 1 mW budget. The power-down rows hold the
clock stopped low. With the clock left running in power-down the routed
decoder's free clock draws about 93 uA at tt and the macro about 100 uA
(datasheet section 11.1).

The drawn array's own configuration, `signoff/cs_array.toml`, passes DRC
and LVS. The five planted faults are each caught: a thermometer off by one
(decoder bench), the reference cascode drawn at unit width (full_scale), a
missing via under the switch gates (LVS), the switch-gate pull-ups drawn at
a tenth of their width, which moves the driver bench's hand-off of 19 cells
against 1 from 0.76 to 6.77 ps at ss_hot, past the 5 ps of the project row
driver_handoff, and the vswl follower's gate left on avdd, which makes
array and bias draw far more than 100 uA in power-down
(powerdown_bias_current).

The same run prints the figures below, which are not rows. The circuit's
own largest spur is the record less the ideal code table after a fitted
gain and delay. It is the third harmonic at every corner on both sides
(design note 1.20). The noise figure is an estimate from .noise, because
ngspice has no periodic noise analysis.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| circuit's own largest spur, bin 41, transistors (dBc) | -64.60 | -61.86 | -62.19 | -65.42 |
| circuit's own largest spur, bin 41, model (dBc) | -63.46 | -61.52 | -62.26 | -65.15 |
| feedthrough charge per unary edge, model fit (fC) | 0.17 | 0.72 | 0.63 | 0.34 |
| hand-off, 19 cells against 1, model fit (ps) | -1.26 | 0.26 | 0.68 | -3.01 |
| output noise density, estimate (nV/rtHz) | 2.24 | 2.15 | 2.28 | 2.34 |
| ON switch above its vdss (mV) | 127.3 | 211.1 | 94.9 | 19.2 |
| vswl peak-to-peak over the sine at bias_gen, at the farthest driver (mV) | 20.8, 22.4 | 21.3, 22.0 | 21.3, 22.7 | 15.0, 17.8 |

The routed decoder takes 204 cells and 3560 um2, with two of the kit's
clock gates, and draws 0.396 mW at the fast corner at OpenSTA's default
activity (flow bench, same run).

`make linearity300` ran the linearity bench over 300 mismatch samples at
tt on commit 665235f, before the vb1 change of design note 1.23, in 45 CPU
minutes. No sample was refused by the bench's checks, and the worst figures
were 0.295 LSB of INL (sample 112), 0.223 LSB of DNL (sample 96) and 0.0007
LSB of prediction error (sample 53). The model's curves
(`make model-frequency`, `make model-mismatch`) are in the datasheet.

`signoff/pending` holds no row of the specification, no part and no
budget. The crossing runs, the start-up runs, the 300-sample linearity run
and the supply feedforward's review are recorded in `doc/design_review.rst`,
and each design failure in `doc/design_notes.rst`.

The whole `.ci/run` took 40.8 minutes on eight cores and 172.9 CPU minutes
on 9b83517, while other simulations shared the machine, and 27.4 minutes
and 153.5 CPU minutes on a clean clone of 08392d8 with the machine to
itself (user and system time of the run and every process under it,
printed by the run itself). Both are within the 200 CPU minutes that the
project allows CI, though above the 150 that would leave room for the
drawn blocks to come. Release 0.4's run took 497.7. The run of 08392d8
read every row's figure exactly as the run of 9b83517. The table gives each
bench's runs in that second run, summed over its corners and samples, as
wall minutes from the file times of its run folders. signoff reports no
CPU time per run, but each run is one single-threaded ngspice process and
no more ran than there are cores, so these stand close to the CPU time.
They add up to 143.2 of the run's 153.5 CPU minutes, the rest being the
build, the tests, the array's own configuration and the planted faults.

| Bench | Runs | Minutes |
|---|---|---|
| sfdr (sine, then the model's fits) | 4 | 92.5 |
| linearity | 34 | 12.0 |
| psrr | 4 | 10.9 |
| standby | 2 | 7.0 |
| driver | 4 | 5.4 |
| powerdown_current | 4 | 5.2 |
| powerdown_sine | 2 | 4.9 |
| flow | 1 | 2.5 |
| standby_wake, powerdown_wake | 8 | 1.7 |
| zout, psrr_ac, logic | 9 | 1.0 |
| planted faults, the four of this configuration | 4 | 4.3 |

Measured alone, one sfdr sine takes 9.7 CPU-minutes at tt and the model's
5 ps switching fit about 14, so the fit is now the larger part of the
bench (design notes 4.13 and 4.15).

The spectrum of the tt run is shown below, drawn by
`benches/sfdr_post.py --plot` from that run's trace. Its largest spurs are
those of the 8-bit code table itself, whose ideal SFDR is 62.60 dBc.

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
