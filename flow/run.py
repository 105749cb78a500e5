#!/usr/bin/env python3
# ==============================================================================
# run.py  Decoder through the stock OpenROAD flow on SG13G2
# ==============================================================================

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from yarstep import scripts  # noqa: E402

power = scripts.load("flow/power.py")

BUILD = ROOT / "build" / "flow"
FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = "ihp-sg13g2"
LIBERTY = FLOW_HOME / "platforms" / PLATFORM / "lib"

CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SOURCES = ["rtl/decoder.sv", "flow/config.mk", "flow/decoder.sdc", "flow/tracks.tcl", "flow/fastroute.tcl"]
PHYSICAL_ONLY = {"Fill cell", "Tap cell", "Endcap cell"}
MODES = ["standby_held", "standby_toggling", "powerdown_clock_running", "powerdown_clock_stopped"]


class FlowError(Exception):
    pass


# ---------------------------------------------------------------- report reading
def number(token, what):
    try:
        value = float(token)
    except ValueError:
        raise FlowError(f"{what}: '{token}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{token}' is not finite")
    return value


def last_count(text, pattern, what):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise FlowError(f"no {what} line")
    return int(found[-1])


def route_violations(log):
    """DRC faults after the last router iteration plus nets that break the antenna rule."""
    drc = last_count(log, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", "router violation")
    antenna = last_count(log, r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", "antenna check")
    return drc + antenna


def worst_slack(log, kind):
    found = re.findall(rf"^worst slack {kind} (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {kind}' line, found {len(found)}")
    return number(found[0], f"worst slack {kind}")


def gate_slacks(log):
    """Worst setup and hold slack of the clock gates' enable checks, from
    sta.tcl's section of its own."""
    count = re.findall(r"^clock gates (\d+)\s*$", log, re.M)
    if len(count) != 1 or int(count[0]) == 0:
        raise FlowError("no clock gate in the timing report")
    gates = int(count[0])
    sections = re.split(r"^== gates (max|min)\s*$", log, flags=re.M)
    found = {}
    for index in range(1, len(sections) - 1, 2):
        kind, body = sections[index], sections[index + 1]
        values = re.findall(r"^\S+/GATE \(\w+\)\s+\S+\s+\S+\s+(\S+) \((?:MET|VIOLATED)\)\s*$", body, re.M)
        if len(values) != gates or kind in found:
            raise FlowError(f"{len(values)} enable checks under 'gates {kind}' for {gates} clock gates")
        found[kind] = min(number(value, f"gate {kind} slack") for value in values)
    if set(found) != {"max", "min"}:
        raise FlowError("the timing report lacks the gates' setup or hold section")
    return found


def corner_power(report):
    """Total power in watts of each corner of the flow's report_power."""
    section = re.search(r"^\w+ report_power\n-+\n(.*)", report, re.M | re.S)
    if not section:
        raise FlowError("no report_power section")
    power = {}
    for corner, table in re.findall(r"^Corner: (\w+)\n(.*?)(?=^Corner: |\Z)", section.group(1), re.M | re.S):
        total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", table, re.M)
        if not total:
            raise FlowError(f"no Total row of report_power at corner {corner}")
        power[corner] = number(total.group(4), f"total power at {corner}")
    if set(power) != set(CORNERS):
        raise FlowError(f"report_power gives corners {sorted(power)}, not {sorted(CORNERS)}")
    return power


def cell_usage(log):
    """Count and area of the logic, leaving out fill cells."""
    block = re.search(r"^Cell type report:\s+Count\s+Area\n(.*?)^\s+Total\s+\d+\s+\S+\s*$", log, re.M | re.S)
    if not block:
        raise FlowError("no cell type report")
    count, area = 0, 0.0
    for line in block.group(1).splitlines():
        row = re.fullmatch(r"\s+(\S.*?)\s+(\d+)\s+(\S+)\s*", line)
        if not row:
            raise FlowError(f"unread cell type line '{line.strip()}'")
        if row.group(1) not in PHYSICAL_ONLY:
            count += int(row.group(2))
            area += number(row.group(3), f"area of {row.group(1)}")
    if count == 0:
        raise FlowError("the cell type report lists no logic")
    return count, area


def output_cells(netlist):
    """Cell type driving each q port of the routed netlist."""
    cells = {}
    for master, body in re.findall(r"^\s*(\w+)\s+\S+\s*\((.*?)\);", netlist, re.M | re.S):
        for port in re.findall(r"\.\w+\((q\[\d+\])\)", body):
            cells[port] = master
    return cells


def figures(route_log, cell_log, finish_report, timing_logs):
    """The bench's figures, worst of the corners where a corner matters."""
    setup = {corner: worst_slack(log, "max") for corner, log in timing_logs.items()}
    hold = {corner: worst_slack(log, "min") for corner, log in timing_logs.items()}
    if set(setup) != set(CORNERS):
        raise FlowError(f"timing of corners {sorted(setup)}, not {sorted(CORNERS)}")
    gates = {corner: gate_slacks(log) for corner, log in timing_logs.items()}

    # The worst slack must already hold the gates' own checks.
    for corner in CORNERS:
        for kind, worst in (("max", setup[corner]), ("min", hold[corner])):
            if worst > gates[corner][kind] + 1e-4:
                raise FlowError(f"worst slack {kind} at {corner} ({worst}) is above the clock gates' "
                                f"({gates[corner][kind]}), so it leaves them out")

    corners = corner_power(finish_report)
    count, area = cell_usage(cell_log)
    return {
        "route_violations": route_violations(route_log),
        "setup_slack_ns": min(setup.values()),
        "hold_slack_ns": min(hold.values()),
        "gate_setup_slack_ns": min(gates[corner]["max"] for corner in CORNERS),
        "gate_hold_slack_ns": min(gates[corner]["min"] for corner in CORNERS),
        "area_um2": area,
        "cells": count,
        "power_mw": 1e3 * max(corners.values()),
        "power_corner": max(corners, key=corners.get),
    }


def mode_figures(reports):
    """Standby, power-down and leakage figures from the power report of each
    mode's gate-level run."""
    missing = [mode for mode in MODES if mode not in reports]
    if missing:
        raise FlowError(f"no power report of {', '.join(missing)}")
    total = {}
    for mode in MODES:
        try:
            total[mode] = power.power_table(reports[mode])["Total"]
        except power.PowerError as error:
            raise FlowError(f"{mode}: {error}") from None

    internal, switching, leakage, _ = total["powerdown_clock_stopped"]
    if internal + switching > 1e-3 * leakage:
        raise FlowError(f"the run with the clock stopped still switches ({internal + switching:.3g} W)")
    held, toggling = total["standby_held"][3], total["standby_toggling"][3]
    return {
        "standby_held_mw": 1e3 * held,
        "standby_toggling_mw": 1e3 * toggling,
        "standby_mw": 1e3 * max(held, toggling),
        "powerdown_clock_running_uw": 1e6 * total["powerdown_clock_running"][3],
        "leakage_uw": 1e6 * leakage,
    }


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def collect(work):
    logs = work / "logs" / PLATFORM / "decoder" / "base"
    reports = work / "reports" / PLATFORM / "decoder" / "base"
    timing = {corner: read(work / f"sta_{corner}.log") for corner in CORNERS}
    return figures(read(logs / "5_2_route.log"), read(logs / "6_report.log"),
                   read(reports / "6_finish.rpt"), timing)


# ---------------------------------------------------------------- runs
def run(command, log, environment=None):
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=BUILD, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment).returncode
    if status != 0:
        tail = log.read_text().splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {status}, see {log}\n" + "\n".join(tail))


def flow():
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)
    for source in SOURCES:
        shutil.copy(ROOT / source, BUILD)

    # Yosys's abc hangs with a long TMPDIR.
    environment = dict(os.environ, TMPDIR="/tmp")
    run(["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={BUILD / 'config.mk'}",
         f"FLOW_DIR={BUILD}", "NUM_CORES=2"], BUILD / "make.log", environment)

    results = BUILD / "results" / PLATFORM / "decoder" / "base"
    for corner, liberty in CORNERS.items():
        environment = dict(os.environ, RESULTS=str(results), LIBERTY=str(LIBERTY / liberty),
                           SDC=str(BUILD / "decoder.sdc"))
        run(["openroad", "-exit", "-no_init", "-no_splash", str(ROOT / "flow" / "sta.tcl")],
            BUILD / f"sta_{corner}.log", environment)
    return results


def mode_power(results):
    """Power report of each mode, from gate-level runs of the routed netlist."""
    table = power.sine_table()
    return {mode: power.measure(table, mode, results, BUILD / "power" / mode) for mode in MODES}


def main():
    try:
        results = flow()
        values = collect(BUILD)
        drivers = output_cells(read(results / "6_final.v"))
        values.update(mode_figures(mode_power(results)))
    except (FlowError, power.PowerError) as error:
        sys.exit(f"flow: {error}")

    kinds = sorted(set(drivers.values()))
    print(f"flow: q driven by {', '.join(kinds)} ({len(drivers)} ports)")
    print(f"flow: power at the {values['power_corner']} corner, 200 MHz, OpenSTA's default activity "
          "(0.1 transitions a clock period at each input, duty 0.5, propagated through the logic)")
    print("flow: mode power at the typical library, 200 MHz, from gate-level runs of the routed netlist: "
          "standby with d held and with d on the sine table, power-down with the clock running and d on the "
          "sine table, leakage in power-down with the clock stopped low")
    print(f"route_violations = {values['route_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"gate_setup_slack_ns = {values['gate_setup_slack_ns']:.4f}")
    print(f"gate_hold_slack_ns = {values['gate_hold_slack_ns']:.4f}")
    print(f"area_um2 = {values['area_um2']:.2f}")
    print(f"cells = {values['cells']}")
    print(f"power_mw = {values['power_mw']:.4f}")
    print(f"standby_held_mw = {values['standby_held_mw']:.4f}")
    print(f"standby_toggling_mw = {values['standby_toggling_mw']:.4f}")
    print(f"standby_mw = {values['standby_mw']:.4f}")
    print(f"powerdown_clock_running_uw = {values['powerdown_clock_running_uw']:.2f}")
    print(f"leakage_uw = {values['leakage_uw']:.4f}")


if __name__ == "__main__":
    main()
