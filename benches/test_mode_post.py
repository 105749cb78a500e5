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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, differential = read_trace(folder / "test_mode_trace.txt")

    # A meter reads the clock average, so each clock is averaged whole and the
    # clock feedthrough inside it counts by its charge.
    for name, edge, clocks in STATES:
        averages = slot_averages(time, differential, edge, period=PERIOD, slots=clocks, per_clock=1)
        final = averages[-FINAL_CLOCKS:].mean()
        print(f"{name}_ma = {1e3 * final:.6f}")
        if name == "all_outn":
            continue

        outside = np.flatnonzero(np.abs(averages - final) > TOLERANCE_LSB * LSB_A)
        settled = (outside[-1] + 1) * PERIOD if outside.size else 0.0
        print(f"{name}_settle_ns = {1e9 * settled:.1f}")
        print(f"{name}_drift_lsb = {np.ptp(averages[-FINAL_CLOCKS:]) / LSB_A:.4f}")

        # clock feedthrough in the last clock, seen by a fast meter only
        last = (time >= edge + (clocks - 1) * PERIOD) & (time <= edge + clocks * PERIOD)
        print(f"{name}_ripple_lsb = {np.ptp(differential[last]) / LSB_A:.3f}")


if __name__ == "__main__":
    main()
