# ==============================================================================
# model.py  Model fits at one corner from block simulations
# ==============================================================================

import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from yarstep import array_bench, linearity, model, record, scripts, spectrum  # noqa: E402

CODES_AC      = [0, 64, 128, 192, 255]
AC_POINTS     = "ac lin 8 25meg 200meg"
NOISE_SWEEP   = "noise v(outp,outn) iacp dec 10 1meg 100meg"
NOISE_BAND    = (1e6, 100e6)
TEST_STATES   = [linearity.CODES + k for k in range(linearity.CELLS + 1)]

# Each step switches a known set of cells: unary counts of 1, 2, 3, 7, 11
# and 15 both ways, most of them about mid-scale as the sine's largest steps
# are, three-cell steps both ways near the top and the bottom, three binary
# cells, all 19 cells both ways, and the major carry 0x7F to 0x80.
SWITCHING_CODES = [0x78, 0x88, 0x78, 0x68, 0x98, 0x68, 0x48, 0xB8, 0x48, 0x28, 0xD8, 0x28, 0x08,
                   0xF8, 0xC8, 0xF8, 0x08, 0x38, 0x08, 0x0F, 0xF0, 0x0F, 0x7F, 0x80, 0x7F, 0x78]

# driver.spice's clock: falling edges cross mid-swing at 3.525 ns + n x 5 ns,
# and data for edge n changes 0.3 ns after the rising edge before it.
DRIVER_CLOCK      = "PULSE(0 {vddl} 1n 50p 50p 2.45n 5n)"
DRIVER_FIRST_EDGE = 3.525e-9
DRIVER_DATA_LEAD  = 2.225e-9
DATA_EDGE         = 0.1e-9

# Budgets of the switching, per unary edge and between 1 and 19 cells
FEEDTHROUGH_BUDGET_FC = 10.0
HANDOFF_BUDGET_PS     = 5.0


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise BenchError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def pad_capacitance():
    """C_PAD of the whole-DAC testbenches, one value for both outputs."""
    found = re.findall(r"^Cpad[pn]\s+out[pn]\s+0\s+(\S+)", (ROOT / "benches" / "dac_core.inc").read_text(),
                       re.MULTILINE)
    values = {spice_number(value) for value in found}
    if len(found) != 2 or len(values) != 1:
        raise BenchError("dac_core.inc does not give one pad capacitance for outp and outn")
    return values.pop()


# ---------------------------------------------------------------- reading wrdata tables
def read_table(path, names):
    """Columns of a wrdata table written with wr_vecnames and
    wr_singlescale, blocks appended. Every row must be numbers."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such simulation output")
    header = None
    rows = []
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1)]
    for number, fields in (item for item in lines if item[1]):
        try:
            values = [float(value) for value in fields]
        except ValueError:
            if header is None:
                header = fields
            elif fields != header:
                raise BenchError(f"{path}:{number}: a block with other columns, or a garbled row") from None
            continue
        if header is None or len(values) != len(header):
            raise BenchError(f"{path}:{number}: a row that does not match the column names")
        rows.append(values)
    if not rows:
        raise BenchError(f"{path}: no rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: a value that is not finite")
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    return {name: table[:, header.index(name)] for name in names}


# ---------------------------------------------------------------- deck files
def inline(path, seen=()):
    """Lines of a deck file with its relative includes put in place and
    $ROOT and $PDK_ROOT written out, as signoff assembles a deck."""
    path = Path(path).resolve()
    if path in seen:
        raise BenchError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        line = line.replace("$ROOT", str(ROOT))
        line = line.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            lines += inline(path.parent / match.group(1), seen + (path,))
        else:
            lines.append(line)
    return lines


# ---------------------------------------------------------------- static fit
def static_currents(folder, header, netlist, first):
    """Cell currents from the test-mode states: each cell alone to outp,
    then all to outn."""
    lines = array_bench.circuit(header, netlist)
    array_bench.remove(folder, "states.txt")
    array_bench.simulate(folder, "static", array_bench.sweep_deck(lines, first, TEST_STATES))
    differential = array_bench.read_states(os.path.join(folder, "states.txt"), TEST_STATES)
    return linearity.cell_currents(differential[-1], differential[:-1])


# ---------------------------------------------------------------- admittance and noise
def admittance_deck(header, netlist, first, pad):
    lines = array_bench.circuit(header, netlist, title="Yarstep output admittance and noise of array and bias",
                                pins=("arrp", "arrn"))
    lines += [
        "",
        "* array currents probed at its pins, pads as in the testbenches",
        "Vprobep outp arrp 0",
        "Vproben outn arrn 0",
        f"Cpadp   outp 0 {pad:.6g}",
        f"Cpadn   outn 0 {pad:.6g}",
        "Iacp    0 outp dc 0 ac 0",
        "Iacn    0 outn dc 0 ac 0",
    ]
    body = ["op", "wrdata acstates.txt all"]
    for inject, (on, off) in enumerate([("iacp", "iacn"), ("iacn", "iacp")]):
        body += [
            f"alter {on} acmag = 1",
            f"alter {off} acmag = 0",
            AC_POINTS,
            "let hz = real(frequency)",
            "let state_index = 0 * hz + $&index",
            f"let inject = 0 * hz + {inject}",
            "let vpr = real(v(outp))",
            "let vpi = imag(v(outp))",
            "let vnr = real(v(outn))",
            "let vni = imag(v(outn))",
            "let ipr = real(i(vprobep))",
            "let ipi = imag(i(vprobep))",
            "let inr = real(i(vproben))",
            "let ini = imag(i(vproben))",
            "wrdata admittance.txt hz state_index inject vpr vpi vnr vni ipr ipi inr ini",
        ]
    body = array_bench.state_loop(CODES_AC, body) + [
        "* noise at full scale, every cell to outp. The test current only names",
        "* an input, which .noise needs an AC value on.",
        "alter iacp acmag = 1",
        "alter iacn acmag = 0",
        f"alter vstate dc = {linearity.CODES - 1}",
        NOISE_SWEEP,
        "setplot previous",
        "wrdata noise.txt onoise_spectrum",
    ]
    return "\n".join(lines + [""] + array_bench.nodesets(first) + array_bench.control(body, append=True))


def read_admittance(path):
    """Each code's admittance of outp and outn, shape (codes, frequencies)."""
    columns = read_table(path, ["hz", "state_index", "inject", "vpr", "vpi", "vnr", "vni",
                                "ipr", "ipi", "inr", "ini"])
    frequencies = np.unique(columns["hz"])
    count = len(CODES_AC) * 2 * frequencies.size
    if columns["hz"].size != count:
        raise BenchError(f"{path}: {columns['hz'].size} rows, not {count}")
    shape = (len(CODES_AC), 2, frequencies.size)
    states = columns["state_index"].reshape(shape)
    injects = columns["inject"].reshape(shape)
    if not (np.array_equal(states[:, 0, 0], CODES_AC) and np.all(injects == np.arange(2)[None, :, None])):
        raise BenchError(f"{path}: the rows are not the codes {CODES_AC} with both injections in order")

    def complex_column(real, imaginary):
        # to (codes, frequencies, injection)
        return (columns[real] + 1j * columns[imaginary]).reshape(shape).transpose(0, 2, 1)

    voltages = np.stack([complex_column("vpr", "vpi"), complex_column("vnr", "vni")], axis=-2)
    currents = np.stack([complex_column("ipr", "ipi"), complex_column("inr", "ini")], axis=-2)
    matrix = model.solve_admittance(voltages, currents)
    return frequencies, matrix[..., 0, 0], matrix[..., 1, 1]


def read_noise(path):
    """Differential output noise density, rms over NOISE_BAND, V/sqrt(Hz)."""
    columns = read_table(path, ["frequency", "onoise_spectrum"])
    frequency, density = columns["frequency"], columns["onoise_spectrum"]
    inside = (frequency >= NOISE_BAND[0] * 0.999) & (frequency <= NOISE_BAND[1] * 1.001)
    if np.count_nonzero(inside) < 3 or np.any(density < 0):
        raise BenchError(f"{path}: no noise spectrum over {NOISE_BAND[0]:.0e} to {NOISE_BAND[1]:.0e} Hz")
    power = np.trapezoid(density[inside] ** 2, frequency[inside])
    return float(np.sqrt(power / (frequency[inside][-1] - frequency[inside][0])))


def admittances(folder, header, netlist, first, pad):
    for stale in ("acstates.txt", "admittance.txt", "noise.txt"):
        array_bench.remove(folder, stale)
    array_bench.simulate(folder, "admittance", admittance_deck(header, netlist, first, pad))
    array_bench.read_states(os.path.join(folder, "acstates.txt"), CODES_AC)
    frequencies, outp, outn = read_admittance(os.path.join(folder, "admittance.txt"))
    units = np.array(CODES_AC, dtype=float)
    sides = (model.fit_admittance(units, frequencies, outp),
             model.fit_admittance(model.FULL_UNITS - units, frequencies, outn))
    return sides, read_noise(os.path.join(folder, "noise.txt"))


# ---------------------------------------------------------------- switching transient
def data_source(cell, levels):
    points = [f"0 {'{vdd}' if levels[0] else '0'}"]
    for edge in range(1, len(levels)):
        if levels[edge] != levels[edge - 1]:
            change = DRIVER_FIRST_EDGE - DRIVER_DATA_LEAD + edge * model.CLOCK_PERIOD
            points.append(f"{change * 1e9:.4g}n {'{vdd}' if levels[edge - 1] else '0'}")
            points.append(f"{(change + DATA_EDGE) * 1e9:.4g}n {'{vdd}' if levels[edge] else '0'}")
    return f"Vd{cell} ds{cell} 0 PWL({' '.join(points)})"


def switching_deck(header, netlist, sequence):
    """driver.spice's clock tree, drivers, array, bias, loads and wire loads,
    with data sources, latch start and control of this bench."""
    lines = inline(ROOT / "benches" / "driver.spice")
    if not any(DRIVER_CLOCK in line for line in lines):
        raise BenchError(f"driver.spice's clock is no longer {DRIVER_CLOCK}")
    kept = []
    skipping = False
    for line in array_bench.outside_control(lines[1:]):
        if line.startswith("+"):
            if not skipping:
                kept.append(line)
            continue
        skipping = bool(re.match(r"^(Vd\d+\s|\.ic\s|\.end\s*$)", line, re.IGNORECASE))
        if not skipping:
            kept.append(line)

    states = np.array([linearity.cell_states(code) for code in sequence])
    sources = [data_source(cell, states[:, cell]) for cell in range(linearity.CELLS)]
    # masters hold the inverse of their data
    starts = [f".ic v(xdriver{cell}.m)={'0' if states[0, cell] else '{vddl}'}" for cell in range(linearity.CELLS)]
    stop = DRIVER_FIRST_EDGE + len(sequence) * model.CLOCK_PERIOD
    control = [
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "save v(clk) v(outp) v(outn) v(avdd) v(vddl)",
        f"tran 5p {stop * 1e9:.4g}n",
        "wrdata switching.txt v(clk) v(outp) v(outn) v(avdd) v(vddl)",
        ".endc",
        ".end",
    ]
    return "\n".join(["Yarstep switching steps for the model's delay and glitch fits",
                      f".include {header}", f".include {netlist}"] + kept + [""] + sources + starts
                     + [""] + control) + "\n"


def switching(folder, header, netlist, sides, pad):
    array_bench.remove(folder, "switching.txt")
    # The 5 ps steps take up to about 18 CPU-minutes at the slow corners, so a
    # loaded machine gets twice that before the run counts as failed.
    array_bench.simulate(folder, "switching", switching_deck(header, netlist, SWITCHING_CODES), timeout=2400)
    columns = read_table(os.path.join(folder, "switching.txt"), ["time", "v(clk)", "v(outp)", "v(outn)",
                                                                  "v(avdd)", "v(vddl)"])
    time = columns["time"]
    sources = DRIVER_FIRST_EDGE + model.CLOCK_PERIOD * np.arange(len(SWITCHING_CODES))
    clock = columns["v(clk)"] - columns["v(vddl)"] / 2
    try:
        edges = np.array([model.crossing_after(time, clock, 0.0, source - 0.1e-9) for source in sources])
        lag = edges - sources
        if np.any(np.abs(lag) > 0.1e-9):
            raise BenchError(f"{folder}/switching.txt: a clock edge {1e12 * np.max(np.abs(lag)):.0f} ps "
                             "away from the source's")
        switched, steps = model.measure_switching(time, columns["v(outp)"], columns["v(outn)"], columns["v(avdd)"],
                                                  SWITCHING_CODES, edges, sides, pad)
    except model.ModelError as error:
        raise BenchError(f"{folder}/switching.txt: {error}") from None
    return switched, float(np.mean(lag)), steps


# ---------------------------------------------------------------- figures
def fit(folder, header, netlist):
    pad = pad_capacitance()
    first = array_bench.first_point(folder, array_bench.circuit(header, netlist))
    currents = static_currents(folder, header, netlist, first)
    sides, noise = admittances(folder, header, netlist, first, pad)
    switched, lag, steps = switching(folder, header, netlist, sides, pad)
    fitted = model.Model(currents=currents, sides=sides, pad=pad, switching=switched, clock_lag=lag,
                         noise={"density_v_rthz": noise})
    return fitted, steps


def fit_figures(fitted):
    glitch = fitted.switching.glitch
    on = np.mean([side.on for side in glitch])
    off = np.mean([side.off for side in glitch])
    # The part of a side's charge that does not change sign with the step's
    # direction, so no choice of delay can take it up.
    feedthrough = max(abs(side.on + side.off) / 2 for side in glitch)
    single = model.handoff(fitted, 1)
    every = model.handoff(fitted, linearity.CELLS)
    return [
        ("glitch_on_fc", 1e15 * on),
        ("glitch_off_fc", 1e15 * off),
        ("glitch_binary_on_fc", 1e15 * np.mean([side.binary_on for side in glitch])),
        ("glitch_binary_off_fc", 1e15 * np.mean([side.binary_off for side in glitch])),
        ("feedthrough_fc_per_unary_edge", 1e15 * feedthrough),
        ("handoff_ps_one", 1e12 * single),
        ("handoff_ps_all", 1e12 * every),
        ("handoff_diff_ps", 1e12 * (every - single)),
        ("level_ps_per_code", 1e12 * fitted.switching.level),
        ("g_unit_ns", 1e9 * np.mean([side.g_unit for side in fitted.sides])),
        ("c_unit_ff", 1e15 * np.mean([side.c_unit for side in fitted.sides])),
        ("noise_estimate_nv_rthz", 1e9 * fitted.noise["density_v_rthz"]),
    ]


FAILURES = (BenchError, array_bench.SimulationError, linearity.StateError, model.ModelError, spectrum.RecordError)


def static_only(folder, header, netlist, save_to):
    first = array_bench.first_point(str(folder), array_bench.circuit(header, netlist))
    currents = static_currents(str(folder), header, netlist, first)
    if save_to:
        save_to.write_text(json.dumps({"currents": list(currents)}, indent=1) + "\n")
    return [("full_scale_ma", 1e3 * currents.sum())]


def budget(folder, header, netlist):
    """The switching fits alone, held to their budgets."""
    pad = pad_capacitance()
    first = array_bench.first_point(str(folder), array_bench.circuit(header, netlist))
    sides, _ = admittances(str(folder), header, netlist, first, pad)
    switched, lag, _ = switching(str(folder), header, netlist, sides, pad)
    fitted = model.Model(currents=np.zeros(linearity.CELLS), sides=sides, pad=pad, switching=switched,
                         clock_lag=lag, noise={"density_v_rthz": 0.0})
    figures = dict(fit_figures(fitted))
    over = []
    if figures["feedthrough_fc_per_unary_edge"] > FEEDTHROUGH_BUDGET_FC:
        over.append(f"feedthrough charge per unary edge {figures['feedthrough_fc_per_unary_edge']:.2f} fC "
                    f"exceeds its budget of {FEEDTHROUGH_BUDGET_FC:g} fC")
    if abs(figures["handoff_diff_ps"]) > HANDOFF_BUDGET_PS:
        over.append(f"hand-off of 19 cells against 1, {figures['handoff_diff_ps']:.2f} ps, "
                    f"exceeds its budget of {HANDOFF_BUDGET_PS:g} ps")
    if over:
        raise BenchError("; ".join(over) + f" (hand-off {figures['handoff_ps_one']:.2f} ps with 1 cell and "
                         f"{figures['handoff_ps_all']:.2f} ps with 19, feedthrough "
                         f"{figures['feedthrough_fc_per_unary_edge']:.2f} fC per unary edge)")
    keep = ["glitch_on_fc", "glitch_off_fc", "feedthrough_fc_per_unary_edge", "handoff_ps_one", "handoff_ps_all",
            "handoff_diff_ps"]
    return [(name, figures[name]) for name in keep]


def report(fitted, steps):
    """The model's figures and its fits, with each switching step printed."""
    modelled = record.model_tone(fitted)
    for step in steps:
        charges = ", ".join(f"{1e15 * charge:.2f}" for charge in step.charges)
        crossing = f"crossing {1e12 * (step.crossing - step.edge):.1f} ps" if step.one_way else "cells move both ways"
        print(f"step 0x{step.before:02X} -> 0x{step.after:02X}: {step.cells} cells, {crossing}, "
              f"charge {charges} fC")
    print("The noise figure is an estimate from .noise of array and bias at full scale, "
          "1 to 100 MHz, because ngspice has no periodic noise analysis.")
    figures = [("model_sfdr_dbc", modelled.result.sfdr_dbc),
               ("model_spur_bin", modelled.result.spur_bin),
               ("model_own_spur_dbc", modelled.own.spur_dbc),
               ("model_own_spur_bin", modelled.own.spur_bin)]
    return modelled, figures + fit_figures(fitted)


def fits_only(folder, header, netlist, save_to):
    fitted, steps = fit(str(folder), header, netlist)
    if save_to:
        model.save(fitted, save_to)
    return report(fitted, steps)[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the model at one corner from block simulations.")
    parser.add_argument("--static-only", action="store_true", help="cell currents alone")
    parser.add_argument("--budget", action="store_true", help="switching fits alone, held to their budgets")
    parser.add_argument("--save", type=Path, help="write the fitted parameters to this JSON file")
    arguments = parser.parse_args(argv)

    # Every figure is printed at the end, so a failure prints none.
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR"))
        if arguments.static_only:
            figures = static_only(folder, header, netlist, arguments.save)
        elif arguments.budget:
            figures = budget(folder, header, netlist)
        else:
            figures = fits_only(folder, header, netlist, arguments.save)
    except FAILURES as error:
        sys.exit(f"model: {error}")
    scripts.print_figures(figures)


if __name__ == "__main__":
    main()
