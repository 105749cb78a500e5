#!/usr/bin/env python3
# ==============================================================================
# power.py  Routed decoder's power at the sine's own activity
# ==============================================================================

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from yarstep import codes  # noqa: E402

BUILD = ROOT / "build" / "decoder_power"
FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
RESULTS = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "decoder" / "base"
TYPICAL = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_VERILOG = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
SCOPE = "power_tb/dut"
PERIODS = 4


class PowerError(Exception):
    pass


# ---------------------------------------------------------------- reading
def number(token, what):
    try:
        value = float(token)
    except ValueError:
        raise PowerError(f"{what}: '{token}' is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise PowerError(f"{what}: '{token}' is not a finite power")
    return value


def power_table(report):
    """Internal, switching, leakage and total power in watts of each group of
    report_power, and of the Total row."""
    rows = {}
    for group, internal, switching, leakage, total in re.findall(
            r"^(Sequential|Combinational|Clock|Macro|Pad|Total)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$",
            report, re.M):
        if group in rows:
            raise PowerError(f"report_power has two {group} rows")
        rows[group] = [number(value, f"{group} power") for value in (internal, switching, leakage, total)]
    if "Total" not in rows:
        raise PowerError("no Total row of report_power")
    parts = [name for name in rows if name != "Total"]
    if not parts:
        raise PowerError("report_power has no group rows")
    summed = sum(rows[name][3] for name in parts)
    if abs(summed - rows["Total"][3]) > 1e-3 * rows["Total"][3] + 1e-12:
        raise PowerError(f"the groups add to {summed:.4g} W, not the Total row's {rows['Total'][3]:.4g} W")
    return rows


def annotation(report):
    """Pins annotated from the VCD, and pins left unannotated, from
    report_activity_annotation."""
    found = re.findall(r"^vcd\s+(\d+)\s*$", report, re.M)
    missing = re.findall(r"^unannotated\s+(\d+)\s*$", report, re.M)
    if len(found) != 1 or len(missing) != 1:
        raise PowerError("no single activity annotation count")
    return int(found[0]), int(missing[0])


def toggle_rates(table):
    """Transitions of each input bit per clock over the repeating table."""
    table = [int(code) for code in table]
    count = len(table)
    return [sum(((table[n] ^ table[n - 1]) >> bit) & 1 for n in range(count)) / count for bit in range(8)]


# ---------------------------------------------------------------- runs
def run(command, log, environment=None):
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=BUILD, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment).returncode
    if status != 0:
        tail = log.read_text().splitlines()[-20:]
        raise PowerError(f"{command[0]} exited with {status}, see {log}\n" + "\n".join(tail))
    return log.read_text()


def simulate(table):
    for name in ("6_final.v", "6_final.odb", "6_final.spef"):
        if not (RESULTS / name).is_file():
            raise PowerError(f"no routed decoder: {RESULTS / name} is missing (python3 flow/run.py)")
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "decoder.vcd").unlink(missing_ok=True)
    (BUILD / "codes.hex").write_text("".join(f"{int(code):02x}\n" for code in table))
    run(["iverilog", "-g2012", "-o", "power_tb.vvp", str(ROOT / "flow" / "power_tb.v"), str(RESULTS / "6_final.v"),
         str(CELL_VERILOG / "sg13g2_stdcell.v"), str(CELL_VERILOG / "sg13g2_udp.v")], BUILD / "iverilog.log")
    log = run(["vvp", "-n", "power_tb.vvp", f"+periods={PERIODS}"], BUILD / "vvp.log")
    if f"power_tb: {PERIODS} periods of {codes.CODES} codes, 0 mismatches" not in log:
        raise PowerError(f"the gate-level run did not finish with q as the table's codes, see {BUILD / 'vvp.log'}")
    if not (BUILD / "decoder.vcd").is_file():
        raise PowerError("the gate-level run wrote no VCD")


def report():
    environment = dict(os.environ, RESULTS=str(RESULTS), LIBERTY=str(TYPICAL), SDC=str(ROOT / "flow" / "decoder.sdc"),
                       VCD=str(BUILD / "decoder.vcd"), SCOPE=SCOPE)
    return run(["openroad", "-exit", "-no_init", "-no_splash", str(ROOT / "flow" / "power.tcl")],
               BUILD / "power.log", environment)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Power of the routed decoder with the sine table's activity.")
    parser.parse_args(argv)

    phase, _ = codes.search_phase()
    table = codes.code_table(phase)
    try:
        simulate(table)
        text = report()
        rows = power_table(text)
        annotated, missing = annotation(text)
    except PowerError as error:
        sys.exit(f"decoder_power: {error}")
    if annotated == 0:
        sys.exit("decoder_power: no pin took its activity from the simulation")

    rates = toggle_rates(table)
    print("decoder_power: typical library (1.2 V, 25 C), routed netlist with its SPEF, activity of "
          f"{PERIODS} periods of the sine table from a zero-delay gate-level run, so glitches are left out")
    print("decoder_power: input transitions per clock, d0 to d7: " + " ".join(f"{rate:.3f}" for rate in rates))
    print(f"annotated_pins = {annotated}")
    print(f"unannotated_pins = {missing}")
    for group, values in rows.items():
        print(f"{group.lower()}_mw = {1e3 * values[3]:.4f}")
    print(f"internal_mw = {1e3 * rows['Total'][0]:.4f}")
    print(f"switching_mw = {1e3 * rows['Total'][1]:.4f}")
    print(f"leakage_uw = {1e6 * rows['Total'][2]:.4f}")


if __name__ == "__main__":
    main()
