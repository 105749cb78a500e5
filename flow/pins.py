#!/usr/bin/env python3
# ==============================================================================
# pins.py  Setup and hold at the decoder's pins, and clock duty
# ==============================================================================

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "decoder_pins"
FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
RESULTS = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "decoder" / "base"
LIBERTY = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib"
SDC = ROOT / "flow" / "decoder.sdc"

CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DUTIES = [40, 50, 60]
INPUTS = ["d", "twos_complement", "test_en", "test_sel", "standby", "power_down", "rst_n"]
CLOCK = "create_clock -name clk -period 5.0 [get_ports clk]"


class PinError(Exception):
    pass


# ---------------------------------------------------------------- constraints
def input_delay(text):
    """The one input delay that the constraints give every input but rst_n."""
    found = re.findall(r"^set_input_delay\s+(\S+)\s+-clock clk\s+\[get_ports \{([^}]*)\}\]", text, re.M)
    pins = {"d[*]" if name == "d" else "test_sel[*]" if name == "test_sel" else name
            for name in INPUTS if name != "rst_n"}
    delays = [float(delay) for delay, names in found if set(names.split()) == pins]
    if len(delays) != 1:
        raise PinError(f"the constraints do not give one input delay for {' '.join(sorted(pins))}")
    return delays[0]


def with_duty(text, percent):
    if text.count(CLOCK) != 1:
        raise PinError(f"the constraints' clock is no longer '{CLOCK}'")
    high = 5.0 * percent / 100
    return text.replace(CLOCK, f"create_clock -name clk -period 5.0 -waveform {{0 {high:g}}} [get_ports clk]")


# ---------------------------------------------------------------- reports
def slacks(report):
    """Slack of each '== group kind' section of pins.tcl's report."""
    found = {}
    sections = re.split(r"^== (\w+) (max|min)\s*$", report, flags=re.M)
    for index in range(1, len(sections) - 2, 3):
        group, kind, body = sections[index], sections[index + 1], sections[index + 2]
        values = re.findall(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", body, re.M)
        if len(values) != 1:
            raise PinError(f"{group} {kind}: {len(values)} slack lines, not one")
        try:
            value = float(values[0])
        except ValueError:
            raise PinError(f"{group} {kind}: '{values[0]}' is not a number") from None
        if not math.isfinite(value) or (group, kind) in found:
            raise PinError(f"{group} {kind}: a slack that is not finite, or twice")
        found[(group, kind)] = value
    expected = {(group, kind) for group in INPUTS + ["q"] for kind in ("max", "min")}
    if set(found) != expected:
        raise PinError(f"sections {sorted(expected - set(found))} are missing")
    return found


def pin_times(found, delay, period=5.0):
    """Setup before and hold after the rising edge at each input group, in ns.
    A negative hold lets the input change before the edge."""
    return {group: (period - delay - found[(group, "max")], delay - found[(group, "min")]) for group in INPUTS}


# ---------------------------------------------------------------- runs
def sta(corner, percent):
    sdc = BUILD / f"decoder_duty{percent}.sdc"
    sdc.write_text(with_duty(SDC.read_text(), percent))
    log = BUILD / f"pins_{corner}_duty{percent}.log"
    environment = dict(os.environ, RESULTS=str(RESULTS), LIBERTY=str(LIBERTY / CORNERS[corner]), SDC=str(sdc))
    with open(log, "w") as stream:
        status = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(ROOT / "flow" / "pins.tcl")],
                                cwd=BUILD, stdout=stream, stderr=subprocess.STDOUT, env=environment).returncode
    if status != 0:
        raise PinError(f"openroad exited with {status}, see {log}")
    return slacks(log.read_text())


def main():
    try:
        for name in ("6_final.odb", "6_final.spef"):
            if not (RESULTS / name).is_file():
                raise PinError(f"no routed decoder: {RESULTS / name} is missing (python3 flow/run.py)")
        BUILD.mkdir(parents=True, exist_ok=True)
        delay = input_delay(SDC.read_text())
        runs = {(corner, percent): sta(corner, percent) for corner in CORNERS for percent in DUTIES}
    except PinError as error:
        sys.exit(f"decoder_pins: {error}")

    print("decoder_pins: routed decoder with its SPEF, 5 % derate, times at the pins against the rising "
          "edge of clk, clock high 50 % of the period")
    for corner in CORNERS:
        for group, (setup, hold) in pin_times(runs[(corner, 50)], delay).items():
            print(f"{group}_setup_ns_{corner} = {setup:.3f}")
            print(f"{group}_hold_ns_{corner} = {hold:.3f}")
    print("decoder_pins: q taken by the latches at the falling edge, clock high 40, 50 and 60 % of the period")
    for corner in CORNERS:
        for percent in DUTIES:
            print(f"q_setup_slack_ns_{corner}_duty{percent} = {runs[(corner, percent)][('q', 'max')]:.3f}")
            print(f"q_hold_slack_ns_{corner}_duty{percent} = {runs[(corner, percent)][('q', 'min')]:.3f}")


if __name__ == "__main__":
    main()
