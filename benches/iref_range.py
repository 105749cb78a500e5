# ==============================================================================
# iref_range.py  zout and psrr_ac decks at other reference currents
# ==============================================================================

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = "Iref   0     iref  39.2u"
OUTP_LEVEL = "{vdd-0.25}"


def scaled_deck(text, scale):
    """A deck with iref scaled, and an output held at the full-scale level
    that the scaled current gives into 50 ohm."""
    if text.count(REFERENCE) != 1:
        sys.exit(f"iref_range: the deck's reference is no longer '{REFERENCE}'")
    text = text.replace(REFERENCE, f"Iref   0     iref  {39.2 * scale:.4g}u")
    text = text.replace(OUTP_LEVEL, f"{{vdd-{0.25 * scale:.4g}}}")
    text = text.replace(".include ../spice/", ".include ../../spice/")
    lines = text.splitlines()
    return "\n".join([f"{lines[0]}, iref {39.2 * scale:.4g} uA"] + lines[1:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write zout and psrr_ac at other reference currents.")
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "iref")
    parser.add_argument("--percent", default="90,110", help="iref in percent of 39.2 uA, comma-separated")
    arguments = parser.parse_args(argv)
    arguments.output.mkdir(parents=True, exist_ok=True)
    for bench in ("zout", "psrr_ac"):
        text = (ROOT / "benches" / f"{bench}.spice").read_text()
        for percent in (int(value) for value in arguments.percent.split(",")):
            path = arguments.output / f"{bench}_iref{percent}.spice"
            path.write_text(scaled_deck(text, percent / 100))
            print(f"wrote {path}")


if __name__ == "__main__":
    main()
