# ==============================================================================
# test_psrr_post.py  Supply rejection and the full-scale check of its trace
# ==============================================================================

import numpy as np
import pytest

from yarstep import scripts

TONE_HZ = 10e6
SWING   = 0.25
STOP    = 301e-9


@pytest.fixture(scope="module")
def post():
    return scripts.load("benches/psrr_post.py")


def trace(differential_level, residue, drop_level=SWING, points=30101):
    """Differential output with a residue of the avdd tone, and the drop sum."""
    time = np.linspace(0.0, STOP, points)
    tone = np.sin(2 * np.pi * TONE_HZ * time + 0.4)
    differential = differential_level + residue * tone + 2e-3 * np.sin(2 * np.pi * 200e6 * time)
    drop = drop_level + 2e-5 * tone
    return time, differential, drop


def write(folder, time, *columns):
    table = []
    for column in columns:
        table += [time, column]
    np.savetxt(folder / "psrr_trace.txt", np.column_stack(table), fmt="%.12e")


def run(post, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = 0
    try:
        post.main()
    except SystemExit as stop:
        status = stop.code
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return status, figures


# ------------------------------------------------------------------ full scale
@pytest.mark.parametrize("residue, rejection", [(1e-4, 40.0), (2e-4, 33.98)])
def test_full_scale_trace_reads_its_rejection(post, tmp_path, monkeypatch, capsys, residue, rejection):
    write(tmp_path, *trace(-SWING * 0.99, residue))
    status, figures = run(post, tmp_path, monkeypatch, capsys)
    assert not status
    assert figures["rejection_db"] == pytest.approx(rejection, abs=0.02)
    assert figures["mean_differential_mv"] == pytest.approx(-247.5, abs=0.05)
    assert figures["full_scale_mv"] == pytest.approx(250.0, abs=0.05)


def test_run_with_a_low_full_scale_passes(post, tmp_path, monkeypatch, capsys):
    # ss corners carry less current; the check is against the run's own drop.
    time, differential, drop = trace(-0.230, 1e-4, drop_level=0.232)
    write(tmp_path, time, differential, drop)
    status, figures = run(post, tmp_path, monkeypatch, capsys)
    assert not status and "rejection_db" in figures


# ------------------------------------------------------------------ wrong codes
@pytest.mark.parametrize("level", [0.0, -0.5 * SWING, -0.94 * SWING, SWING])
def test_trace_off_full_scale_fails(post, tmp_path, monkeypatch, capsys, level):
    # mid-scale, half scale, just past the slack, and code 0 (a swapped sign)
    write(tmp_path, *trace(level, 1e-6))
    status, figures = run(post, tmp_path, monkeypatch, capsys)
    assert status
    assert "rejection_db" not in figures
    assert figures["mean_differential_mv"] == pytest.approx(1e3 * level, abs=0.05)


def test_trace_with_no_current_fails(post, tmp_path, monkeypatch, capsys):
    time, differential, _ = trace(0.0, 1e-6)
    write(tmp_path, time, differential, np.zeros_like(time))
    status, figures = run(post, tmp_path, monkeypatch, capsys)
    assert status and "rejection_db" not in figures


# ------------------------------------------------------------------ bad traces
def test_missing_trace_fails(post, tmp_path, monkeypatch, capsys):
    status, figures = run(post, tmp_path, monkeypatch, capsys)
    assert status and not figures


def test_trace_without_the_drop_fails(post, tmp_path, monkeypatch, capsys):
    time, differential, _ = trace(-SWING, 1e-4)
    write(tmp_path, time, differential)
    status, figures = run(post, tmp_path, monkeypatch, capsys)
    assert status and not figures


def test_garbled_trace_fails(post, tmp_path, monkeypatch, capsys):
    write(tmp_path, *trace(-SWING, 1e-4))
    path = tmp_path / "psrr_trace.txt"
    lines = path.read_text().splitlines()
    lines[700] = "1.0e-08 -2.5e-01 1.0e-08"
    path.write_text("\n".join(lines) + "\n")
    status, figures = run(post, tmp_path, monkeypatch, capsys)
    assert status and not figures


def test_short_trace_fails(post, tmp_path, monkeypatch, capsys):
    time, differential, drop = trace(-SWING, 1e-4)
    keep = time < 250e-9
    write(tmp_path, time[keep], differential[keep], drop[keep])
    status, figures = run(post, tmp_path, monkeypatch, capsys)
    assert status and not figures
