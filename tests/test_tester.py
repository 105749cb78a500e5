# ==============================================================================
# test_tester.py  Tester procedure against hand-worked parts and bad logs
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from yarstep import tester

CASES = Path(__file__).parent / "cases"
UNIT = 19.6e-6
LEAK_OUTP = 0.3e-6
LEAK_OUTN = 0.1e-6


# ---------------------------------------------------------------- parts
def weights(errors):
    """Cell weights in units, with errors in units added by cell number."""
    units = np.array([1, 2, 4, 8] + [16] * 15, dtype=float)
    for cell, error in errors.items():
        units[cell] += error
    return units


def write_log(path, units):
    """The 20 readings of a part, with a leak into each pin in every state."""
    total = units.sum() * UNIT
    lines = ["state,i_outp_a,i_outn_a"]
    for cell, weight in enumerate(units):
        current = weight * UNIT
        lines.append(f"cell{cell},{current + LEAK_OUTP:.12e},{total - current + LEAK_OUTN:.12e}")
    lines.append(f"all_outn,{LEAK_OUTP:.12e},{total + LEAK_OUTN:.12e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def stepwise(steps):
    """Error at every code from the codes where it steps, worked by hand."""
    errors = np.zeros(256)
    for code, level in steps:
        errors[code:] = level
    return errors


# ---------------------------------------------------------------- known answers
def test_hand_worked_part():
    # Cells 4, 9 and 14 carry 16.3, 15.55 and 16.15 units and turn on at
    # codes 16, 96 and 176. The errors add up to zero, so the endpoint LSB is
    # exactly one unit (39.2 uA of differential current) and each cell's
    # error stands in the INL from its code up.
    prediction = tester.predict(tester.read_log(CASES / "tester_hand_worked.csv"))
    assert prediction.currents == pytest.approx(weights({4: 0.3, 9: -0.45, 14: 0.15}) * UNIT, rel=1e-9)
    assert prediction.lsb == pytest.approx(2 * UNIT, rel=1e-9)

    inl = stepwise([(16, 0.3), (96, -0.15), (176, 0.0)])
    assert np.allclose(prediction.inl, inl, atol=1e-9)
    dnl = np.zeros(255)
    dnl[16 - 1], dnl[96 - 1], dnl[176 - 1] = 0.3, -0.45, 0.15
    assert np.allclose(prediction.dnl, dnl, atol=1e-9)

    assert (prediction.worst_inl, prediction.worst_inl_code) == (pytest.approx(0.3), 16)
    assert (prediction.worst_dnl, prediction.worst_dnl_code) == (pytest.approx(-0.45), 96)
    assert prediction.passed


def test_binary_cell_and_scale(tmp_path):
    # Cell 3 at 8.2 units, cell 17 at 16.05 and cell 18 at 15.75: bit 3 adds
    # 0.2, code 224 adds 0.05 and code 240 takes 0.25. The worst INL is 0.25
    # from code 232 to 239, the worst DNL -0.45 at code 240 (from 0.25 to
    # -0.2). A part at twice the unit current reads the same in LSB.
    for scale in (1, 2):
        units = weights({3: 0.2, 17: 0.05, 18: -0.25}) * scale
        log = write_log(tmp_path / f"binary_{scale}.csv", units)
        prediction = tester.predict(tester.read_log(log))
        bit3 = 0.2 * ((np.arange(256) >> 3) & 1)
        inl = bit3 + stepwise([(224, 0.05), (240, -0.2)])
        assert np.allclose(prediction.inl, inl, atol=1e-9)
        assert np.allclose(prediction.dnl, np.diff(inl), atol=1e-9)
        assert (prediction.worst_inl, prediction.worst_inl_code) == (pytest.approx(0.25), 232)
        assert (prediction.worst_dnl, prediction.worst_dnl_code) == (pytest.approx(-0.45), 240)


# The same three errors in four orders on cells 4, 9 and 14
ORDERS = [
    # errors, worst INL and its code, worst DNL and its code
    ((0.3, -0.45, 0.15), 0.3, 16, -0.45, 96),
    ((0.15, -0.45, 0.3), -0.3, 96, -0.45, 96),
    ((-0.45, 0.15, 0.3), -0.45, 16, -0.45, 16),
    ((0.15, 0.3, -0.45), 0.45, 96, -0.45, 176),
]


@pytest.mark.parametrize("errors, inl, inl_code, dnl, dnl_code", ORDERS)
def test_worst_wherever_it_sits(tmp_path, errors, inl, inl_code, dnl, dnl_code):
    units = weights(dict(zip((4, 9, 14), errors)))
    prediction = tester.predict(tester.read_log(write_log(tmp_path / "part.csv", units)))
    first, second, third = errors
    assert np.allclose(prediction.inl, stepwise([(16, first), (96, first + second), (176, 0.0)]), atol=1e-9)
    assert prediction.worst_inl == pytest.approx(inl, abs=1e-9)
    assert prediction.worst_inl_code == inl_code
    assert prediction.worst_dnl == pytest.approx(dnl, abs=1e-9)
    assert prediction.worst_dnl_code == dnl_code


# ---------------------------------------------------------------- limits
def test_dnl_over_its_limit_fails(tmp_path, capsys):
    # 0.6 units on cell 4, -0.65 on cell 9 and 0.05 on cell 14: INL 0.6
    # passes, the DNL step of -0.65 at code 96 fails
    log = write_log(tmp_path / "part.csv", weights({4: 0.6, 9: -0.65, 14: 0.05}))
    assert tester.main([str(log)]) == tester.EXIT_FAIL
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "FAIL"
    assert lines[-4].split() == ["INL", "+0.60000", "16", "0.75", "pass"]
    assert lines[-3].split() == ["DNL", "-0.65000", "96", "0.50", "fail"]


def test_inl_over_its_limit_fails(tmp_path, capsys):
    # 0.4 units on cells 4 and 5, -0.4 on cells 17 and 18: INL 0.8 from code
    # 32 fails while every DNL step is 0.4
    log = write_log(tmp_path / "part.csv", weights({4: 0.4, 5: 0.4, 17: -0.4, 18: -0.4}))
    assert tester.main([str(log)]) == tester.EXIT_FAIL
    lines = capsys.readouterr().out.splitlines()
    assert lines[-4].split() == ["INL", "+0.80000", "32", "0.75", "fail"]
    assert lines[-3].split()[-1] == "pass"


def test_limits_hold_at_their_bounds(tmp_path):
    prediction = tester.predict(tester.read_log(write_log(tmp_path / "part.csv", weights({4: 0.5, 9: -0.5}))))
    assert prediction.passed


def test_report_lists_every_cell_and_code(tmp_path, capsys):
    assert tester.main([str(CASES / "tester_hand_worked.csv")]) == 0
    out = capsys.readouterr().out
    assert "   4     319.4800   16.3000" in out
    assert "  96   -0.15000    -0.45000\n" in out
    assert " 255    0.00000     0.00000\n" in out
    assert out.splitlines()[-1] == "PASS"


def test_bench_example_passes():
    # worst |INL| sample of the 30 at tt (the file's own note names the run)
    prediction = tester.predict(tester.read_log(CASES / "tester_tt_worst_inl.csv"))
    assert prediction.passed
    assert abs(prediction.worst_inl) == pytest.approx(0.21315, abs=5e-5)
    assert prediction.worst_inl_code == 172


# ---------------------------------------------------------------- bad logs
@pytest.mark.parametrize("case, message", [
    ("tester_missing_state.csv", "19 readings, not 20; missing: cell7"),
    ("tester_duplicate_state.csv", "read twice: cell3; missing: cell8"),
    ("tester_wrong_count.csv", "21 readings, not 20; read twice: all_outn"),
    ("tester_not_a_number.csv", r"line 15: i_outn_a of cell12 is not a number \('3.05E-3 A'\)"),
])
def test_bad_log_is_refused(case, message, capsys):
    with pytest.raises(tester.ReadingError, match=message):
        tester.read_log(CASES / case)
    assert tester.main([str(CASES / case)]) == tester.EXIT_REFUSED
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "tester: refused:" in captured.err


def replace_line(text, state, line):
    return "\n".join(line if row.startswith(f"{state},") else row for row in text.splitlines()) + "\n"


HEADER = "state,i_outp_a,i_outn_a\n"


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("cell5,", "cell19,"), "unknown state 'cell19'"),
    (lambda text: text.replace("i_outn_a", "i_outn"), "no column i_outn_a"),
    (lambda text: replace_line(text, "cell5", "cell5,nan,3.0e-3"), "i_outp_a of cell5 is not a number"),
    (lambda text: replace_line(text, "cell6", "cell6,inf,3.0e-3"), "i_outp_a of cell6 is not a number"),
    (lambda text: replace_line(text, "cell1", "cell1,2e-5"), "i_outn_a of cell1 is not a number"),
    (lambda text: replace_line(text, "cell2", "cell2,,4.9e-3"), "i_outp_a of cell2 is not a number"),
    (lambda text: "", "no readings"),
    (lambda text: HEADER, "0 readings, not 20"),
])
def test_garbled_log_is_refused(tmp_path, edit, message):
    text = (CASES / "tester_hand_worked.csv").read_text()
    path = tmp_path / "garbled.csv"
    path.write_text(edit(text))
    with pytest.raises(tester.ReadingError, match=message):
        tester.read_log(path)


def test_absent_or_binary_log_is_refused(tmp_path):
    assert tester.main([str(tmp_path / "absent.csv")]) == tester.EXIT_REFUSED
    binary = tmp_path / "binary.csv"
    binary.write_bytes(b"state,i_outp_a,i_outn_a\n\xff\xfe\x00\x81\n")
    with pytest.raises(tester.ReadingError, match="not a text file"):
        tester.read_log(binary)


def test_readings_without_a_step_are_refused(tmp_path):
    log = write_log(tmp_path / "dead.csv", np.zeros(19))
    with pytest.raises(tester.ReadingError, match="no full-scale step"):
        tester.predict(tester.read_log(log))
