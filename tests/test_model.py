# ==============================================================================
# test_model.py  Model fits and output against known answers
# ==============================================================================

import json
import pathlib

import numpy as np
import pytest

from yarstep import codes, linearity, model, record, scripts, spectrum

ROOT   = pathlib.Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
PERIOD = spectrum.CLOCK_PERIOD
SLOT   = PERIOD / spectrum.SLOTS_PER_CLOCK


def load_bench():
    return scripts.load("benches/model.py")


@pytest.fixture(scope="module")
def table():
    phase, _ = codes.search_phase()
    return codes.code_table(phase)


# ---------------------------------------------------------------- admittance
OUTP = model.Admittance(g0=2.0e-7, g_unit=3.1e-8, c0=2.75e-13, c_unit=2.3e-16)
OUTN = model.Admittance(g0=-1.5e-7, g_unit=2.6e-8, c0=2.70e-13, c_unit=-1.1e-16)


def synthetic_admittance(side, units, frequencies):
    return (side.conductance(units)[:, None]
            + 2j * np.pi * frequencies[None, :] * side.capacitance(units)[:, None])


@pytest.mark.parametrize("side", [OUTP, OUTN])
def test_admittance_fit_recovers_its_lines(side):
    units = np.array([0, 64, 128, 192, 255], dtype=float)
    frequencies = np.linspace(25e6, 200e6, 8)
    fitted = model.fit_admittance(units, frequencies, synthetic_admittance(side, units, frequencies))
    assert fitted.g0 == pytest.approx(side.g0, rel=1e-9)
    assert fitted.g_unit == pytest.approx(side.g_unit, rel=1e-9)
    assert fitted.c0 == pytest.approx(side.c0, rel=1e-9)
    assert fitted.c_unit == pytest.approx(side.c_unit, rel=1e-9)


def test_admittance_fit_refuses_too_little():
    frequencies = np.array([50e6, 100e6])
    units = np.array([128.0, 128.0])
    with pytest.raises(model.ModelError):
        model.fit_admittance(units, frequencies, synthetic_admittance(OUTP, units, frequencies))
    units = np.array([0.0, 255.0])
    broken = synthetic_admittance(OUTP, units, frequencies)
    broken[1, 0] = np.nan
    with pytest.raises(model.ModelError):
        model.fit_admittance(units, frequencies, broken)
    with pytest.raises(model.ModelError):
        model.fit_admittance(units, frequencies, broken[:, :1])


def test_two_injections_give_the_admittance_matrix():
    matrix = np.array([[9.4e-6 + 2e-4j, -3e-8 + 1e-7j], [5e-8 - 2e-7j, 1.5e-6 + 1.8e-4j]])
    voltages = np.array([[49.9 - 1.2j, 0.03 + 0.01j], [0.02 - 0.04j, 49.7 - 1.1j]])
    currents = matrix @ voltages
    assert np.allclose(model.solve_admittance(voltages, currents), matrix, rtol=1e-12, atol=0)


# ---------------------------------------------------------------- static currents
def test_static_states_are_read_in_the_listed_order(tmp_path):
    bench = load_bench()
    from yarstep import array_bench

    states = bench.TEST_STATES
    unit = 19.6e-6
    currents = unit * model.UNITS * (1 + 0.01 * np.sin(np.arange(linearity.CELLS)))
    total = currents.sum()
    differential = np.concatenate([2 * currents - total, [-total]])
    names = ["state", "avdd", "state", "outp", "vsensep#branch", "vsensen#branch"]
    lines = []
    for state, value in zip(states, differential):
        sensed_p = (total + value) / 2
        sensed_n = (total - value) / 2
        lines += [" ".join(names), f"{state} 1.2 {state} {1.2 - 50 * sensed_p:.10e} {sensed_p:.12e} {sensed_n:.12e}"]
    path = tmp_path / "states.txt"
    path.write_text("\n".join(lines) + "\n")

    read = array_bench.read_states(path, states)
    recovered = linearity.cell_currents(read[-1], read[:-1])
    assert recovered == pytest.approx(currents, rel=1e-9)
    with pytest.raises(linearity.StateError, match="in order"):
        array_bench.read_states(path, states[::-1])


# ---------------------------------------------------------------- switching
SWITCHING = model.Switching(
    delay=540e-12, slope=1.5e-12, level=0.07e-12,
    glitch=(model.Glitch(on=4.0e-15, on_activity=0.20e-15, off=-1.5e-15, off_activity=0.05e-15,
                         binary_on=1.2e-15, binary_off=-0.7e-15, level=0.03e-15),
            model.Glitch(on=2.5e-15, on_activity=-0.10e-15, off=-3.0e-15, off_activity=0.15e-15,
                         binary_on=-0.9e-15, binary_off=0.5e-15, level=-0.02e-15)))
GLITCH_DELAY = 450e-12
GLITCH_WIDTH = 40e-12


def synthetic_model():
    unit = 19.6e-6
    currents = unit * model.UNITS * (1 + 0.02 * np.cos(np.arange(linearity.CELLS)))
    return model.Model(currents=currents, sides=(OUTP, OUTN), pad=0.25e-12, switching=SWITCHING)


def synthetic_transient(fitted, sequence, edges, step=2e-12):
    """Both outputs' drops for a code sequence, each glitch drawn as a
    Gaussian pulse well after the crossing, so that it moves no crossing."""
    quiet = model.Switching(fitted.switching.delay, fitted.switching.slope,
                            (model.Glitch(0, 0, 0, 0), model.Glitch(0, 0, 0, 0)), fitted.switching.level)
    still = model.Model(currents=fitted.currents, sides=fitted.sides, pad=fitted.pad, switching=quiet)
    # the first code holds from before the record
    outp, outn = model.code_traces(still, sequence, np.concatenate(([-1e-9], edges[1:])))
    time = np.arange(0.0, edges[-1] + 3e-9, step)
    drops = [outp.value(time), outn.value(time)]

    states = np.array([linearity.cell_states(code) for code in sequence])
    for j in range(1, len(sequence)):
        cells = int(np.count_nonzero(states[j] != states[j - 1]))
        level = model.signed_level(sequence[j - 1], sequence[j])
        delay = fitted.switching.switch_delay(max(cells, 1), sequence[j - 1], sequence[j])
        centre = edges[j] + delay + GLITCH_DELAY
        shape = np.exp(-0.5 * ((time - centre) / GLITCH_WIDTH) ** 2) / (np.sqrt(2 * np.pi) * GLITCH_WIDTH)
        for side, side_edges in enumerate(model.side_edges(states[j - 1], states[j])):
            charge = fitted.switching.glitch[side].charge(side_edges, cells, level)
            drops[side] = drops[side] + charge * model.LOAD_OHM * shape
    return time, drops


def test_switching_fit_recovers_delay_and_glitch():
    bench = load_bench()
    fitted = synthetic_model()
    sequence = bench.SWITCHING_CODES
    edges = bench.DRIVER_FIRST_EDGE + PERIOD * np.arange(len(sequence))
    time, drops = synthetic_transient(fitted, sequence, edges)
    avdd = np.full_like(time, 1.2)

    switched, steps = model.measure_switching(time, avdd - drops[0], avdd - drops[1], avdd, sequence, edges,
                                              fitted.sides, fitted.pad)
    assert switched.delay == pytest.approx(SWITCHING.delay, abs=0.5e-12)
    assert switched.slope == pytest.approx(SWITCHING.slope, rel=0.1)
    assert switched.level == pytest.approx(SWITCHING.level, rel=0.1)
    for found, known in zip(switched.glitch, SWITCHING.glitch):
        assert found.on == pytest.approx(known.on, rel=0.05)
        assert found.off == pytest.approx(known.off, rel=0.05)
        assert found.on_activity == pytest.approx(known.on_activity, abs=0.03e-15)
        assert found.off_activity == pytest.approx(known.off_activity, abs=0.03e-15)
        assert found.binary_on == pytest.approx(known.binary_on, rel=0.1)
        assert found.binary_off == pytest.approx(known.binary_off, rel=0.1)
        assert found.level == pytest.approx(known.level, rel=0.1)
    assert [step.cells for step in steps][:4] == [1, 1, 1, 3]


def test_switching_fit_needs_two_cell_counts():
    step = model.Step(before=0x00, after=0x10, edge=0.0, crossing=600e-12, switch=580e-12, charges=(0.0, 0.0))
    again = model.Step(before=0x10, after=0x00, edge=5e-9, crossing=5.6e-9, switch=5.58e-9, charges=(0.0, 0.0))
    with pytest.raises(model.ModelError):
        model.fit_delay([step, again])
    with pytest.raises(model.ModelError):
        model.fit_glitch([step, again])


def test_a_flat_output_is_refused():
    time = np.linspace(0, 5e-9, 501)
    flat = np.full_like(time, 1.2)
    with pytest.raises(model.ModelError, match="the output moved 0.00 mV"):
        model.measure_switching(time, flat, flat, flat, [0x00, 0x10, 0x30], [0.5e-9, 1.5e-9, 3.0e-9],
                                (OUTP, OUTN), 0.25e-12)


def test_crossing_is_interpolated_and_a_missing_one_refused():
    time = np.linspace(0.0, 1e-9, 11)
    value = np.where(time < 0.45e-9, 0.0, 1.0)
    assert model.crossing_after(time, value, 0.5, 0.0) == pytest.approx(0.45e-9)
    with pytest.raises(model.ModelError, match="never crosses"):
        model.crossing_after(time, value, 2.0, 0.0)


# ---------------------------------------------------------------- output of the code table
def test_trace_integral_matches_its_values():
    trace = model.side_trace([0.0, 1e-9, 2e-9], [1e-3, 3e-3, 0.0], [1e-5, 2e-5, 0.0],
                             [0.5e-12, 0.6e-12, 0.55e-12], [0.0, 5e-15, -2e-15])
    time = np.linspace(1e-9 + 1e-15, 3e-9, 200001)
    numeric = np.trapezoid(trace.value(time), time)
    assert trace.integral([3e-9])[0] - trace.integral([time[0]])[0] == pytest.approx(numeric, rel=1e-6)
    # a glitch charge q adds q R_parallel to the area
    without = model.side_trace([0.0, 1e-9, 2e-9], [1e-3, 3e-3, 0.0], [1e-5, 2e-5, 0.0],
                               [0.5e-12, 0.6e-12, 0.55e-12], [0.0, 0.0, -2e-15])
    parallel = 1 / (1 / 50 + 2e-5)
    assert trace.integral([1.9e-9])[0] - without.integral([1.9e-9])[0] == pytest.approx(5e-15 * parallel, rel=1e-6)


def test_ideal_model_reads_the_tables_ideal_sfdr(table):
    sine = record.read_averages(model.sine_averages(model.ideal_model(), table))
    assert sine.result.sfdr_dbc == pytest.approx(62.60, abs=0.02)
    assert sine.result.sfdr_dbc == pytest.approx(sine.ideal_sfdr_dbc, abs=0.02)
    assert sine.own.spur_dbc < -100


def expected_glitch_averages(table, unit, charges, delay, edge_offset=25e-12, record_start=40e-9):
    """Held differential output R I (255 - 2 code) in slots, and each clock's
    unary on-charges (outp, outn) drawn from the side that the cells steer to."""
    states = linearity.code_table()[np.asarray(table)]
    held = model.LOAD_OHM * unit * (model.FULL_UNITS - 2 * np.asarray(table, dtype=float))
    averages = np.zeros(spectrum.SLOTS)
    clocks = np.arange(-2, table.size + 10)
    for clock in clocks:
        code = clock % table.size
        previous = (clock - 1) % table.size
        start = (clock + 1) * PERIOD + edge_offset + delay - record_start
        stop = start + PERIOD
        for slot in range(spectrum.SLOTS):
            left, right = slot * SLOT, (slot + 1) * SLOT
            overlap = max(0.0, min(right, stop) - max(left, start))
            averages[slot] += held[code] * overlap / SLOT
        unary = ~model.BINARY
        rising = model.UNITS[states[code] & ~states[previous] & unary].sum()
        falling = model.UNITS[~states[code] & states[previous] & unary].sum()
        slot = int(np.floor(start / SLOT))
        if 0 <= slot < spectrum.SLOTS:
            # outp takes its charge for rising units, outn for falling ones
            glitch = charges[1] * falling - charges[0] * rising
            averages[slot] += model.LOAD_OHM * glitch / linearity.UNARY_WEIGHT / SLOT
    return averages


def test_glitch_charge_gives_its_calculated_spectrum(table):
    # Equal charges on both outputs only move the step, so outp alone takes one.
    charges = (20e-15, 0.0)
    fitted = model.ideal_model()
    fitted.switching.glitch = (model.Glitch(charges[0], 0, 0, 0), model.Glitch(charges[1], 0, 0, 0))
    averages = model.sine_averages(fitted, table)
    unit = 5e-3 / model.FULL_UNITS
    expected = expected_glitch_averages(table, unit, charges, fitted.switching.delay)
    assert averages == pytest.approx(expected, abs=1e-9)
    sine = record.read_averages(averages)
    assert sine.result.sfdr_dbc < 62.6 - 3


# ---------------------------------------------------------------- simulation output
def test_tables_refuse_missing_or_garbled_output(tmp_path):
    bench = load_bench()
    with pytest.raises(bench.BenchError, match="no such simulation output"):
        bench.read_table(tmp_path / "absent.txt", ["frequency"])
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.read_table(CASES / "model_noise_garbled.txt", ["frequency", "onoise_spectrum"])
    with pytest.raises(bench.BenchError, match="not finite"):
        bench.read_table(CASES / "model_noise_nan.txt", ["frequency", "onoise_spectrum"])
    with pytest.raises(bench.BenchError, match="no column onoise_spectrum"):
        bench.read_table(CASES / "model_noise_unnamed.txt", ["frequency", "onoise_spectrum"])
    empty = tmp_path / "empty.txt"
    empty.write_text(" frequency onoise_spectrum\n")
    with pytest.raises(bench.BenchError, match="no rows"):
        bench.read_table(empty, ["frequency", "onoise_spectrum"])


def test_noise_density_is_the_band_rms():
    bench = load_bench()
    assert bench.read_noise(CASES / "model_noise.txt") == pytest.approx(2e-9, rel=1e-9)


def test_admittance_table_must_hold_every_code(tmp_path):
    bench = load_bench()
    names = "frequency hz state_index inject vpr vpi vnr vni ipr ipi inr ini"
    rows = []
    for code in bench.CODES_AC[:-1]:
        for inject in range(2):
            rows += [names, f"5e7 5e7 {code} {inject} 50 -1 0 0 1e-4 1e-3 0 0"]
    path = tmp_path / "admittance.txt"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(bench.BenchError, match="rows, not"):
        bench.read_admittance(path)


def test_sine_trace_must_be_there(tmp_path):
    with pytest.raises(spectrum.RecordError):
        record.read_trace(tmp_path / "sfdr_trace.txt")
    with pytest.raises(spectrum.RecordError):
        record.read_trace(CASES / "garbled_record.txt")


# ---------------------------------------------------------------- decks
def test_switching_deck_replaces_only_the_stimulus():
    bench = load_bench()
    deck = bench.switching_deck("header.spice", "cells.spice", bench.SWITCHING_CODES)
    lines = deck.splitlines()
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert sum(line.startswith("Vd") for line in lines) == linearity.CELLS
    assert sum(line.startswith(".ic ") for line in lines) == linearity.CELLS
    assert sum(line.startswith(".control") for line in lines) == 1
    assert any(line.startswith("Xdriver18 ") for line in lines)
    assert any(line.startswith("Xwvswl ") for line in lines)
    # cell 11, the eighth unary cell, turns on with the second code
    assert "Vd11 ds11 0 PWL(0 0 6.3n 0 6.4n {vdd}" in deck


def test_saved_model_reads_back_the_same(tmp_path, table):
    fitted = synthetic_model()
    model.save(fitted, tmp_path / "model.json")
    again = model.load(tmp_path / "model.json")
    assert again.switching == fitted.switching
    assert again.sides == fitted.sides
    assert np.array_equal(model.sine_averages(again, table), model.sine_averages(fitted, table))


def test_mismatch_sweep_refuses_a_garbled_sample(tmp_path):
    sweeps = scripts.load("benches/model_sweeps.py")
    currents = list(synthetic_model().currents)
    for number, values in [(1, currents), (2, currents[::-1])]:
        folder = tmp_path / f"tt_sample_{number}"
        folder.mkdir()
        (folder / "currents.json").write_text(json.dumps({"currents": values}))
    found = sweeps.sample_currents(tmp_path)
    assert sorted(found) == [1, 2]
    assert found[2][0] == pytest.approx(currents[-1])
    (tmp_path / "tt_sample_2" / "currents.json").write_text(json.dumps({"currents": currents[:18]}))
    with pytest.raises(ValueError, match="not 19 finite cell currents"):
        sweeps.sample_currents(tmp_path)
