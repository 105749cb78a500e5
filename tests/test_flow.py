# ==============================================================================
# test_flow.py  Report reading of the decoder's flow script
# ==============================================================================

import pathlib
import shutil

import pytest

from yarstep import scripts

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

flow = scripts.load("flow/run.py")


def case(name):
    return (CASES / name).read_text()


def reports(**changes):
    texts = {
        "route_log": case("route.log"),
        "cell_log": case("cell_report.log"),
        "finish_report": case("finish.rpt"),
        "timing_logs": {"slow": case("sta_slow.log"), "fast": case("sta_fast.log")},
    }
    texts.update(changes)
    return texts


def swap_corners(text):
    return text.replace("Corner: slow", "Corner: x").replace("Corner: fast", "Corner: slow").replace("Corner: x", "Corner: fast")


# ---------------------------------------------------------------- known figures
def test_known_reports_give_known_figures():
    values = flow.figures(**reports())
    assert values["route_violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(1.0015)
    assert values["hold_slack_ns"] == pytest.approx(0.1242)
    assert values["gate_setup_slack_ns"] == pytest.approx(3.6869)
    assert values["gate_hold_slack_ns"] == pytest.approx(0.2010)
    assert values["area_um2"] == pytest.approx(2844.98)
    assert values["cells"] == 163
    assert values["power_mw"] == pytest.approx(0.646)
    assert values["power_corner"] == "fast"


def test_power_section_alone_is_read():
    # The path reports above it carry 'Corner:' lines of their own.
    assert flow.corner_power(case("finish.rpt")) == pytest.approx({"slow": 4.23e-4, "fast": 6.46e-4})


def test_fill_cells_are_left_out_of_the_logic():
    count, area = flow.cell_usage(case("cell_report.log"))
    assert count == 2015 - 1852
    assert area == pytest.approx(9434.88 - 6589.90)


# ---------------------------------------------------------------- worst of both corners
def test_slack_worst_in_both_orders():
    swapped = {"slow": case("sta_fast.log"), "fast": case("sta_slow.log")}
    for timing in (reports()["timing_logs"], swapped):
        values = flow.figures(**reports(timing_logs=timing))
        assert values["setup_slack_ns"] == pytest.approx(1.0015)
        assert values["hold_slack_ns"] == pytest.approx(0.1242)


def test_negative_slack_is_kept():
    late = case("sta_fast.log").replace("worst slack max 1.5652", "worst slack max -0.0210")
    values = flow.figures(**reports(timing_logs={"slow": case("sta_slow.log"), "fast": late}))
    assert values["setup_slack_ns"] == pytest.approx(-0.0210)


def test_power_worst_in_both_orders():
    swapped = flow.figures(**reports(finish_report=swap_corners(case("finish.rpt"))))
    assert swapped["power_mw"] == pytest.approx(0.646)
    assert swapped["power_corner"] == "slow"


# ---------------------------------------------------------------- clock gates
def test_gate_slacks_of_each_corner():
    assert flow.gate_slacks(case("sta_slow.log")) == pytest.approx({"max": 3.6869, "min": 0.4658})
    assert flow.gate_slacks(case("sta_fast.log")) == pytest.approx({"max": 4.4248, "min": 0.2010})


def test_violated_gate_check_is_the_worst_slack():
    fast = case("sta_fast.log").replace("0.2010 (MET)", "-0.0500 (VIOLATED)").replace(
        "worst slack min 0.1242", "worst slack min -0.0500")
    values = flow.figures(**reports(timing_logs={"slow": case("sta_slow.log"), "fast": fast}))
    assert values["gate_hold_slack_ns"] == pytest.approx(-0.05)
    assert values["hold_slack_ns"] == pytest.approx(-0.05)


@pytest.mark.parametrize("corner, old, new", [
    ("slow", "worst slack max 1.0015", "worst slack max 3.9000"),
    ("fast", "worst slack min 0.1242", "worst slack min 0.3000"),
])
def test_worst_slack_above_a_gate_fails(corner, old, new):
    timing = {"slow": case("sta_slow.log"), "fast": case("sta_fast.log")}
    timing[corner] = timing[corner].replace(old, new)
    with pytest.raises(flow.FlowError, match="leaves them out"):
        flow.figures(**reports(timing_logs=timing))


@pytest.mark.parametrize("change", [
    lambda text: text.replace("clock gates 2", "clock gates 0"),
    lambda text: text.replace("clock gates 2\n", ""),
    lambda text: text.replace("clock gates 2", "clock gates 3"),
    lambda text: text.replace("== gates min", "== gates typ"),
    lambda text: text.replace("4.2571 (MET)", "4.2x71 (MET)"),
    lambda text: text.replace("output_gate/GATE (sg13g2_lgcp_1)       -0.0221    0.4437    0.4658 (MET)", ""),
    lambda text: text.split("clock gates")[0],
])
def test_missing_or_garbled_gate_sections_fail(change):
    with pytest.raises(flow.FlowError):
        flow.gate_slacks(change(case("sta_slow.log")))


# ---------------------------------------------------------------- mode power
def mode_reports(**changes):
    texts = {mode: case(f"power_{mode}.log") for mode in flow.MODES}
    texts.update(changes)
    return texts


def test_known_mode_reports_give_known_figures():
    values = flow.mode_figures(mode_reports())
    assert values["standby_held_mw"] == pytest.approx(0.06839797)
    assert values["standby_toggling_mw"] == pytest.approx(0.1034592)
    assert values["standby_mw"] == pytest.approx(0.1034592)
    assert values["powerdown_clock_running_uw"] == pytest.approx(111.9302)
    assert values["leakage_uw"] == pytest.approx(0.04539465)


def test_standby_is_the_larger_in_both_orders():
    swapped = mode_reports(standby_held=case("power_standby_toggling.log"),
                           standby_toggling=case("power_standby_held.log"))
    assert flow.mode_figures(swapped)["standby_mw"] == pytest.approx(0.1034592)


def test_missing_mode_report_fails():
    texts = mode_reports()
    del texts["standby_toggling"]
    with pytest.raises(flow.FlowError, match="standby_toggling"):
        flow.mode_figures(texts)


@pytest.mark.parametrize("mode", ["standby_held", "powerdown_clock_stopped"])
def test_garbled_mode_report_fails(mode):
    garbled = case(f"power_{mode}.log").replace("Total ", "Totals ")
    with pytest.raises(flow.FlowError, match=mode):
        flow.mode_figures(mode_reports(**{mode: garbled}))


def test_stopped_clock_that_still_switches_fails():
    running = case("power_powerdown_clock_running.log")
    with pytest.raises(flow.FlowError, match="still switches"):
        flow.mode_figures(mode_reports(powerdown_clock_stopped=running))


# ---------------------------------------------------------------- route
def test_last_router_iteration_counts():
    log = case("route.log").replace("Number of violations = 0.", "Number of violations = 3.")
    assert flow.route_violations(log) == 3


def test_antenna_nets_count_as_violations():
    log = case("route.log") + "[INFO ANT-0002] Found 2 net violations.\n"
    assert flow.route_violations(log) == 2


# ---------------------------------------------------------------- missing or garbled
def test_missing_reports_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.collect(tmp_path)


def test_missing_timing_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.figures(**reports(timing_logs={"slow": case("sta_slow.log")}))


@pytest.mark.parametrize("bad", ["worst slack max 1.0x9", "worst slack max nan", "worst slack max"])
def test_garbled_slack_fails(bad):
    log = case("sta_slow.log").replace("worst slack max 1.0015", bad)
    with pytest.raises(flow.FlowError):
        flow.figures(**reports(timing_logs={"slow": log, "fast": case("sta_fast.log")}))


def test_route_log_without_router_summary_fails():
    log = "\n".join(line for line in case("route.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow.FlowError, match="router violation"):
        flow.route_violations(log)


def test_power_with_one_corner_fails():
    report = case("finish.rpt").split("Corner: fast\nGroup")[0]
    with pytest.raises(flow.FlowError, match="corners"):
        flow.corner_power(report)


def test_garbled_power_total_fails():
    report = case("finish.rpt").replace("6.46e-04 100.0%", "6.4?e-04 100.0%")
    with pytest.raises(flow.FlowError):
        flow.corner_power(report)


def test_garbled_cell_report_fails():
    log = case("cell_report.log").replace("  Inverter                                  1       5.44", "  Inverter  one")
    with pytest.raises(flow.FlowError, match="unread"):
        flow.cell_usage(log)


def test_complete_reports_are_collected(tmp_path):
    logs = tmp_path / "logs" / "ihp-sg13g2" / "decoder" / "base"
    finish = tmp_path / "reports" / "ihp-sg13g2" / "decoder" / "base"
    logs.mkdir(parents=True)
    finish.mkdir(parents=True)
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "cell_report.log", logs / "6_report.log")
    shutil.copy(CASES / "finish.rpt", finish / "6_finish.rpt")
    for corner in ("slow", "fast"):
        shutil.copy(CASES / f"sta_{corner}.log", tmp_path / f"sta_{corner}.log")
    assert flow.collect(tmp_path)["hold_slack_ns"] == pytest.approx(0.1242)
