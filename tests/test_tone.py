# ==============================================================================
# test_tone.py  Tone amplitude and trace reading
# ==============================================================================
import numpy as np
import pytest

from yarstep.tone import tone_amplitude


def trace(amplitude, frequency, phase=0.3, other=0.0, points=40001, stop=600e-9):
    time = np.linspace(0, stop, points)
    value = 0.7 + amplitude * np.sin(2 * np.pi * frequency * time + phase)
    value += other * np.sin(2 * np.pi * 200e6 * time)
    return time, value


def test_known_amplitude():
    time, value = trace(1e-4, 10e6)
    assert tone_amplitude(time, value, 10e6, 200e-9, 4) == pytest.approx(1e-4, rel=1e-3)


def test_clock_image_rejected():
    time, value = trace(1e-4, 10e6, other=5e-3)
    assert tone_amplitude(time, value, 10e6, 200e-9, 4) == pytest.approx(1e-4, rel=1e-2)


def test_half_amplitude_reads_half():
    time, value = trace(0.5e-4, 10e6)
    assert tone_amplitude(time, value, 10e6, 200e-9, 4) == pytest.approx(0.5e-4, rel=1e-3)


def test_record_outside_trace_fails():
    time, value = trace(1e-4, 10e6)
    with pytest.raises(ValueError):
        tone_amplitude(time, value, 10e6, 300e-9, 4)
