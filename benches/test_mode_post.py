# ==============================================================================
# test_mode_post.py  Test-mode currents and settling from the trace
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from yarstep.spectrum import read_trace, slot_averages  # noqa: E402

PERIOD        = 5e-9
LSB_A         = 39.2e-6
TOLERANCE_LSB = 0.01
FINAL_CLOCKS  = 4

# state, rising edge that takes its test_sel, clocks until the next one
STATES = [
    ("all_outn", 2.5e-9, 7),
    ("cell4", 42.5e-9, 20),
    ("cell0", 142.5e-9, 20),
    ("all_outn_end", 242.5e-9, 19),
]


def figures(time, differential):
    """Final clock average of every state, and for each step the time from
    the edge that takes test_sel to the end of the last clock outside the
    tolerance, the drift over the final clocks and the ripple of the last."""
    result = {}

    # A meter reads the clock average, so each clock is averaged whole and the
    # clock feedthrough inside it counts by its charge.
    for name, edge, clocks in STATES:
        averages = slot_averages(time, differential, edge, period=PERIOD, slots=clocks, per_clock=1)
        final = averages[-FINAL_CLOCKS:].mean()
        result[f"{name}_ma"] = 1e3 * final
        if name == "all_outn":
            continue

        outside = np.flatnonzero(np.abs(averages - final) > TOLERANCE_LSB * LSB_A)
        result[f"{name}_settle_ns"] = 1e9 * (outside[-1] + 1) * PERIOD if outside.size else 0.0
        result[f"{name}_drift_lsb"] = np.ptp(averages[-FINAL_CLOCKS:]) / LSB_A

        last = (time >= edge + (clocks - 1) * PERIOD) & (time <= edge + clocks * PERIOD)
        result[f"{name}_ripple_lsb"] = np.ptp(differential[last]) / LSB_A
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, differential = read_trace(folder / "test_mode_trace.txt")
    for name, value in figures(time, differential).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
