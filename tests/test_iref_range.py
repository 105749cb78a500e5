# ==============================================================================
# test_iref_range.py  zout and psrr_ac decks at other reference currents
# ==============================================================================

from pathlib import Path

import pytest

from yarstep import scripts

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def iref():
    return scripts.load("benches/iref_range.py")


@pytest.mark.parametrize("scale, current, level", [(0.9, "35.28u", "{vdd-0.225}"), (1.1, "43.12u", "{vdd-0.275}")])
def test_zout_deck_scales_reference_and_output_level(iref, scale, current, level):
    source = (ROOT / "benches" / "zout.spice").read_text()
    lines = iref.scaled_deck(source, scale).splitlines()
    assert f"Iref   0     iref  {current}" in lines
    assert f"Voutp  outp  0     {level} ac 1" in lines
    assert ".include ../../spice/cs_array.spice" in lines
    assert len(lines) == len(source.splitlines())


def test_psrr_ac_deck_keeps_its_loads(iref):
    source = (ROOT / "benches" / "psrr_ac.spice").read_text()
    text = iref.scaled_deck(source, 1.1)
    assert "Iref   0     iref  43.12u" in text
    assert "Rlp avdd outp 50" in text


def test_changed_reference_fails(iref):
    source = (ROOT / "benches" / "zout.spice").read_text().replace("39.2u", "40u")
    with pytest.raises(SystemExit):
        iref.scaled_deck(source, 1.1)
