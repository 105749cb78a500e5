# ==============================================================================
# psrr_post.py  Supply rejection from the psrr bench's trace
# ==============================================================================
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from yarstep import spectrum  # noqa: E402
from yarstep.tone import tone_amplitude  # noqa: E402

TONE_HZ      = 10e6
TONE_V       = 10e-3
RECORD_START = 100e-9
PERIODS      = 2
CODE_SLACK   = 0.05


def window_mean(time, value, start, stop):
    time, value = spectrum.check_trace(time, value, start, stop)
    ends = spectrum.integral_at(time, value, np.array([start, stop]))
    return float((ends[1] - ends[0]) / (stop - start))


def read(path):
    """Figures of the trace, and the reason it cannot be read as full scale.

    The first column pair is outp - outn, the second the sum of both outputs'
    drops below avdd. Every unit steers to one side, so the drop sum is the
    run's own full scale, and at code 255 the differential must be minus it.
    """
    time, differential = spectrum.read_trace(path, pair=0)
    drop_time, drop = spectrum.read_trace(path, pair=1)
    stop = RECORD_START + PERIODS / TONE_HZ

    mean = window_mean(time, differential, RECORD_START, stop)
    full_scale = window_mean(drop_time, drop, RECORD_START, stop)
    figures = [("mean_differential_mv", 1e3 * mean), ("full_scale_mv", 1e3 * full_scale)]
    if not full_scale > 0:
        return figures, f"the outputs carry no current ({1e3 * full_scale:.2f} mV of drop)"
    if abs(mean + full_scale) > CODE_SLACK * full_scale:
        return figures, (f"the mean differential {1e3 * mean:.2f} mV is not full scale, "
                         f"-{1e3 * full_scale:.2f} mV within {100 * CODE_SLACK:g} %")

    residue = tone_amplitude(time, differential, TONE_HZ, RECORD_START, PERIODS)
    figures += [("tone_out_uv", residue * 1e6), ("rejection_db", 20 * math.log10(TONE_V / residue))]
    return figures, None


def main():
    try:
        figures, failure = read(Path(os.environ.get("SIGNOFF_DIR", ".")) / "psrr_trace.txt")
    except spectrum.RecordError as error:
        sys.exit(f"psrr: {error}")
    for name, value in figures:
        print(f"{name} = {value:.4g}")
    if failure:
        sys.exit(f"psrr: {failure}")


if __name__ == "__main__":
    main()
