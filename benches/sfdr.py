# ==============================================================================
# sfdr.py  Whole-DAC sine, then the model's fits at one corner
# ==============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from yarstep import array_bench, record, scripts, spectrum  # noqa: E402

fits = scripts.load("benches/model.py")
post = scripts.load("benches/sfdr_post.py")

DECK = ROOT / "benches" / "sfdr.spice"

# Figures that the deck prints itself, each exactly once
DECK_FIGURES = ["power_mw", "avdd_power_mw", "vddl_power_mw", "vdd_power_mw", "vswl_pp_mv", "vswl_far_pp_mv"]


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- transistor sine
def netlist_holds(netlist, cell):
    return re.search(rf"^\.subckt\s+{cell}\s", Path(netlist).read_text(), re.MULTILINE | re.IGNORECASE)


def kit_cells(netlist):
    """The kit's standard cells, where signoff's netlist lacks the buffer
    that stands for the decoder's output cell."""
    if netlist_holds(netlist, "sg13g2_buf_1"):
        return []
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return [f".include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]


def sine_deck(header, netlist):
    lines = fits.inline(DECK)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + kit_cells(netlist)
                     + lines[1:]) + "\n"


def deck_figures(log, path="sine.log"):
    """The figures that the deck prints, as ngspice's print writes them."""
    values = {}
    for name in DECK_FIGURES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{path}: {len(found)} lines '{name} = ...', not one")
        try:
            value = float(found[0])
        except ValueError:
            raise BenchError(f"{path}: {name} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}: {name} = {found[0]} is not finite")
        values[name] = value
    return values


def transistor_sine(folder, header, netlist, timeout):
    (folder / "sfdr_trace.txt").unlink(missing_ok=True)
    try:
        log = array_bench.simulate(str(folder), "sine", sine_deck(header, netlist), timeout=timeout)
    except array_bench.SimulationError as error:
        raise BenchError(f"the transistor sine: {error}") from None
    try:
        sine = record.read_trace(folder / "sfdr_trace.txt")
    except spectrum.RecordError as error:
        raise BenchError(f"the transistor sine's trace: {error}") from None
    return sine, deck_figures(log, folder / "sine.log")


# ---------------------------------------------------------------- agreement
def agreement(modelled, transistors):
    """The model against the transistor sine at one corner."""
    return [("model_sfdr_error_db", abs(modelled.result.sfdr_dbc - transistors.result.sfdr_dbc)),
            ("model_own_spur_error_db", abs(modelled.own.spur_dbc - transistors.own.spur_dbc))]


def main(argv=None):
    parser = argparse.ArgumentParser(description="The whole DAC's sine, then the model fitted at the same corner.")
    parser.add_argument("--timeout", type=float, default=3600, help="seconds allowed for the transistor sine")
    arguments = parser.parse_args(argv)

    # The sine comes first and the fits after it, one ngspice process at a
    # time. Every figure is printed at the end, so a failure prints none.
    try:
        header = fits.environment("SIGNOFF_HEADER")
        netlist = fits.environment("SIGNOFF_NETLIST")
        folder = Path(fits.environment("SIGNOFF_DIR"))
        sine, printed = transistor_sine(folder, header, netlist, arguments.timeout)
        fitted, steps = fits.fit(str(folder), header, netlist)
        modelled, model_figures = fits.report(fitted, steps)
    except (BenchError,) + fits.FAILURES as error:
        sys.exit(f"sfdr: {error}")

    figures = post.record_figures(sine) + list(printed.items()) + agreement(modelled, sine) + model_figures
    scripts.print_figures(figures)


if __name__ == "__main__":
    main()
