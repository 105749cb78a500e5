# ==============================================================================
# psrr_post.py  Supply rejection from the psrr bench's trace
# ==============================================================================
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from yarstep.spectrum import read_trace  # noqa: E402
from yarstep.tone import tone_amplitude  # noqa: E402

TONE_HZ      = 10e6
TONE_V       = 10e-3
RECORD_START = 100e-9
PERIODS      = 2

time, differential = read_trace(Path(os.environ["SIGNOFF_DIR"]) / "psrr_trace.txt")
residue = tone_amplitude(time, differential, TONE_HZ, RECORD_START, PERIODS)
print(f"tone_out_uv = {residue * 1e6:.4g}")
print(f"rejection_db = {20 * math.log10(TONE_V / residue):.4g}")
