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
| bias_gen | `spice/bias_gen.spice` | wide-swing reference of two unit T0s, vb1 from a narrow cascode diode, a supply feedforward into vb0, vswl from an NMOS follower over a 338 uA sink, MOS decoupling, and shunts that turn it off in power-down |
| sw_driver | `spice/sw_driver.spice` | falling-edge master latch on vddl, slave on avdd, timed-release output stage between avdd and vswl, park devices that hold both switch gates at avss in standby and power-down |
| clk_tree | `spice/clk_tree.spice` | avdd receiver and a balanced two-level tree of inverters to the 19 latches, all on avdd, held low in power-down |
| mode_ctl | `spice/mode_ctl.spice` | level shifts of the standby and power-down requests from vdd to avdd, and their buffers |
| decoder | `rtl/decoder.sv`, `spice/decoder.spice`, `flow/` | input and output registers, two's complement input, 4-to-15 thermometer, test-mode select, standby and power-down sequencing, run in ngspice through d_cosim and Verilator, and routed by the PDK's stock OpenROAD flow |
| top level | `spice/dac_top.spice` | the blocks joined with estimated wire loads (`cparasitic`) outside the drawn array, and the vswl rail's resistance along the driver row (`Rparasitic`) |

Three pins set the data format and the modes, each registered by the
decoder at the rising clock edge. `twos_complement` reads d[7:0] as two's
complement. `standby` parks every switch pair with both gates at avss while
the bias stays up, for a wake-up of about 2 us. `power_down` also turns the
bias, the switch rail and the clock tree off, for leakage only and a
wake-up of about 4 us. The datasheet's section 11 gives their sequence,
currents and wake-up times.

The array alone is drawn. `layout/cs_array.py` places the kit's PCells with
klayout.db: a 16 x 16 matrix of unit T0s (240 unary, 15 binary, one spare
tied off) in a ring of dummies, each unary cell in four point-symmetric
groups about the centre and the binary units at the centre, with T1, T2 and
T3 of each cell in a band above and outp and outn as mirrored buses of equal
length. The array measures 138.96 x 187.90 um (26110 um2, printed by
`make layout`). Magic extracts it for capacitance, and
`layout/merge_fingers.py` writes each group of parallel fingers as one
device, which signoff matches against the schematic. Every whole-DAC row
runs on that extracted array.

![cs_array layout](doc/cs_array_layout.png)

## 2. Results

Every figure below was made by `signoff run` on both configurations inside
`.ci/run`, on a clean clone of commit 742b804 with an empty HOME. Both ended
SIGNOFF PASS. The array in these runs is the drawn one, extracted for
capacitance, and the other blocks are schematics with estimated wire loads.
signoff labels such a row "on the schematic" because some of its blocks
are. The table gives the rows of the specification at each corner (tt;
ss_cold is ss, 1.08 V, -40 C; ss_hot is ss, 1.08 V, 125 C; ff_hot is ff,
1.32 V, 125 C). The model column gives the model bench's figure of the same
row at the four corners, in the same order.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Model | Status |
|---|---|---|---|---|---|---|---|
| SFDR, 45.3 MHz, 200 MS/s (dBc) | at least 50 | 61.82 | 60.68 | 61.46 | 62.45 | 60.71, 59.63, 60.41, 61.92 | met, extracted array |
| SFDR stretch (dBc) | at least 56 | 61.82 | 60.68 | 61.46 | 62.45 | 60.71, 59.63, 60.41, 61.92 | met, extracted array |
| Model and transistors agree on SFDR (dB) | at most 3 | 1.12 | 1.05 | 1.05 | 0.53 | | met, model against extracted array |
| Power, full-scale sine, load included (mW) | at most 14 | 6.89 | | | | not modelled | met, extracted array |
| Unary cell output impedance at 100 MHz (kohm) | at least 40 | 486.6 | 761.5 | 292.2 | 182.1 | not modelled | met, extracted array, both configurations |
| avdd tone rejection, 10 MHz (dB) | at least 40 | 53.43 | 51.78 | 48.30 | 48.26 | not modelled | met, extracted array |
| Latch supply spur, stretch (dBFS) | at most -60 | -64.33 | -64.78 | -64.31 | -64.13 | not modelled | met, extracted array |
| Output swing per side, codes 0 to 255 (mA) | 4.75 to 5.25 | 4.952 | 4.867 | 4.946 | 5.114 | not modelled | met, extracted array (project row) |

The linearity rows are judged at tt over 30 fixed-seed mismatch samples.

| Row | Limit | Worst of 30 | Status |
|---|---|---|---|
| \|INL\|, untrimmed (LSB) | at most 0.75 | 0.214 (sample 10) | met, extracted array |
| \|DNL\|, untrimmed (LSB) | at most 0.5 | 0.192 (sample 25) | met, extracted array |
| INL predicted from test-mode currents against the sweep (LSB) | at most 0.1 | 0.0007 | met, extracted array |

The decoder's rows stand at one corner. The flow times the slow and fast
corners of the standard cells, each alone with a 5 % derate.

| Row | Limit | Figure | Status |
|---|---|---|---|
| Decoder bench failures | 0 | 0 | met |
| Unknown outputs after reset, Icarus | 0 | 0 | met |
| Routed decoder, violations | 0 | 0 | met |
| Worst setup slack (ns) | at least 0 | 1.09 (slow corner) | met |
| Worst hold slack (ns) | at least 0 | 0.167 (fast corner) | met |

The project's row psrr_ac_supply_range holds the array and bias at 40 dB at
ss_cold and ss_hot with avdd at 1.08 and 1.32 V. It reads 52.41 and
57.34 dB at ss_cold and 48.55 and 49.30 dB at ss_hot. The drawn array's own
configuration, `signoff/cs_array.toml`, passes DRC and LVS. The four planted
faults are each caught: a thermometer off by one (decoder bench), the
reference cascode drawn at unit width (full_scale), a missing via under the
switch gates (LVS), and the switch-gate pull-ups drawn at a tenth of their
width, which moves the model's hand-off between 19 cells and 1 from -1.0 to
-19.7 ps at tt, past its 5 ps budget (`make model-budget`).

The same runs print the figures below, which are not rows. The circuit's own
largest spur is the record less the ideal code table after a fitted gain
and delay. It is the third harmonic at every corner on both sides
(design note 1.20). The model's fitted figures are explained in the
datasheet's section on the model. Its noise figure is an estimate from
.noise, because ngspice has no periodic noise analysis.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| circuit's own largest spur, bin 41, transistors (dBc) | -64.19 | -62.88 | -63.87 | -65.22 |
| circuit's own largest spur, bin 41, model (dBc) | -62.97 | -61.69 | -62.47 | -64.40 |
| feedthrough charge per unary edge, model fit (fC) | 0.12 | 0.17 | 0.10 | 0.28 |
| hand-off, 19 cells against 1, model fit (ps) | -1.01 | 1.64 | 1.39 | -2.57 |
| output noise density, estimate (nV/rtHz) | 2.26 | 2.18 | 2.28 | 2.33 |
| T0 above its VDSAT, full scale (mV) | 88.5 | 101.9 | 33.4 | 48.7 |
| T1 above its VDSAT (mV) | 213.2 | 77.1 | 40.9 | 344.9 |
| ON switch above its VDSAT (mV) | 127.5 | 211.2 | 94.8 | 19.0 |

The routed decoder takes 163 cells and 2845 um2 and draws 0.646 mW at the
fast corner at OpenSTA's default activity (flow bench, same run).

`make linearity300` ran the linearity bench over 300 mismatch samples at
tt on commit 665235f, whose circuits are those of this run, extracted array,
in 45 CPU minutes. No sample was refused by the bench's checks, and the
worst figures were 0.295 LSB of INL (sample 112), 0.223 LSB of DNL
(sample 96) and 0.0007 LSB of prediction error (sample 53). The model's
curves (`make model-frequency`, `make model-mismatch`) are in the datasheet.

`signoff/pending` holds no row and no part. The crossing runs, the
start-up runs, the 300-sample linearity run and the supply feedforward's
review are recorded in `doc/design_review.rst`, and each design failure in
`doc/design_notes.rst`.

The whole `.ci/run` took 26.2 minutes on eight cores and 126 CPU minutes
(user and system time of the run and every process under it). The table
gives the time of each bench's runs, summed over its corners and samples,
from the file times of the run folders of the same CI run. These are wall
times of single-threaded ngspice runs, and the machine ran more processes
than it has cores for part of the run, so they read somewhat above the CPU
time. The model bench's two processes are counted apart.

| Bench | Runs | Minutes |
|---|---|---|
| sfdr | 4 | 26.0 |
| latch_supply | 4 | 34.2 |
| model, transistor sine | 4 | 34.5 |
| model, block fits | 4 | 27.3 |
| psrr | 4 | 8.7 |
| linearity | 34 | 5.8 |
| zout, both configurations | 8 | 0.5 |
| psrr_ac | 4 | 0.1 |
| logic | 1 | 0.2 |
| flow | 1 | 1.4 |
| planted faults, all four | 4 | 10.0 (wall time of the fault checks) |

The spectrum of the tt run is shown below. Its largest spurs are those of the
8-bit code table itself, whose ideal SFDR is 62.60 dBc. The plot was written
by `benches/sfdr_post.py --plot` from the trace of that run.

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
decoder, draws and extracts the array, runs the main job, the SFDR bench at
typical, and writes its spectrum to `build/sfdr_spectrum.png`. The second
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
is `signoff run signoff/yarstep.toml` and `signoff run signoff/cs_array.toml`,
and `.ci/run` does everything that CI does. Figures not yet met, and parts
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
| `make layout-png` | the picture of the array in `doc/cs_array_layout.png` |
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
| `layout/` | the array's layout script and the finger merge of its extracted netlist |
| `rtl/` | decoder, its d_cosim wrapper, its self-checking bench and reset test |
| `flow/` | the decoder's OpenROAD flow script, settings and constraints |
| `benches/` | ngspice decks, command benches (linearity, model), their post-processing scripts, and the configurations of runs outside CI |
| `yarstep/` | spectrum, code table, linearity, tone, the model and the tester tool |
| `tests/` | pytest tests; `tests/cases/` holds inputs written for them, `tests/faults/` the planted faults |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, tester procedure, design review record, design notes and plots |
