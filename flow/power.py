#!/usr/bin/env python3
# ==============================================================================
# power.py  Routed decoder's power from a gate-level run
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

# Pins and clock of each activity, as power_tb.v's plusargs
ACTIVITIES = {
    "sine":                    {"standby": 0, "power_down": 0, "held": 0, "stopped": 0},
    "standby_held":            {"standby": 1, "power_down": 0, "held": 1, "stopped": 0},
    "standby_toggling":        {"standby": 1, "power_down": 0, "held": 0, "stopped": 0},
    "powerdown_clock_running": {"standby": 0, "power_down": 1, "held": 0, "stopped": 0},
    "powerdown_clock_stopped": {"standby": 0, "power_down": 1, "held": 1, "stopped": 1},
}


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
def run(command, log, work, environment=None):
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment).returncode
    if status != 0:
        tail = log.read_text().splitlines()[-20:]
        raise PowerError(f"{command[0]} exited with {status}, see {log}\n" + "\n".join(tail))
    return log.read_text()


def summary(activity, periods=PERIODS):
    """The line with which power_tb.v ends a run that kept to its outputs."""
    pins = ACTIVITIES[activity]
    return (f"power_tb: standby {pins['standby']}, power_down {pins['power_down']}, data held {pins['held']}, "
            f"clock stopped {pins['stopped']}, {periods} periods of {codes.CODES} codes, 0 mismatches")


def simulate(table, activity, results, work):
    if activity not in ACTIVITIES:
        raise PowerError(f"no activity '{activity}'")
    for name in ("6_final.v", "6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise PowerError(f"no routed decoder: {results / name} is missing (python3 flow/run.py)")
    work.mkdir(parents=True, exist_ok=True)
    (work / "decoder.vcd").unlink(missing_ok=True)
    (work / "codes.hex").write_text("".join(f"{int(code):02x}\n" for code in table))
    run(["iverilog", "-g2012", "-o", "power_tb.vvp", str(ROOT / "flow" / "power_tb.v"), str(results / "6_final.v"),
         str(CELL_VERILOG / "sg13g2_stdcell.v"), str(CELL_VERILOG / "sg13g2_udp.v")], work / "iverilog.log", work)
    plusargs = [f"+{name}={value}" for name, value in ACTIVITIES[activity].items()]
    log = run(["vvp", "-n", "power_tb.vvp", f"+periods={PERIODS}", *plusargs], work / "vvp.log", work)
    if summary(activity) not in log:
        raise PowerError(f"the gate-level run of {activity} did not keep q, park and pwdn to the activity, "
                         f"see {work / 'vvp.log'}")
    if not (work / "decoder.vcd").is_file():
        raise PowerError(f"the gate-level run of {activity} wrote no VCD")


def report(results, work, stopped=False):
    environment = dict(os.environ, RESULTS=str(results), LIBERTY=str(TYPICAL), SDC=str(ROOT / "flow" / "decoder.sdc"),
                       VCD=str(work / "decoder.vcd"), SCOPE=SCOPE, CLOCK_STOPPED=str(int(stopped)))
    return run(["openroad", "-exit", "-no_init", "-no_splash", str(ROOT / "flow" / "power.tcl")],
               work / "power.log", work, environment)


def measure(table, activity, results=RESULTS, work=None):
    """OpenROAD's power report of the routed netlist under one activity."""
    work = work or BUILD / activity
    simulate(table, activity, results, work)
    text = report(results, work, ACTIVITIES[activity]["stopped"])
    annotated, _ = annotation(text)
    if annotated == 0:
        raise PowerError(f"no pin took its activity from the {activity} run")
    return text


def sine_table():
    phase, _ = codes.search_phase()
    return codes.code_table(phase)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Power of the routed decoder with the sine table's activity.")
    parser.parse_args(argv)

    table = sine_table()
    try:
        text = measure(table, "sine")
        rows = power_table(text)
        annotated, missing = annotation(text)
    except PowerError as error:
        sys.exit(f"decoder_power: {error}")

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
