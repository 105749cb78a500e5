# ==============================================================================
# driver_duty.py  Driver testbench decks at other clock duty cycles
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "driver.spice"
CLOCK = "PULSE(0 {vddl} 1n 50p 50p 2.45n 5n)"
PERIOD_NS = 5.0
EDGE_NS = 0.05
FALL_NS = 3.5


def duty_deck(text, duty):
    """driver.spice with the clock high for duty of the period. Falling edges,
    where the latches sample, stay where the bench measures them, so the
    rising edge moves, and the data keeps 0.3 ns after the rising edge."""
    if text.count(CLOCK) != 1:
        sys.exit(f"driver_duty: driver.spice's clock is no longer {CLOCK}")
    high = duty * PERIOD_NS - EDGE_NS
    rise = FALL_NS - EDGE_NS - high
    shift = rise - 1.0
    text = text.replace(CLOCK, f"PULSE(0 {{vddl}} {rise:.4g}n {EDGE_NS * 1e3:g}p {EDGE_NS * 1e3:g}p {high:.4g}n 5n)")

    def moved(match):
        return f"{float(match.group(1)) + shift:.4g}n"

    lines = []
    for line in text.splitlines():
        if re.match(r"^Vd\d+\s", line):
            head, _, points = line.partition("PWL(")
            points = re.sub(r"(?<=\s)(\d+(?:\.\d+)?)n(?=\s)", moved, " " + points)
            line = head + "PWL(" + points.lstrip()
        lines.append(line)
    title = f"{lines[0]}, clock high {100 * duty:g} % of the period"
    return "\n".join([title] + lines[1:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write driver.spice at other clock duty cycles.")
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "duty")
    parser.add_argument("--duty", default="40,60", help="percent high, comma-separated")
    arguments = parser.parse_args(argv)
    arguments.output.mkdir(parents=True, exist_ok=True)
    text = DECK.read_text()
    for percent in (int(value) for value in arguments.duty.split(",")):
        path = arguments.output / f"driver_duty{percent}.spice"
        path.write_text(duty_deck(text, percent / 100))
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
