# ==============================================================================
# test_psrr_curve.py  Rejection curve, its paths and the source sweep
# ==============================================================================

import numpy as np
import pytest

from yarstep import scripts

FREQUENCY = np.array([1e5, 1e6, 1e7, 1e8])


@pytest.fixture(scope="module")
def curve():
    return scripts.load("benches/psrr_curve.py")


def run(values):
    zero = np.zeros(FREQUENCY.size, dtype=complex)
    table = {name: zero.copy() for name in ("whole", "alone", "vb0", "vb1", "vy", "inverted", "injected")}
    table["hz"] = FREQUENCY.copy()
    for name, value in values.items():
        table[name] = np.broadcast_to(np.asarray(value, dtype=complex), FREQUENCY.shape).copy()
    return table


def known_runs():
    """Stack 4e-3, vb0 tone 2e-3 V/V through -3.4 V/V (the feedforward's part
    1.5e-3), vb1 tone 5e-3 V/V through -0.01 V/V."""
    stack = 4e-3 + 1e-3j
    transfer0, transfer1 = -3.4, -0.01
    vb0, vb1 = 2e-3 - 0.5e-3j, 5e-3
    impedance, injected = 1e3, 1.5e-6
    whole = stack + transfer0 * vb0 + transfer1 * vb1
    tone = run({"whole": whole, "alone": stack, "vb0": vb0, "vb1": vb1, "injected": injected})
    from_vb0 = run({"alone": transfer0})
    from_vb1 = run({"alone": transfer1})
    probe = run({"vb0": impedance})
    return (tone, from_vb0, from_vb1, probe), whole, stack, transfer0 * vb0, transfer1 * vb1


def test_paths_add_up_to_the_whole(curve):
    runs, whole, stack, through_vb0, through_vb1 = known_runs()
    result = curve.paths(*runs)
    assert result["rejection_db"] == pytest.approx(np.full(4, -20 * np.log10(abs(whole))), abs=1e-9)
    assert result["share"]["stack"][0] == pytest.approx(stack)
    assert result["share"]["vb0"][0] == pytest.approx(through_vb0)
    assert result["share"]["vb1"][0] == pytest.approx(through_vb1)
    assert result["share"]["feedforward"][0] == pytest.approx(-3.4 * 1.5e-3)
    assert result["share"]["vb0_other"][0] == pytest.approx(-3.4 * (2e-3 - 0.5e-3j - 1.5e-3))
    assert np.max(result["closure"]) < 1e-12


def test_missing_path_shows_in_the_closure(curve):
    runs, *_ = known_runs()
    runs[2]["alone"] = runs[2]["alone"] * 2
    assert np.max(curve.paths(*runs)["closure"]) > 0.01


def test_runs_at_other_frequencies_fail(curve):
    runs, *_ = known_runs()
    runs[3]["hz"] = runs[3]["hz"] * 1.1
    with pytest.raises(curve.CurveError):
        curve.paths(*runs)


def test_table_reading(curve, tmp_path):
    names = ["frequency"] + curve.COLUMNS
    rows = [" ".join(names)]
    for frequency in FREQUENCY:
        rows.append(" ".join([f"{frequency:e}", f"{frequency:e}"] + ["1e-3"] * (len(names) - 2)))
    path = tmp_path / "tone.txt"
    path.write_text("\n".join(rows) + "\n")
    table = curve.read_run(path)
    assert table["whole"][0] == pytest.approx(1e-3 + 1e-3j)

    path.write_text("\n".join(rows[:2] + [rows[2].replace("1e-3", "garbled", 1)] + rows[3:]) + "\n")
    with pytest.raises(curve.CurveError):
        curve.read_run(path)
    path.write_text("\n".join(rows[:2] + [rows[2].rsplit(" ", 1)[0]] + rows[3:]) + "\n")
    with pytest.raises(curve.CurveError):
        curve.read_run(path)
    with pytest.raises(curve.CurveError):
        curve.read_run(tmp_path / "absent.txt")


def test_source_sweep_reads_each_resistance_in_order(curve):
    log = "\n".join(["source_point 100000 0.512 4.97", "source_rejection 38.2",
                     "source_point 1e+06 0.511 4.95", "source_rejection 45.1"])
    figures = dict(curve.read_source(log, [1e5, 1e6]))
    assert figures["rejection_100k_db"] == 38.2
    assert figures["rejection_1000k_db"] == 45.1
    assert figures["iref_1000k_v"] == 0.511
    with pytest.raises(curve.CurveError):
        curve.read_source(log, [1e6, 1e5])
    with pytest.raises(curve.CurveError):
        curve.read_source(log.rsplit("\n", 1)[0], [1e5, 1e6])
