# ==============================================================================
# test_codes.py  Sine code table, phase search and PWL stimulus
# ==============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from yarstep import codes

ROOT   = Path(__file__).resolve().parents[1]
PERIOD = 5e-9


@pytest.fixture(scope="module")
def best():
    phase, ideal = codes.search_phase()
    return phase, ideal, codes.code_table(phase)


def pwl_sources(text):
    """Node, resistor and PWL points of each source in a stimulus file."""
    joined = re.sub(r"\n\+ ?", " ", text)
    sources = {}
    for name, points in re.findall(r"^vsine_d(\d) sine_d\d 0 pwl\((.*?)\)$", joined, re.M):
        words = points.split()
        times = [float(word.rstrip("n")) * 1e-9 for word in words[0::2]]
        levels = [1.0 if word == "{vdd}" else float(word) for word in words[1::2]]
        sources[int(name)] = (np.array(times), np.array(levels))
    return sources


# ------------------------------------------------------------------ table
def test_table_is_the_sampled_sine(best):
    phase, _, table = best
    n = np.arange(128)
    ideal = 127.5 + 127.5 * np.sin(2 * np.pi * 29 * n / 128 + phase)
    assert table.shape == (128,)
    assert table.min() >= 0 and table.max() <= 255
    assert np.all(np.abs(table - ideal) <= 0.5)


def test_phase_search_beats_zero_phase(best):
    _, ideal, _ = best
    assert ideal > codes.ideal_sfdr(codes.code_table(0.0)) + 1


def test_grid_covers_every_phase(best):
    _, ideal, _ = best
    coarse = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    assert max(codes.ideal_sfdr(codes.code_table(phase)) for phase in coarse) <= ideal + 1e-9


def test_phase_step_of_one_code_rotates_the_table(best):
    phase, _, table = best
    rotated = codes.code_table(phase + 2 * np.pi * 29 / 128)
    assert np.array_equal(rotated, np.roll(table, -1))


# ------------------------------------------------------------------ stimulus
@pytest.mark.parametrize("offset", [0.0, 1e-9])
def test_stimulus_holds_each_code_at_the_clock_edge(best, offset):
    phase, ideal, table = best
    clocks = 300
    sources = pwl_sources(codes.stimulus(table, phase, ideal, clocks, offset))
    assert sorted(sources) == list(range(8))

    edges = np.arange(clocks) * PERIOD + offset + 2.5e-9
    read = np.zeros(clocks, dtype=int)
    for bit, (times, levels) in sources.items():
        assert np.all(np.diff(times) >= 0)
        assert set(levels) <= {0.0, 1.0}
        read += np.interp(edges, times, levels).astype(int) << bit
    assert np.array_equal(read, table[np.arange(clocks) % 128])


def test_stimulus_edges_are_100_ps(best):
    phase, ideal, table = best
    for times, levels in pwl_sources(codes.stimulus(table, phase, ideal, 150)).values():
        steps = np.flatnonzero(np.diff(levels))
        assert np.allclose(np.diff(times)[steps], 100e-12, atol=1e-15)


def test_stimulus_drives_dac_nodes(best):
    text = codes.stimulus(best[2], best[0], best[1], 10)
    for bit in range(8):
        assert re.search(rf"^rsine_d{bit} sine_d{bit} dac_d{bit} \d+$", text, re.M)


def test_committed_stimulus_is_current(best):
    phase, ideal, table = best
    committed = (ROOT / "benches" / "sine_codes.inc").read_text()
    assert committed == codes.stimulus(table, phase, ideal)


def test_command_prints_phase_and_ideal_sfdr(tmp_path, capsys, best):
    output = tmp_path / "codes.inc"
    codes.main(["--clocks", "20", "--output", str(output)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["phase_rad"]) == pytest.approx(best[0], abs=1e-6)
    assert float(printed["ideal_sfdr_dbc"]) == pytest.approx(best[1], abs=0.005)
    assert output.read_text().startswith("* ====")
