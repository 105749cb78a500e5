# ==============================================================================
# test_decoder_pins.py  Setup and hold at the decoder's pins
# ==============================================================================

import pathlib

import pytest

from yarstep import scripts

ROOT = pathlib.Path(__file__).resolve().parents[1]
REPORT = (ROOT / "tests" / "cases" / "flow" / "pins_typical.log").read_text()

pins = scripts.load("flow/pins.py")


def test_slacks_of_every_section():
    found = pins.slacks(REPORT)
    assert found[("d", "max")] == pytest.approx(4.3510, abs=1e-4)
    assert found[("q", "max")] == pytest.approx(1.4067, abs=1e-4)
    assert found[("rst_n", "min")] == pytest.approx(0.2832, abs=1e-4)
    assert len(found) == 16


def test_setup_and_hold_from_slack():
    found = {(group, kind): 1.0 for group in pins.INPUTS + ["q"] for kind in ("max", "min")}
    found[("d", "max")], found[("d", "min")] = 4.1, 0.6
    times = pins.pin_times(found, 0.3)
    assert times["d"] == pytest.approx((0.6, -0.3))
    # a negative setup slack needs the input earlier than the constraint's
    found[("d", "max")] = -0.2
    assert pins.pin_times(found, 0.3)["d"][0] == pytest.approx(4.9)


def test_violated_slack_is_read_with_its_sign():
    report = REPORT.replace("4.3510   slack (MET)", "-0.0250   slack (VIOLATED)", 1)
    assert pins.slacks(report)[("d", "max")] == pytest.approx(-0.025)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("== rst_n min", "== rst_n typ"),
    lambda text: text.replace("4.3510   slack (MET)", "many   slack (MET)", 1),
    lambda text: text.replace("4.3510   slack (MET)", "", 1),
    lambda text: "",
])
def test_missing_or_garbled_sections_fail(change):
    with pytest.raises(pins.PinError):
        pins.slacks(change(REPORT))


def test_duty_and_input_delay_from_the_constraints():
    text = (ROOT / "flow" / "decoder.sdc").read_text()
    assert pins.input_delay(text) == 0.3
    assert "-waveform {0 2} [get_ports clk]" in pins.with_duty(text, 40)
    with pytest.raises(pins.PinError):
        pins.with_duty(text.replace("-period 5.0", "-period 4.0"), 40)
