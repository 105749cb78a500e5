# ==============================================================================
# test_latch_supply.py  Latch-supply spur read past the code table's own
# ==============================================================================

import numpy as np
import pytest

from yarstep import codes, record, scripts, spectrum
from yarstep.spectrum import RecordError

PERIOD     = spectrum.CLOCK_PERIOD
SLOT       = PERIOD / spectrum.SLOTS_PER_CLOCK
RECORD     = spectrum.SLOTS * SLOT
TONE_BIN   = 7
GAIN       = -0.5 / 255
STEP_DELAY = 7.3e-9
TONE_DBFS  = -58.0


@pytest.fixture(scope="module")
def post():
    return scripts.load("benches/sfdr_post.py")


@pytest.fixture(scope="module")
def table():
    phase, _ = codes.search_phase()
    return codes.code_table(phase)


# ------------------------------------------------------------------ held records
def held_trace(table, tone=0j):
    """The table held from each clock edge plus STEP_DELAY, scaled as the
    differential output, with a tone at TONE_BIN whose phasor over the record
    from RECORD_START is tone (peak volts)."""
    clocks = int((record.RECORD_START + RECORD) / PERIOD) + 3
    steps = STEP_DELAY + PERIOD * np.arange(clocks)
    slots = SLOT * np.arange(int(steps[-1] / SLOT))
    time = np.sort(np.concatenate((slots, steps, steps)))
    time = time[time <= steps[-1]]

    # Points at a step take the old code first, then the new one.
    index = np.searchsorted(steps, time, side="right") - 1
    on_step = np.isin(time, steps)
    first = np.concatenate(([True], np.diff(time) > 0))
    index[on_step & first] -= 1
    code = np.where(index >= 0, table[np.maximum(index, 0) % codes.CODES], codes.MID_SCALE)

    value = 0.6 + GAIN * (code - codes.MID_SCALE)
    angle = 2 * np.pi * TONE_BIN * (time - record.RECORD_START) / RECORD
    value += abs(tone) * np.cos(angle + np.angle(tone))
    return time, value


def table_phasor(table):
    """Phasor of the held table's own spur at TONE_BIN, in peak volts."""
    time, value = held_trace(table)
    averages = spectrum.slot_averages(time, value, record.RECORD_START)
    return 2 * np.fft.rfft(averages)[TONE_BIN] / averages.size


def write_trace(folder, time, value):
    np.savetxt(folder / "sfdr_trace.txt", np.column_stack((time, value)), fmt="%.15e")


def read_post(post, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    post.main([])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


# ------------------------------------------------------------------ tone under the table's spur
def test_table_alone_has_its_own_spur_at_bin_7(table):
    level = 20 * np.log10(abs(table_phasor(table)) / record.FULL_SCALE_V)
    assert level == pytest.approx(-64.3, abs=0.3)


# In antiphase the plain record reads -63.75 dBFS, under the -60 dBFS row; in
# phase it reads -54.57 dBFS.
@pytest.mark.parametrize("sense, plain", [(-1, -63.75), (1, -54.57)])
def test_tone_reads_past_the_table_spur(post, table, tmp_path, monkeypatch, capsys, sense, plain):
    spur = table_phasor(table)
    tone = sense * record.FULL_SCALE_V * 10 ** (TONE_DBFS / 20) * spur / abs(spur)
    write_trace(tmp_path, *held_trace(table, tone))

    figures = read_post(post, tmp_path, monkeypatch, capsys)
    assert figures["latch_spur_dbfs"] == pytest.approx(TONE_DBFS, abs=0.5)
    assert figures["latch_record_spur_dbfs"] == pytest.approx(plain, abs=0.2)


def test_table_alone_reads_no_tone(post, table, tmp_path, monkeypatch, capsys):
    write_trace(tmp_path, *held_trace(table))
    figures = read_post(post, tmp_path, monkeypatch, capsys)
    assert figures["latch_spur_dbfs"] < -100
    assert figures["latch_record_spur_dbfs"] == pytest.approx(-64.3, abs=0.3)


def test_sideband_is_read_above_the_fundamental(post, table, tmp_path, monkeypatch, capsys):
    time, value = held_trace(table)
    level = record.FULL_SCALE_V * 10 ** (-61 / 20)
    value = value + level * np.sin(2 * np.pi * 36 * (time - record.RECORD_START) / RECORD + 0.4)
    write_trace(tmp_path, time, value)
    figures = read_post(post, tmp_path, monkeypatch, capsys)
    assert figures["latch_spur_dbfs"] == pytest.approx(-61, abs=0.5)


# ------------------------------------------------------------------ bad records
def test_garbled_trace_fails(post, table, tmp_path, monkeypatch, capsys):
    write_trace(tmp_path, *held_trace(table))
    path = tmp_path / "sfdr_trace.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        read_post(post, tmp_path, monkeypatch, capsys)


def test_missing_trace_fails(post, tmp_path, monkeypatch, capsys):
    with pytest.raises(RecordError):
        read_post(post, tmp_path, monkeypatch, capsys)


def test_tone_bin_out_of_range_fails(table):
    own = spectrum.own_spur(codes.hold_averages(table) * GAIN, codes.hold_averages(table))
    with pytest.raises(RecordError):
        spectrum.own_level_dbfs(own, [7, 65], record.FULL_SCALE_V)
