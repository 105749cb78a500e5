# ==============================================================================
# test_merge_fingers.py  Merging of extracted parallel fingers
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from yarstep import scripts

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASE   = Path(__file__).parent / "cases" / "fingers.spice"

merge_fingers = scripts.load("layout/merge_fingers.py")


def run(source, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(output)],
                          capture_output=True, text=True)


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("Xm"):
            found[tuple(fields[1:5])] = dict(field.split("=") for field in fields[6:])
    return found


# ------------------------------------------------------------------ merging
def test_parallel_fingers_in_either_orientation_become_one_device(tmp_path):
    output = tmp_path / "merged.spice"
    result = run(CASE, output)
    assert result.returncode == 0, result.stderr
    assert "fingers = 4" in result.stdout and "devices = 2" in result.stdout

    merged = devices(output.read_text())
    pair = merged[("out", "bias", "tail", "avss")]
    assert float(pair["w"]) == pytest.approx(2.4e-6)
    assert pair["ng"] == "2"
    # out carries 0.228p from X0's drain and 0.228p from X1's source
    assert float(pair["ad"]) == pytest.approx(0.456e-12)
    assert float(pair["as"]) == pytest.approx(0.816e-12)
    assert float(pair["ps"]) == pytest.approx(6.16e-6)

    single = merged[("avss", "bias", "tail", "avss")]
    assert single["ng"] == "1"
    assert float(single["ad"]) == pytest.approx(1.33e-12)
    assert float(single["as"]) == pytest.approx(2.38e-12)


def test_tied_off_dummy_is_dropped_and_capacitors_are_kept(tmp_path):
    output = tmp_path / "merged.spice"
    run(CASE, output)
    text = output.read_text()
    assert len(devices(text)) == 2
    assert "Cw0 avss out 4.5e-15" in text and "Cw1 tail out 3.9e-16" in text
    assert text.splitlines()[0] == "* pair, extracted by Magic"
    assert ".subckt pair out tail bias avss" in text and ".ends pair" in text


def test_unit_suffixes():
    assert merge_fingers.value("0.228p") == pytest.approx(2.28e-13)
    assert merge_fingers.value("1.58u") == pytest.approx(1.58e-6)
    assert merge_fingers.value("0") == 0.0


# ------------------------------------------------------------------ bad input
def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path / "absent.spice", tmp_path / "merged.spice")
    assert result.returncode != 0
    assert "no extracted netlist" in result.stderr


@pytest.mark.parametrize("line", [
    "X9 out bias tail avss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1.2u",
    "X9 out bias tail avss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1.2u l=0.3u ng=2",
    "X9 out bias tail avss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1.2x l=0.3u",
    "+ w=1.2u",
])
def test_garbled_device_fails(tmp_path, line):
    source = tmp_path / "bad.spice"
    source.write_text(CASE.read_text().replace(".ends pair", line + "\n.ends pair"))
    result = run(source, tmp_path / "merged.spice")
    assert result.returncode != 0
    assert "merge_fingers" in result.stderr
