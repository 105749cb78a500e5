# ==============================================================================
# test_driver_duty.py  Driver testbench at other clock duty cycles
# ==============================================================================

import re
from pathlib import Path

import pytest

from yarstep import scripts

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def duty():
    return scripts.load("benches/driver_duty.py")


def clock(text):
    match = re.search(r"PULSE\(0 \{vddl\} (\S+)n 50p 50p (\S+)n 5n\)", text)
    return float(match.group(1)), float(match.group(2))


def data_times(text):
    return [float(value) for line in text.splitlines() if line.startswith("Vd")
            for value in re.findall(r"\s(\d+(?:\.\d+)?)n", line)]


@pytest.mark.parametrize("percent, rise", [(40, 1.5), (60, 0.5)])
def test_falling_edges_stay_and_data_follows_the_rising_edge(duty, percent, rise):
    source = (ROOT / "benches" / "driver.spice").read_text()
    text = duty.duty_deck(source, percent / 100)
    start, high = clock(text)
    assert start == pytest.approx(rise)
    assert start + 0.05 + high == pytest.approx(3.5)
    assert (high + 0.05) / 5 == pytest.approx(percent / 100)

    # every data edge keeps 0.3 ns after a rising edge
    for time in data_times(text):
        assert (time - rise) % 5 in (pytest.approx(0.3), pytest.approx(0.4))
    assert len(data_times(text)) == len(data_times(source))
    assert text.splitlines()[1:] != source.splitlines()[1:]
    assert sum(line.startswith("Vd") for line in text.splitlines()) == 19


def test_half_duty_gives_the_bench_itself(duty):
    source = (ROOT / "benches" / "driver.spice").read_text()
    assert duty.duty_deck(source, 0.5).splitlines()[1:] == source.splitlines()[1:]


def test_changed_clock_fails(duty):
    source = (ROOT / "benches" / "driver.spice").read_text().replace("2.45n 5n", "2.4n 5n")
    with pytest.raises(SystemExit):
        duty.duty_deck(source, 0.4)
