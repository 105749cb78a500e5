# ==============================================================================
# zout_sweep.py  Unary cell output impedance from 1 MHz to 1 GHz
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

DECK = ROOT / "benches" / "zout.spice"
UNARY_CELLS = range(4, 19)
ROW_HZ = 100e6
LIMIT_KOHM = 40


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"zout_sweep: {name} is not set")
    return value


# ---------------------------------------------------------------- deck
def circuit(header, netlist):
    """The zout bench's circuit, its own control section and block
    includes replaced, so the sweep holds exactly what that row judges."""
    lines = DECK.read_text().splitlines()
    try:
        body = array_bench.outside_control(lines[1:])
    except array_bench.SimulationError:
        sys.exit(f"zout_sweep: cannot read the circuit of {DECK}")
    kept = [lines[0], f".include {header}", f".include {netlist}"]
    kept += [line for line in body if not line.strip().lower().startswith((".include", ".end"))]
    if len(kept) < 10:
        sys.exit(f"zout_sweep: cannot read the circuit of {DECK}")
    return kept


def deck(header, netlist):
    cells = " ".join(str(cell) for cell in UNARY_CELLS)
    return "\n".join(circuit(header, netlist) + [
        ".control",
        "set wr_singlescale",
        "op",
        "ac dec 20 1meg 1g",
        "let yr = real(-i(voutp))",
        "let yi = imag(-i(voutp))",
        "wrdata admittance_all.txt yr yi",
        f"foreach cell {cells}",
        "  alterparam flip = $cell",
        "  reset",
        "  ac dec 20 1meg 1g",
        "  let yr = real(-i(voutp))",
        "  let yi = imag(-i(voutp))",
        "  wrdata admittance_$cell yr yi",
        "end",
        ".endc",
        ".end",
        "",
    ])


def read_admittance(path):
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 3 or not np.all(np.isfinite(table)):
        sys.exit(f"zout_sweep: {path} is not frequency, real and imaginary admittance")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def least_cell(frequency, all_to_outp, flipped):
    """The cell of least Zout at 100 MHz, its Zout in kohm at every
    frequency, and the index of 100 MHz. 1/Zout is the change of outp's
    admittance when that cell alone moves to outn."""
    row = int(np.argmin(np.abs(np.log(np.asarray(frequency) / ROW_HZ))))
    impedance = {cell: 1e-3 / np.abs(all_to_outp - admittance) for cell, admittance in flipped.items()}
    least = min(impedance, key=lambda cell: impedance[cell][row])
    return least, impedance[least], row


# ---------------------------------------------------------------- run
def run():
    folder = Path(environment("SIGNOFF_DIR"))
    try:
        array_bench.simulate(str(folder), "zout_sweep",
                             deck(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")))
    except array_bench.SimulationError as error:
        sys.exit(f"zout_sweep: {error}")

    frequency, all_to_outp = read_admittance(folder / "admittance_all.txt")
    flipped = {}
    for cell in UNARY_CELLS:
        cell_frequency, flipped[cell] = read_admittance(folder / f"admittance_{cell}")
        if not np.allclose(cell_frequency, frequency):
            sys.exit(f"zout_sweep: cell {cell} was swept at other frequencies")
    least, impedance, row = least_cell(frequency, all_to_outp, flipped)

    np.savetxt(folder / "zout_sweep.txt", np.column_stack([frequency, impedance]),
               header=f"frequency_hz zout_kohm of unary cell {least}")
    print(f"zout_cell = {least}")
    print(f"zout_kohm = {impedance[row]:.4g}")
    print(f"zout_1meg_kohm = {impedance[0]:.4g}")
    print(f"zout_1g_kohm = {impedance[-1]:.4g}")


# ---------------------------------------------------------------- plot
def plot(run_folder, corners, path, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 3.8))
    for corner in corners:
        source = run_folder / "spec" / "zout_sweep" / corner / "zout_sweep.txt"
        if not source.is_file():
            sys.exit(f"zout_sweep: no sweep at {corner} in {run_folder}")
        cell = re.search(r"cell (\d+)", source.read_text().splitlines()[0]).group(1)
        frequency, kohm = np.loadtxt(source, unpack=True)
        axes.loglog(frequency / 1e6, kohm, linewidth=1.2, label=f"{corner} (cell {cell})")
    axes.plot(ROW_HZ / 1e6, LIMIT_KOHM, "v", color="black", label=f"limit, {LIMIT_KOHM} kohm at 100 MHz")
    axes.axvline(ROW_HZ / 1e6, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("Zout (kohm)")
    axes.set_title(f"Zout of the least unary cell, zout_sweep bench, {label}".rstrip(", "), fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="sweep the unary cells' output impedance, or plot a run of it")
    parser.add_argument("--plot", nargs=2, metavar=("RUN", "PNG"), type=Path,
                        help="plot the sweeps of a signoff sim run into PNG")
    parser.add_argument("--corners", default="tt,ss_cold,ss_hot,ff_hot")
    parser.add_argument("--label", default="", help="words that name the run")
    arguments = parser.parse_args()
    if arguments.plot:
        plot(*arguments.plot[:1], arguments.corners.split(","), arguments.plot[1], arguments.label)
    else:
        run()


if __name__ == "__main__":
    main()
