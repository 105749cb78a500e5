# ==============================================================================
# test_decoder_power.py  Decoder power report and its gate-level runs
# ==============================================================================

import pathlib
import re

import pytest

from yarstep import scripts

ROOT = pathlib.Path(__file__).resolve().parents[1]
REPORT = (ROOT / "tests" / "cases" / "flow" / "power_typ.log").read_text()

power = scripts.load("flow/power.py")


def test_total_and_groups():
    rows = power.power_table(REPORT)
    assert rows["Total"][3] == pytest.approx(7.742397e-04)
    assert rows["Sequential"][3] == pytest.approx(5.475329e-04)
    assert rows["Clock"][1] == pytest.approx(5.882945e-05)
    assert rows["Total"][2] == pytest.approx(4.445815e-08)


def test_groups_that_do_not_add_up_fail():
    broken = REPORT.replace("5.475329e-04  70.7%", "1.095066e-03  70.7%")
    with pytest.raises(power.PowerError, match="add to"):
        power.power_table(broken)


@pytest.mark.parametrize("change", [
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("Total")),
    lambda text: text.replace("Combinational        5.168694e-05", "Combinational        garbled"),
    lambda text: text + "\nClock 1e-5 1e-5 0 2e-5 1.0%\n",
    lambda text: "",
])
def test_missing_garbled_or_doubled_rows_fail(change):
    with pytest.raises(power.PowerError):
        power.power_table(change(REPORT))


def test_annotation():
    assert power.annotation(REPORT) == (613, 0)
    with pytest.raises(power.PowerError):
        power.annotation(REPORT.replace("unannotated     0", ""))
    with pytest.raises(power.PowerError):
        power.annotation(REPORT.replace("vcd           613", "vcd           many"))


@pytest.mark.parametrize("table, expected", [
    ([0, 255, 0, 255], [1.0] * 8),
    ([0, 1, 0, 1], [1.0] + [0.0] * 7),
    ([0x80, 0x80, 0x00, 0x00], [0.0] * 7 + [0.5]),
])
def test_toggle_rates(table, expected):
    assert power.toggle_rates(table) == pytest.approx(expected)


# ---------------------------------------------------------------- activities
def test_summary_names_the_pins_of_each_activity():
    assert power.summary("powerdown_clock_stopped", 4) == (
        "power_tb: standby 0, power_down 1, data held 1, clock stopped 1, 4 periods of 128 codes, 0 mismatches")


def test_summary_is_the_testbench_line():
    text = (ROOT / "flow" / "power_tb.v").read_text()
    line = re.search(r'\$display\("(power_tb: standby .*?)",', text).group(1)
    for mode, pins in power.ACTIVITIES.items():
        printed = line.replace("%0d", "{}").format(pins["standby"], pins["power_down"], pins["held"],
                                                   pins["stopped"], power.PERIODS, 128, 0)
        assert printed == power.summary(mode)


def test_unknown_activity_fails(tmp_path):
    with pytest.raises(power.PowerError, match="no activity"):
        power.simulate([0] * 128, "idle", tmp_path, tmp_path / "work")


def test_missing_routed_netlist_fails(tmp_path):
    with pytest.raises(power.PowerError, match="no routed decoder"):
        power.measure([0] * 128, "standby_held", tmp_path, tmp_path / "work")
