# ==============================================================================
# test_spectrum.py  Slot-averaged SFDR against known records
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest
from scipy.signal import lfilter

from yarstep import codes, spectrum
from yarstep.spectrum import RecordError

CASES  = Path(__file__).parent / "cases"
PERIOD = 5e-9
SLOT   = PERIOD / 16
RECORD = 2048 * SLOT


# ------------------------------------------------------------------ records
@pytest.fixture(scope="module")
def best():
    phase, ideal = codes.search_phase()
    return phase, ideal, codes.code_table(phase)


def hold_record(table, clocks):
    """Vertices of the table held for whole clocks, steps as repeated times."""
    time = []
    value = []
    for n in range(clocks):
        level = float(table[n % len(table)])
        time += [n * PERIOD, (n + 1) * PERIOD]
        value += [level, level]
    return np.array(time), np.array(value)


def glitch_record(table, clocks, offset, width, charge):
    """Hold record with a triangular pulse of charge * (cells switching)."""
    unary = np.asarray(table) // 16
    time = []
    value = []
    for n in range(clocks):
        level = float(table[n % len(table)])
        switching = abs(int(unary[n % len(table)]) - int(unary[(n - 1) % len(table)]))
        start = n * PERIOD
        time += [start]
        value += [level]
        if switching:
            height = 2 * charge * switching / width
            time += [start + offset, start + offset + width / 2, start + offset + width]
            value += [level, level + height, level]
        time += [(n + 1) * PERIOD]
        value += [level]
    return np.array(time), np.array(value)


def triangle_charge_before(edge, start, width, height):
    """Area of a triangle (start, width, peak height) left of edge."""
    peak = start + width / 2
    total = height * width / 2
    if edge <= start:
        return 0.0
    if edge >= start + width:
        return total
    if edge <= peak:
        return height * (edge - start) ** 2 / width
    return total - height * (start + width - edge) ** 2 / width


def expected_glitch_sfdr(table, offset, width, charge):
    """Independent slot averages and SFDR of one period of glitch_record."""
    unary = np.asarray(table) // 16
    averages = np.repeat(np.asarray(table, dtype=float), 16)
    for n in range(len(table)):
        switching = abs(int(unary[n]) - int(unary[n - 1]))
        if not switching:
            continue
        height = 2 * charge * switching / width
        start = n * PERIOD + offset
        for slot in range(16 * n, 16 * n + 18):
            left = triangle_charge_before(slot * SLOT, start, width, height)
            right = triangle_charge_before((slot + 1) * SLOT, start, width, height)
            averages[slot % averages.size] += (right - left) / SLOT

    magnitude = np.abs(np.fft.fft(averages))[:65]
    others = np.concatenate((magnitude[1:29], magnitude[30:65]))
    return 20 * np.log10(magnitude[29] / others.max())


def sine_record(amplitude, harmonics, step=5e-12, periods=1.1):
    """Sine at bin 29 plus (bin, dBc, phase) harmonics, sampled every step."""
    time = np.arange(0, periods * RECORD + step, step)
    value = amplitude * np.sin(2 * np.pi * 29 * time / RECORD)
    for bin_, dbc, phase in harmonics:
        value += amplitude * 10 ** (dbc / 20) * np.sin(2 * np.pi * bin_ * time / RECORD + phase)
    return time, value


def slot_gain(bin_):
    """Gain of a slot average at the frequency of bin_."""
    return np.sinc(bin_ / RECORD * SLOT)


def write_wrdata(path, time, *values):
    columns = []
    for value in values:
        columns += [time, value]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


# ------------------------------------------------------------------ ideal table
def test_ideal_hold_record_reads_ideal_sfdr(best):
    _, ideal, table = best
    time, value = hold_record(table, 140)
    result = spectrum.spectrum(time, value, t0=4 * PERIOD)
    assert result.sfdr_dbc == pytest.approx(ideal, abs=0.01)
    # A whole-clock hold droops by the Dirichlet factor of 16 slots at bin 29
    droop = np.sin(np.pi * 29 / 128) / (16 * np.sin(np.pi * 29 / 2048))
    assert result.fundamental == pytest.approx(127.5 * droop, rel=0.01)


def test_phase_search_beats_zero_phase(best):
    phase, ideal, _ = best
    assert 0 < phase < 2 * np.pi / 128
    assert ideal > codes.ideal_sfdr(codes.code_table(0.0)) + 1


# ------------------------------------------------------------------ glitches
@pytest.mark.parametrize("offset_ps", [0, 100, 200, 250, 290])
def test_glitch_spur_at_grid_offsets(best, offset_ps):
    _, ideal, table = best
    offset = offset_ps * 1e-12
    width = 40e-12
    charge = 1.0 * SLOT  # one LSB held for one slot, per switching cell

    time, value = glitch_record(table, 140, offset, width, charge)
    result = spectrum.spectrum(time, value, t0=0.0)
    expected = expected_glitch_sfdr(table, offset, width, charge)

    assert expected < ideal - 3
    assert result.sfdr_dbc == pytest.approx(expected, abs=0.5)


def test_glitch_reads_the_same_at_every_offset(best):
    table = best[2]
    figures = []
    for offset_ps in (0, 100, 200, 250):
        time, value = glitch_record(table, 140, offset_ps * 1e-12, 40e-12, SLOT)
        figures.append(spectrum.spectrum(time, value, t0=0.0).sfdr_dbc)
    assert np.ptp(figures) < 0.01


# ------------------------------------------------------------------ record position
def test_record_shifted_by_one_and_a_half_clocks(best):
    table = best[2]
    time, value = glitch_record(table, 300, 120e-12, 40e-12, SLOT)

    # First-order settling of about 65 ps, as the loaded output would show. The
    # grid sits half a step off the clock edges, so no sample lands on a step.
    step = 2e-12
    fine = (np.arange(int(time[-1] / step) - 1) + 0.5) * step
    target = np.interp(fine, time, value)
    decay = np.exp(-step / 65e-12)
    settled, _ = lfilter([1 - decay], [1, -decay], target, zi=[decay * target[0]])

    first = spectrum.spectrum(fine, settled, t0=10 * PERIOD)
    shifted = spectrum.spectrum(fine, settled, t0=11.5 * PERIOD)
    assert shifted.sfdr_dbc == pytest.approx(first.sfdr_dbc, abs=1e-3)
    assert shifted.spur_bin == first.spur_bin


# ------------------------------------------------------------------ known tones
def test_second_harmonic_at_minus_50_dbc():
    time, value = sine_record(0.25, [(58, -50, 0.3)])
    result = spectrum.spectrum(time, value, t0=0.0, full_scale=0.25)
    expected = 50 + 20 * np.log10(slot_gain(29) / slot_gain(58))
    assert result.sfdr_dbc == pytest.approx(expected, abs=0.02)
    assert result.spur_bin == 58
    assert result.fundamental == pytest.approx(0.25 * slot_gain(29), rel=1e-4)
    assert result.spur_dbfs == pytest.approx(-50 + 20 * np.log10(slot_gain(58)), abs=0.02)


@pytest.mark.parametrize("low, high", [(-60, -45), (-45, -60)])
def test_worst_spur_in_both_orders(low, high):
    time, value = sine_record(1.0, [(7, low, 0.0), (50, high, 1.0)])
    result = spectrum.spectrum(time, value, t0=0.0)
    worst_bin = 7 if low > high else 50
    assert result.spur_bin == worst_bin
    assert result.sfdr_dbc == pytest.approx(45, abs=0.05)


def test_dc_and_bins_above_64_are_ignored():
    time, value = sine_record(1.0, [(90, -20, 0.0), (33, -55, 0.0)])
    value = value + 3.0
    result = spectrum.spectrum(time, value, t0=0.0)
    assert result.spur_bin == 33
    assert result.sfdr_dbc == pytest.approx(55, abs=0.05)


def test_half_scale_reads_minus_6_dbfs():
    time, value = sine_record(0.125, [(58, -50, 0.0)])
    result = spectrum.spectrum(time, value, t0=0.0, full_scale=0.25)
    assert result.levels_dbfs[29] == pytest.approx(-6.02, abs=0.02)


# ------------------------------------------------------------------ files
def test_wrdata_file_round_trip(tmp_path):
    time, value = sine_record(0.25, [(58, -50, 0.3)], step=20e-12)
    path = tmp_path / "trace.txt"
    write_wrdata(path, time, value + 1.0, np.full_like(value, 1.0))
    direct = spectrum.spectrum(time, value, t0=0.0)
    read = spectrum.record_spectrum(path, t0=0.0)
    assert read.sfdr_dbc == pytest.approx(direct.sfdr_dbc, abs=1e-6)


def test_plot_writes_png(tmp_path):
    time, value = sine_record(0.25, [(58, -50, 0.3)], step=20e-12)
    result = spectrum.spectrum(time, value, t0=0.0, full_scale=0.25)
    path = tmp_path / "spectrum.png"
    spectrum.plot_spectrum(result, path, title="test tone")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ------------------------------------------------------------------ bad records
def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        spectrum.record_spectrum(tmp_path / "absent.txt", t0=0.0)


def test_empty_record_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(RecordError):
        spectrum.record_spectrum(path, t0=0.0)


@pytest.mark.parametrize("name", ["garbled_record.txt", "ragged_record.txt",
                                  "nan_record.txt", "reversed_time_record.txt"])
def test_bad_record_case_fails(name):
    with pytest.raises(RecordError):
        spectrum.record_spectrum(CASES / name, t0=0.0)


def test_short_record_fails():
    time, value = sine_record(0.25, [], step=20e-12, periods=0.9)
    with pytest.raises(RecordError):
        spectrum.spectrum(time, value, t0=0.0)


def test_record_starting_after_t0_fails():
    time, value = sine_record(0.25, [], step=20e-12, periods=1.2)
    with pytest.raises(RecordError):
        spectrum.spectrum(time + 1e-9, value, t0=0.0)


def test_non_monotonic_time_fails():
    time, value = sine_record(0.25, [], step=20e-12)
    time[5000], time[5001] = time[5001], time[5000]
    with pytest.raises(RecordError):
        spectrum.spectrum(time, value, t0=0.0)


# ------------------------------------------------------------------ circuit's own spur
def delayed(averages, delay):
    """Averages of a periodic record delayed by delay seconds, by the shift theorem."""
    bins = np.fft.rfftfreq(averages.size, d=1.0 / averages.size)
    shift = np.exp(-2j * np.pi * bins * delay / RECORD)
    return np.fft.irfft(np.fft.rfft(averages) * shift, n=averages.size)


def dac_record(table, gain, delay, spurs=()):
    """Ideal hold averages scaled, delayed and offset, with tones (bin, dBc) added."""
    ideal = codes.hold_averages(table)
    record = 0.6 + gain * delayed(ideal, delay)
    fundamental = abs(gain) * spectrum.slot_spectrum(ideal).fundamental
    slots = np.arange(ideal.size)
    for bin_, level in spurs:
        amplitude = fundamental * 10 ** (level / 20)
        record += amplitude * np.cos(2 * np.pi * bin_ * slots / ideal.size + 0.7)
    return ideal, record


@pytest.mark.parametrize("gain, delay", [(-1.96e-3, 2 * PERIOD + 0.3 * SLOT),
                                         (1.96e-3, 101 * PERIOD + 7.6 * SLOT),
                                         (-0.5, 0.0)])
def test_own_spur_under_the_table_spurs(best, gain, delay):
    _, ideal_sfdr, table = best
    ideal, record = dac_record(table, gain, delay, [(41, -70)])

    # The table's own spurs hide the tone in the plain spectrum.
    assert spectrum.slot_spectrum(record).sfdr_dbc == pytest.approx(ideal_sfdr, abs=0.5)

    own = spectrum.own_spur(record, ideal)
    assert own.spur_bin == 41
    assert own.spur_dbc == pytest.approx(-70, abs=1)

    # code[n + 64] = 255 - code[n], so a sign flip with half a period of delay
    # is the same fit.
    assert abs(own.gain) == pytest.approx(abs(gain), rel=1e-3)
    expected = delay if np.sign(own.gain) == np.sign(gain) else (delay + RECORD / 2) % RECORD
    assert own.delay == pytest.approx(expected, abs=1e-13)


@pytest.mark.parametrize("first, second", [(-70, -76), (-76, -70)])
def test_own_spur_picks_the_larger_in_both_orders(best, first, second):
    table = best[2]
    ideal, record = dac_record(table, -1e-3, 2 * PERIOD, [(12, first), (41, second)])
    own = spectrum.own_spur(record, ideal)
    assert own.spur_bin == (12 if first > second else 41)
    assert own.spur_dbc == pytest.approx(-70, abs=1)


def test_own_spur_of_the_ideal_record_is_nothing(best):
    table = best[2]
    ideal, record = dac_record(table, -1e-3, 3 * PERIOD + 2 * SLOT)
    assert spectrum.own_spur(record, ideal).spur_dbc < -150


def test_own_spur_refuses_a_garbled_record(best):
    table = best[2]
    ideal, record = dac_record(table, -1e-3, 2 * PERIOD)
    with pytest.raises(RecordError):
        spectrum.own_spur(record[:-16], ideal)
    record[100] = np.nan
    with pytest.raises(RecordError):
        spectrum.own_spur(record, ideal)
    with pytest.raises(RecordError):
        spectrum.own_spur(np.full_like(ideal, 0.3), ideal)
