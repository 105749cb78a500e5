# ==============================================================================
# psrr_curve.py  Supply rejection and its paths over frequency
# ==============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from yarstep import array_bench  # noqa: E402

DECK       = ROOT / "benches" / "psrr_ac.spice"
SWEEP      = "ac dec 20 100k 100meg"
ROW_HZ     = 10e6
LIMIT_DB   = 40
CELLS      = array_bench.CELLS
REPORT_HZ  = [100e3, 1e6, 2e6, 10e6, 20e6, 45e6, 100e6]
PATHS      = ["stack", "vb0", "feedforward", "vb0_other", "vb1"]
NODES      = ["vb0", "vb1", "vy", "inverted"]
SOURCE_CAP = "0.1p"


class CurveError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise CurveError(f"{name} is not set")
    return value


# ---------------------------------------------------------------- deck
def circuit(header, netlist):
    """psrr_ac's circuit with the blocks from signoff, so the curve holds
    exactly what that bench judges at 10 MHz."""
    lines = DECK.read_text().splitlines()
    body = array_bench.outside_control(lines[1:])
    kept = [lines[0], f".include {header}", f".include {netlist}"]
    kept += [line for line in body if not line.strip().lower().startswith((".include", ".end"))]
    if not any(line.startswith("Xarr ") for line in kept) or not any(line.startswith("Rref ") for line in kept):
        raise CurveError(f"cannot read the circuit of {DECK}")
    return kept


def alone():
    """A second array on its own loads, every cell to outp, its vb0 and vb1
    held at the bias's DC level with no tone, and an injection source on each.
    Its output with avdd's tone is the stack and load path alone, and with
    an injection it is the array's transfer from that bias line."""
    # Unity followers keep the copy off the bias lines, and 1 kohm with 1 F
    # holds the tone off with no DC drop from the gates' leakage.
    lines = [
        "",
        "* ---------------------------------------------------------------- array alone",
        "Ecopy0   vb0_copy  0          vb0 0 1",
        "Rstill0  vb0_copy  vb0_still  1k",
        "Cstill0  vb0_still 0          1",
        "Ecopy1   vb1_copy  0          vb1 0 1",
        "Rstill1  vb1_copy  vb1_still  1k",
        "Cstill1  vb1_still 0          1",
        "Vinject0 vb0_alone vb0_still  dc 0 ac 0",
        "Vinject1 vb1_alone vb1_still  dc 0 ac 0",
        "Rlpa     avdd      outp_alone 50",
        "Rlna     avdd      outn_alone 50",
        "Cpadpa   outp_alone 0         0.25p",
        "Cpadna   outn_alone 0         0.25p",
        "* current probe of vb0, for the impedance that the feedforward drives",
        "Iprobe   0         vb0        dc 0 ac 0",
    ]
    for k in range(CELLS):
        lines += [f"Rpa{k} avdd swpa{k} 500", f"Rna{k} vswl swna{k} 500"]
    gates = " ".join(f"swpa{k}" for k in range(CELLS)) + " " + " ".join(f"swna{k}" for k in range(CELLS))
    lines.append(f"Xalone outp_alone outn_alone vb0_alone vb1_alone {gates} 0 cs_array")
    return lines


def run_lines(name, avdd, inject0, inject1, probe):
    return [
        f"alter vavdd acmag = {avdd}",
        f"alter vinject0 acmag = {inject0}",
        f"alter vinject1 acmag = {inject1}",
        f"alter iprobe acmag = {probe}",
        SWEEP,
        "let hz = real(frequency)",
        "let whole_re = real(v(outp) - v(outn))",
        "let whole_im = imag(v(outp) - v(outn))",
        "let alone_re = real(v(outp_alone) - v(outn_alone))",
        "let alone_im = imag(v(outp_alone) - v(outn_alone))",
        "let vb0_re = real(v(vb0))",
        "let vb0_im = imag(v(vb0))",
        "let vb1_re = real(v(vb1))",
        "let vb1_im = imag(v(vb1))",
        "let vy_re = real(v(xarr.vy4))",
        "let vy_im = imag(v(xarr.vy4))",
        "let inverted_re = real(v(xbias.inverted))",
        "let inverted_im = imag(v(xbias.inverted))",
        # The MIM's series 55 mohm carries the injected current.
        "let injected_re = real((v(xbias.inverted) - v(xbias.xcinject.1)) / 0.055)",
        "let injected_im = imag((v(xbias.inverted) - v(xbias.xcinject.1)) / 0.055)",
        f"wrdata {name}.txt hz whole_re whole_im alone_re alone_im vb0_re vb0_im vb1_re vb1_im "
        "vy_re vy_im inverted_re inverted_im injected_re injected_im",
    ]


def curve_deck(header, netlist):
    body = ["op"]
    body += run_lines("tone", 1, 0, 0, 0)
    body += run_lines("from_vb0", 0, 1, 0, 0)
    body += run_lines("from_vb1", 0, 0, 1, 0)
    body += run_lines("vb0_impedance", 0, 0, 0, 1)
    return "\n".join(circuit(header, netlist) + alone() + array_bench.control(body))


def source_deck(header, netlist, resistances):
    """psrr_ac at 10 MHz with iref's source resistance and 0.1 pF returned
    to avdd, as a PMOS mirror's output would be, for each resistance."""
    lines = []
    for line in circuit(header, netlist):
        if line.startswith("Rref "):
            line = f"Rref   iref  avdd  {resistances[0]:.6g}"
            lines += [line, f"Cref   iref  avdd  {SOURCE_CAP}"]
        else:
            lines.append(line)
    body = []
    for resistance in resistances:
        body += [
            f"alter rref resistance = {resistance:.6g}",
            "op",
            "let iref_v = v(iref)",
            "let full_scale_ma = 1000 * (v(outn) - v(outp)) / 50",
            f"echo source_point {resistance:.6g} $&iref_v $&full_scale_ma",
            f"ac lin 1 {ROW_HZ:g} {ROW_HZ:g}",
            "let rejection_db = -20 * log10(mag(v(outp) - v(outn)) / mag(v(avdd)))",
            "echo source_rejection $&rejection_db",
        ]
    return "\n".join(lines + array_bench.control(body))


# ---------------------------------------------------------------- reading
COLUMNS = ["hz", "whole_re", "whole_im", "alone_re", "alone_im", "vb0_re", "vb0_im", "vb1_re", "vb1_im",
           "vy_re", "vy_im", "inverted_re", "inverted_im", "injected_re", "injected_im"]


def read_run(path):
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no such simulation output")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    # wrdata puts the sweep's own scale first
    if not lines or lines[0] != ["frequency"] + COLUMNS:
        raise CurveError(f"{path}: not the columns frequency {' '.join(COLUMNS)}")
    try:
        table = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError:
        raise CurveError(f"{path}: a row that is not numbers") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(COLUMNS) + 1 or not np.all(np.isfinite(table)):
        raise CurveError(f"{path}: a ragged, short or non-finite table")
    if not np.allclose(table[:, 0], table[:, 1]):
        raise CurveError(f"{path}: the scale and hz columns differ")
    table = table[:, 1:]
    run = {"hz": table[:, 0]}
    for index in range(1, len(COLUMNS), 2):
        run[COLUMNS[index][:-3]] = table[:, index] + 1j * table[:, index + 1]
    return run


def paths(tone, from_vb0, from_vb1, vb0_impedance):
    """Rejection and each path's share of the output, per volt on avdd.

    The whole output is the array alone (stack and loads) plus its transfer
    from vb0 and vb1 times their tone. The feedforward's part of the vb0
    tone is the injected current times vb0's impedance, which the 0.73 pF
    branch itself loads by under 1 %.
    """
    frequency = tone["hz"]
    for other in (from_vb0, from_vb1, vb0_impedance):
        if not np.allclose(other["hz"], frequency):
            raise CurveError("the four runs are not at the same frequencies")

    whole = tone["whole"]
    if np.any(np.abs(whole) == 0):
        raise CurveError("no output at some frequency")
    transfer0 = from_vb0["alone"]
    transfer1 = from_vb1["alone"]
    feedforward_vb0 = vb0_impedance["vb0"] * tone["injected"]
    share = {
        "stack": tone["alone"],
        "vb0": transfer0 * tone["vb0"],
        "vb1": transfer1 * tone["vb1"],
        "feedforward": transfer0 * feedforward_vb0,
        "vb0_other": transfer0 * (tone["vb0"] - feedforward_vb0),
    }
    closure = np.abs(whole - share["stack"] - share["vb0"] - share["vb1"]) / np.abs(whole)
    return {
        "hz": frequency,
        "rejection_db": -20 * np.log10(np.abs(whole)),
        "share": share,
        "nodes": {name: np.abs(tone[name]) for name in NODES},
        "closure": closure,
    }


def at(frequency, values, target):
    return values[int(np.argmin(np.abs(np.log(frequency / target))))]


# ---------------------------------------------------------------- runs
def run_curve(folder, header, netlist):
    for name in ("tone", "from_vb0", "from_vb1", "vb0_impedance"):
        array_bench.remove(str(folder), f"{name}.txt")
    array_bench.simulate(str(folder), "psrr_curve", curve_deck(header, netlist))
    result = paths(*(read_run(folder / f"{name}.txt") for name in ("tone", "from_vb0", "from_vb1", "vb0_impedance")))

    frequency = result["hz"]
    columns = [frequency, result["rejection_db"]]
    columns += [20 * np.log10(np.abs(result["share"][name])) for name in PATHS]
    columns += [result["nodes"][name] for name in NODES]
    header_line = ("frequency_hz rejection_db " + " ".join(f"{name}_db" for name in PATHS) + " "
                   + " ".join(f"{name}_gain" for name in NODES))
    np.savetxt(folder / "psrr_curve.txt", np.column_stack(columns), header=header_line)

    band = (frequency >= 1e6 * 0.999) & (frequency <= 100e6 * 1.001)
    figures = [("rejection_db", at(frequency, result["rejection_db"], ROW_HZ)),
               ("least_rejection_db", float(np.min(result["rejection_db"][band]))),
               ("least_rejection_mhz", float(frequency[band][np.argmin(result["rejection_db"][band])] / 1e6)),
               ("path_closure_pct", float(100 * np.max(result["closure"])))]
    for target in REPORT_HZ:
        figures.append((f"rejection_{target / 1e6:g}".replace(".", "p") + "mhz_db",
                        at(frequency, result["rejection_db"], target)))
    (folder / "psrr_paths.md").write_text(path_table(result))
    return figures


def path_table(result):
    """Each path's level and the rejection without it, in dB below the tone."""
    frequency = result["hz"]
    lines = ["| MHz | rejection | " + " | ".join(PATHS) + " | " + " | ".join(f"without {name}" for name in PATHS)
             + " |", "|---" * (2 + 2 * len(PATHS)) + "|"]
    for target in REPORT_HZ:
        index = int(np.argmin(np.abs(np.log(frequency / target))))
        total = result["rejection_db"][index]
        levels = [-20 * np.log10(np.abs(result["share"][name][index])) for name in PATHS]
        # the output's phasor is the sum of the shares, so a share is taken out by subtraction
        output = sum(result["share"][name][index] for name in ("stack", "vb0", "vb1"))
        without = [-20 * np.log10(np.abs(output - result["share"][name][index])) for name in PATHS]
        lines.append(f"| {frequency[index] / 1e6:.3g} | {total:.2f} | " + " | ".join(f"{level:.2f}" for level in levels)
                     + " | " + " | ".join(f"{level:.2f}" for level in without) + " |")
    return "\n".join(lines) + "\n"


def read_source(log, resistances):
    """Pin voltage, full scale and rejection for each resistance, from the
    echo lines of the run's log in order."""
    points = re.findall(r"^source_point\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log, re.MULTILINE)
    rejections = re.findall(r"^source_rejection\s+(\S+)\s*$", log, re.MULTILINE)
    if len(points) != len(resistances) or len(rejections) != len(resistances):
        raise CurveError(f"{len(points)} operating points and {len(rejections)} rejections "
                         f"for {len(resistances)} resistances")
    figures = []
    for resistance, point, rejection in zip(resistances, points, rejections):
        if abs(float(point[0]) - resistance) > 1e-6 * resistance:
            raise CurveError(f"the run's resistance {point[0]} is not {resistance:g}")
        label = f"{resistance / 1e3:g}k"
        figures += [(f"rejection_{label}_db", float(rejection)),
                    (f"iref_{label}_v", float(point[1])),
                    (f"full_scale_{label}_ma", float(point[2]))]
    return figures


def run_source(folder, header, netlist, resistances):
    log = array_bench.simulate(str(folder), "psrr_source", source_deck(header, netlist, resistances))
    return read_source(log, resistances)


# ---------------------------------------------------------------- plot
def plot(run_folder, corners, path, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 3.8))
    for corner in corners:
        source = run_folder / "spec" / "psrr_curve" / corner / "psrr_curve.txt"
        if not source.is_file():
            raise CurveError(f"no curve at {corner} in {run_folder}")
        table = np.loadtxt(source, ndmin=2)
        axes.semilogx(table[:, 0] / 1e6, table[:, 1], linewidth=1.2, label=corner)
    axes.axhline(LIMIT_DB, color="black", linestyle="--", linewidth=0.8, label=f"row, {LIMIT_DB} dB at 10 MHz")
    axes.axvline(ROW_HZ / 1e6, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("avdd rejection (dB)")
    axes.set_title("\n".join(filter(None, ["avdd to differential output at full scale, psrr_curve bench", label])),
                   fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the avdd rejection of array and bias, or plot a run of it")
    parser.add_argument("--source-ohm", help="comma-separated iref source resistances returned to avdd")
    parser.add_argument("--plot", nargs=2, metavar=("RUN", "PNG"), type=Path,
                        help="plot the curves of a signoff sim run into PNG")
    parser.add_argument("--corners", default="tt,ss_cold,ss_hot,ff_hot")
    parser.add_argument("--label", default="", help="words that name the run")
    arguments = parser.parse_args(argv)

    try:
        if arguments.plot:
            plot(arguments.plot[0], arguments.corners.split(","), arguments.plot[1], arguments.label)
            return
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        if arguments.source_ohm:
            resistances = [float(value) for value in arguments.source_ohm.split(",")]
            figures = run_source(folder, header, netlist, resistances)
        else:
            figures = run_curve(folder, header, netlist)
    except (CurveError, array_bench.SimulationError, ValueError, OSError) as error:
        sys.exit(f"psrr_curve: {error}")
    for name, value in figures:
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
