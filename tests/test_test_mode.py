# ==============================================================================
# test_test_mode.py  Test-mode settling against known traces
# ==============================================================================

import numpy as np
import pytest

from yarstep import scripts

LSB = 39.2e-6


@pytest.fixture(scope="module")
def post():
    return scripts.load("benches/test_mode_post.py")


def trace(levels, tail_lsb=0.0, tau=3e-9):
    """Steps at 8.15 ns after each taking edge, with an exponential tail of
    tail_lsb that decays with tau, sampled every 10 ps."""
    time = np.arange(0, 341e-9, 10e-12)
    value = np.full(time.size, levels[0])
    for edge, level, before in zip((42.5e-9, 142.5e-9, 242.5e-9), levels[1:], levels[:-1]):
        start = edge + 8.15e-9
        after = time >= start
        value[after] = level + np.sign(level - before) * tail_lsb * LSB * np.exp(-(time[after] - start) / tau)
    return time, value


def test_clean_steps_settle_in_two_clocks(post):
    levels = [-4.95e-3, -4.33e-3, -4.91e-3, -4.95e-3]
    result = post.figures(*trace(levels))
    assert result["all_outn_ma"] == pytest.approx(-4.95)
    assert result["cell4_ma"] == pytest.approx(-4.33)
    assert result["cell0_ma"] == pytest.approx(-4.91)
    # the step falls in the second clock after the edge
    assert result["cell4_settle_ns"] == pytest.approx(10.0)
    assert result["cell4_drift_lsb"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("tail_lsb, settle_ns", [(0.5, 20.0), (5.0, 25.0)])
def test_slow_tail_sets_the_settling(post, tail_lsb, settle_ns):
    # The tail starts 8.15 ns after the edge and decays with 3 ns. Clock k
    # (from 5k to 5k + 5 ns) then averages 0.6 (1 - exp(-5/3)) exp(-(5k -
    # 8.15)/3) of it: 0.263, 0.0496, 0.00937 and 0.00177 for k = 2 to 5.
    # 0.5 LSB is last outside 0.01 LSB in clock 3 (20 ns), 5 LSB in clock 4
    # (25 ns).
    levels = [-4.95e-3, -4.33e-3, -4.91e-3, -4.95e-3]
    result = post.figures(*trace(levels, tail_lsb=tail_lsb))
    assert result["cell4_settle_ns"] == pytest.approx(settle_ns)
    assert result["cell0_settle_ns"] == pytest.approx(settle_ns)
