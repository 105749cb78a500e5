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

## 1. Block diagram

```
 d[7:0] --+   +--------------+ 15 therm  +---------+     +------------------+ swp/swn +--------------+ outp - 50 ohm -+
 test_en  +-->| decoder (SV) +---------->| kit     +---->| sw_driver x19    +-------->| cs_array     |               avdd
 test_sel-+   | reg @ clk ^  | 4 binary  | sg13g2_ |     | latch @ clk v    |  avdd   | 15 unary x16 | outn - 50 ohm -+
 rst_n ------>+--------------+           | buf_1   |     | (vddl), output   |  ..vswl | 4 binary 1-8 | (+ C_PAD each)
 clk ------------------------------------------------->  | stage avdd..vswl |         +------^-------+
              clk_tree (avdd) ------------------------->+------------------+                | vb0 vb1
 iref --------------------------------------------------> bias_gen -- vswl (sink + decap) ---+
```

The blocks are hand-written SPICE subcircuits, one a file, in `spice/`.

| Block | File | Contents |
|---|---|---|
| cs_array | `spice/cs_array.spice`, `layout/cs_array.py` | 15 unary and 4 binary cells, each T0, T1, T2 and T3, every cell its own instances; drawn as a common-centroid matrix |
| bias_gen | `spice/bias_gen.spice` | wide-swing reference of two unit T0s, vb1 from a cascode replica, a supply feedforward into vb0, vswl from an NMOS follower over a 338 uA sink, and MOS decoupling |
| sw_driver | `spice/sw_driver.spice` | falling-edge master latch on vddl, slave on avdd, timed-release output stage between avdd and vswl |
| clk_tree | `spice/clk_tree.spice` | avdd receiver and a balanced two-level tree of inverters to the 19 latches, all on avdd |
| decoder | `rtl/decoder.sv`, `spice/decoder.spice` | input and output registers, 4-to-15 thermometer, test-mode select, run in ngspice through d_cosim and Verilator |
| top level | `spice/dac_top.spice` | the blocks joined with estimated wire loads (`cparasitic`) outside the drawn array |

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

Every figure below comes from the schematic, with estimated wire loads, and
was made by `signoff run signoff/yarstep.toml` inside `.ci/run` on a clean
clone of commit deaf9fd. No layout is drawn yet, so no figure is extracted,
and the model is not built yet. The table gives the rows of the specification
at each corner (tt; ss_cold is ss, 1.08 V, -40 C; ss_hot is ss, 1.08 V,
125 C; ff_hot is ff, 1.32 V, 125 C).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| SFDR, 45.3 MHz, 200 MS/s (dBc) | at least 50 | 61.95 | 60.81 | 61.06 | 62.44 | met, schematic |
| SFDR stretch (dBc) | at least 56 | 61.95 | 60.81 | 61.06 | 62.44 | met, schematic |
| Power, full-scale sine, load included (mW) | at most 14 | 6.62 | | | | met, schematic |
| Unary cell output impedance at 100 MHz (kohm) | at least 40 | 207.4 | 242.2 | 144.8 | 123.5 | met, schematic |
| avdd tone rejection, 10 MHz (dB) | at least 40 | 39.36 | 36.01 | 32.88 | 42.20 | open, schematic |
| Latch supply spur, stretch (dBFS) | at most -60 | -61.52 | -53.21 | -55.72 | -64.06 | missed (stretch), schematic |
| Output swing per side, codes 0 to 255 (mA) | 4.75 to 5.25 | 4.958 | 4.857 | 4.942 | 5.167 | met, schematic (project row) |

The linearity rows are judged at tt over 30 fixed-seed mismatch samples.

| Row | Limit | Worst of 30 | Status |
|---|---|---|---|
| \|INL\|, untrimmed (LSB) | at most 0.75 | 0.280 | met, schematic |
| \|DNL\|, untrimmed (LSB) | at most 0.5 | 0.138 | met, schematic |
| INL predicted from test-mode currents against the sweep (LSB) | at most 0.1 | 0.0008 | met, schematic |

The decoder's self-checking bench finds 0 failures in 4552 checks, and the
Icarus reset test finds 0 unknown outputs. The rows still open, and the parts
not built yet (the layout of the array, the model, the OpenROAD flow, the
tester procedure, the datasheet and three of the planted faults), are listed
in `signoff/pending`. The whole `.ci/run` took 21.3 minutes on eight cores.

The spectrum of the tt run is shown below. Its largest spurs are those of the
8-bit code table itself, whose ideal SFDR is 62.60 dBc. The plot was written
by `benches/sfdr_post.py --plot` from the trace of that run.

![SFDR spectrum at tt](doc/sfdr_spectrum_tt.png)

## 3. Set-up and use

The project needs the sign-off command `signoff`, which is installed on the
machine and is not part of this repository. Its last line is its verdict, and
only `SIGNOFF PASS` is signed off. ngspice 45, Verilator, Icarus Verilog,
Magic, netgen, KLayout's Python module (`$PYTHON_EXE`, by default
`/opt/eda/bin/python3`) and the IHP SG13G2 PDK under `$PDK_ROOT` must also
be present.

On a fresh machine two commands do all the set-up. The first builds the
decoder, draws and extracts the array, runs the main job, the SFDR bench at
typical, and writes its spectrum to `build/sfdr_spectrum.png`. The second
passes the tests.

```
make sfdr
make test
```

Each bench can be run alone at one corner, for example
`signoff sim signoff/yarstep.toml zout --corner ss_hot`. The whole sign-off
is `signoff run signoff/yarstep.toml` and `signoff run signoff/cs_array.toml`,
and `.ci/run` does everything that CI does. Figures not yet met, and parts
not yet built, are listed in `signoff/pending`.

The longer runs are make targets outside CI, each recorded in
`doc/design_review.rst`.

| Target | Runs |
|---|---|
| `make crossings` | driver, zout, psrr_ac and psrr at the crossings of the specification's ranges, into `build/crossings.md` |
| `make startup` | power-up from zero at ss_cold and ff_hot, and once without iref |
| `make linearity300` | the linearity bench over 300 mismatch samples at tt, into `build/linearity300.md` |
| `make layout-png` | the picture of the array in `doc/cs_array_layout.png` |

## 4. Files

| Folder | Contents |
|---|---|
| `spice/` | block subcircuits and the top level |
| `layout/` | the array's layout script and the finger merge of its extracted netlist |
| `rtl/` | decoder, its d_cosim wrapper, its self-checking bench and reset test |
| `benches/` | ngspice decks, their post-processing scripts and the crossing configuration |
| `yarstep/` | spectrum, code table, linearity and tone arithmetic |
| `tests/` | pytest tests; `tests/cases/` holds inputs written for them, `tests/faults/` the planted faults |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | design review record, design notes and plots |
