# ==============================================================================
# test_linearity.py  Known answers for INL, DNL and the test-mode prediction
# ==============================================================================

import numpy as np
import pytest

from yarstep import array_bench, linearity

UNIT = 19.6e-6


def ideal_currents():
    return UNIT * np.array([1, 2, 4, 8] + [16] * 15, dtype=float)


def sweep_of(currents):
    """Differential current of every code, built cell by cell."""
    total = currents.sum()
    sweep = np.empty(256)
    for code in range(256):
        on = sum(currents[bit] for bit in range(4) if code >> bit & 1)
        on += currents[4:4 + (code >> 4)].sum()
        sweep[code] = 2 * on - total
    return sweep


def test_states_follow_the_segmentation():
    assert list(np.flatnonzero(linearity.cell_states(0))) == []
    assert list(np.flatnonzero(linearity.cell_states(1))) == [0]
    assert list(np.flatnonzero(linearity.cell_states(8))) == [3]
    assert list(np.flatnonzero(linearity.cell_states(16))) == [4]
    assert list(np.flatnonzero(linearity.cell_states(0x25))) == [0, 2, 4, 5]
    assert linearity.cell_states(255).all()


# ---------------------------------------------------------------- endpoint fit
def test_ideal_transfer_has_no_error():
    sweep = sweep_of(ideal_currents())
    assert linearity.worst(linearity.inl(sweep)) < 1e-12
    assert linearity.worst(linearity.dnl(sweep)) < 1e-12
    assert linearity.lsb_size(sweep) == pytest.approx(2 * UNIT)


def test_one_unary_cell_one_percent_high():
    # The third unary cell (cell 6) turns on at code 48 and carries 16.16 units,
    # so the endpoint LSB is 255.16 / 255 units and
    # INL(48) = 0.16 * 207 / 255.16, DNL(48) = 255 * 1.16 / 255.16 - 1.
    currents = ideal_currents()
    currents[6] *= 1.01
    sweep = sweep_of(currents)
    error = linearity.inl(sweep)
    step = linearity.dnl(sweep)
    assert error[48] == pytest.approx(0.16 * 207 / 255.16, rel=1e-9)
    assert error[47] == pytest.approx(-0.16 * 47 / 255.16, rel=1e-9)
    assert linearity.worst(error) == pytest.approx(0.16 * 207 / 255.16, rel=1e-9)
    assert step[47] == pytest.approx(255 * 1.16 / 255.16 - 1, rel=1e-9)
    assert linearity.worst(step) == pytest.approx(255 * 1.16 / 255.16 - 1, rel=1e-9)


def test_inverted_transfer_reads_the_same():
    currents = ideal_currents()
    currents[6] *= 1.01
    sweep = sweep_of(currents)
    assert linearity.worst(linearity.inl(-sweep)) == pytest.approx(linearity.worst(linearity.inl(sweep)))


@pytest.mark.parametrize("values", [[0.3, -0.5], [-0.5, 0.3], [0.5, -0.3], [-0.3, 0.5]])
def test_worst_takes_the_magnitude_in_either_order(values):
    assert linearity.worst(values) == pytest.approx(0.5)


@pytest.mark.parametrize("first, second", [(5, 10), (10, 5)])
def test_worst_of_a_high_and_a_low_cell(first, second):
    # one unary cell 2 % high and another 3 % low, in both orders
    currents = ideal_currents()
    currents[first] *= 1.02
    currents[second] *= 0.97
    sweep = sweep_of(currents)
    lsb = (sweep[-1] - sweep[0]) / 255
    expected_inl = np.max(np.abs((sweep - sweep[0]) / lsb - np.arange(256)))
    expected_dnl = np.max(np.abs(np.diff(sweep) / lsb - 1))
    assert linearity.worst(linearity.inl(sweep)) == pytest.approx(expected_inl, rel=1e-12)
    assert linearity.worst(linearity.dnl(sweep)) == pytest.approx(expected_dnl, rel=1e-12)
    # The low cell's step, 15.52 units against the 15 units the binary cells
    # drop, is the worst DNL and is negative; the high cell's step is +0.32.
    units = lsb / (2 * UNIT)
    assert expected_dnl == pytest.approx(1 - (16 * 0.97 - 15) / units, rel=1e-9)
    assert expected_dnl > (16 * 1.02 - 15) / units - 1


# ---------------------------------------------------------------- test-mode prediction
def test_prediction_recovers_known_cell_currents():
    generator = np.random.default_rng(7)
    currents = ideal_currents() * (1 + 0.015 * generator.standard_normal(19))
    total = currents.sum()
    single = 2 * currents - total
    recovered = linearity.cell_currents(-total, single)
    assert np.allclose(recovered, currents, rtol=1e-12, atol=0)
    assert np.allclose(linearity.predicted_transfer(recovered), sweep_of(currents), rtol=1e-12, atol=1e-15)
    assert linearity.prediction_error(sweep_of(currents), -total, single) < 1e-9


def test_prediction_sees_a_cell_in_the_wrong_place():
    currents = ideal_currents()
    currents[4] *= 1.05
    total = currents.sum()
    swapped = currents.copy()
    swapped[[4, 18]] = swapped[[18, 4]]
    error = linearity.prediction_error(sweep_of(swapped), -total, 2 * currents - total)
    # cell 4 carries 0.8 units too many from code 16 up to code 239
    assert error == pytest.approx(0.8 * 255 / 255.8, rel=1e-9)


# ---------------------------------------------------------------- bad input
@pytest.mark.parametrize("sweep", [
    np.zeros(255),
    np.zeros(257),
    np.zeros(256),
    np.full(256, np.nan),
    [],
])
def test_bad_transfer_raises(sweep):
    with pytest.raises(ValueError):
        linearity.inl(sweep)
    with pytest.raises(ValueError):
        linearity.dnl(sweep)


def test_bad_test_mode_input_raises():
    currents = ideal_currents()
    total = currents.sum()
    with pytest.raises(ValueError):
        linearity.cell_currents(-total, (2 * currents - total)[:18])
    with pytest.raises(ValueError):
        linearity.cell_currents(np.nan, 2 * currents - total)
    with pytest.raises(ValueError):
        linearity.predicted_transfer(currents[:18])
    with pytest.raises(ValueError):
        linearity.worst([])


# ---------------------------------------------------------------- bench state table
COLUMNS = ["avdd", "avdd", "state", "steer0", "vb0", "xarr.vy4", "outp", "outn",
           "vsensep#branch", "vsensen#branch", "xbias.xlink.dt"]


def state_row(index, vy=0.5, sensed_p=2.5e-3, sensed_n=2.5e-3):
    # the first column is ngspice's scale, a copy of the first vector
    return [1.2, 1.2, index, index % 2, 0.31, vy, 1.2 - 50 * sensed_p, 1.2 - 50 * sensed_n,
            sensed_p, sensed_n, 0.0]


def write_table(folder, rows, columns=COLUMNS):
    path = folder / "states.txt"
    lines = []
    for row in rows:
        lines.append(" ".join(columns))
        lines.append(" ".join(f"{value:.10e}" if isinstance(value, float) or isinstance(value, int) else value
                              for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def clean_rows():
    # differential current 0, +1 mA and -1 mA, same 5 mA sum
    return [state_row(0), state_row(1, sensed_p=3.0e-3, sensed_n=2.0e-3),
            state_row(2, sensed_p=2.0e-3, sensed_n=3.0e-3)]


def test_state_labels():
    assert linearity.state_label(0) == "state 0 (code 0)"
    assert linearity.state_label(255) == "state 255 (code 255)"
    assert linearity.state_label(256) == "state 256 (cell 0 alone to outp)"
    assert linearity.state_label(274) == "state 274 (cell 18 alone to outp)"
    assert linearity.state_label(275) == "state 275 (all cells to outn)"


def test_bench_reads_a_clean_table(tmp_path):
    differential = array_bench.read_states(write_table(tmp_path, clean_rows()), 3)
    assert differential == pytest.approx([0.0, 1.0e-3, -1.0e-3], abs=1e-12)


def test_bench_refuses_a_jumped_state(tmp_path):
    rows = clean_rows()
    rows[2] = state_row(2, vy=-21.0, sensed_p=2.0e-3, sensed_n=3.0e-3)
    with pytest.raises(linearity.StateError, match=r"state 2 \(code 2\): node xarr\.vy4"):
        array_bench.read_states(write_table(tmp_path, rows), 3)


def test_bench_refuses_a_node_just_above_avdd(tmp_path):
    rows = clean_rows()
    rows[1] = state_row(1, vy=1.31, sensed_p=3.0e-3, sensed_n=2.0e-3)
    with pytest.raises(linearity.StateError, match=r"state 1 \(code 1\): node xarr\.vy4"):
        array_bench.read_states(write_table(tmp_path, rows), 3)
    rows[1] = state_row(1, vy=1.29, sensed_p=3.0e-3, sensed_n=2.0e-3)
    assert array_bench.read_states(write_table(tmp_path, rows), 3)[1] == pytest.approx(1.0e-3)


def test_bench_refuses_a_broken_current_sum(tmp_path):
    rows = clean_rows()
    # 5.0 mA against 5.0075 mA is 0.15 % off, 5.004 mA is 0.08 % and passes
    rows[1] = state_row(1, sensed_p=3.0e-3, sensed_n=2.004e-3)
    assert array_bench.read_states(write_table(tmp_path, rows), 3)[1] == pytest.approx(0.996e-3)
    rows[1] = state_row(1, sensed_p=3.0e-3, sensed_n=2.0075e-3)
    with pytest.raises(linearity.StateError, match=r"state 1 \(code 1\): the output currents"):
        array_bench.read_states(write_table(tmp_path, rows), 3)


def test_bench_refuses_a_table_it_cannot_check(tmp_path):
    rows = clean_rows()
    with pytest.raises(linearity.StateError, match="states, not 3"):
        array_bench.read_states(write_table(tmp_path, rows[:2]), 3)
    with pytest.raises(linearity.StateError, match="not 0 to 2 in order"):
        array_bench.read_states(write_table(tmp_path, [rows[0], rows[2], rows[1]]), 3)
    garbled = [list(row) for row in rows]
    garbled[1][6] = "1.1x5"
    with pytest.raises(linearity.StateError, match="state 1 holds a value"):
        array_bench.read_states(write_table(tmp_path, garbled), 3)
    garbled[1][6] = "nan"
    with pytest.raises(linearity.StateError, match="state 1, outp is not finite"):
        array_bench.read_states(write_table(tmp_path, garbled), 3)
    unsensed = [row[:-3] + row[-1:] for row in rows]
    with pytest.raises(linearity.StateError, match="no vsensep#branch"):
        array_bench.read_states(write_table(tmp_path, unsensed, COLUMNS[:-3] + COLUMNS[-1:]), 3)
    with pytest.raises(linearity.StateError):
        array_bench.read_states(write_table(tmp_path, []), 3)
    with pytest.raises(linearity.StateError):
        array_bench.read_states(tmp_path / "absent.txt", 3)
