# ==============================================================================
# test_netlists.py  Sizes that benches and layout repeat from cs_array
# ==============================================================================

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def sizes(path, name):
    """w, l and ng of one instance line, as written."""
    for line in (ROOT / path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            found = dict(re.findall(r"\b(w|l|ng)=(\S+)", line))
            found.setdefault("ng", "1")
            return found
    raise AssertionError(f"{path}: no instance {name}")


def test_headroom_replicas_are_array_units():
    # binary cell 0 holds one unit of each device
    assert sizes("benches/zout.spice", "Xr0") == sizes("spice/cs_array.spice", "XT0_0")
    assert sizes("benches/zout.spice", "Xr1") == sizes("spice/cs_array.spice", "XT1_0")
    assert sizes("benches/zout.spice", "Xr2") == sizes("spice/cs_array.spice", "XT2_0")


def test_tone_loads_are_array_units():
    assert sizes("benches/bias_gen_tone.spice", "XT0") == sizes("spice/cs_array.spice", "XT0_0")
    assert sizes("benches/bias_gen_tone.spice", "XT1") == sizes("spice/cs_array.spice", "XT1_0")
