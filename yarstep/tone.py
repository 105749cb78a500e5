# ==============================================================================
# tone.py  Amplitude of one tone in a simulator trace
# ==============================================================================
import numpy as np


def tone_amplitude(time, value, frequency, start, periods):
    """Peak amplitude of the component at frequency over whole periods from start.

    The trace is taken as piecewise linear and sampled every picosecond, fine
    against any edge the simulator resolves, so clock images do not alias.
    """
    stop = start + periods / frequency
    if periods < 1 or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise ValueError("the trace does not cover the whole record")
    points = int(round((stop - start) / 1e-12))
    grid = start + np.arange(points) * (stop - start) / points
    samples = np.interp(grid, time, value)
    phasor = np.exp(-2j * np.pi * frequency * (grid - start))
    return 2 * abs(np.mean(samples * phasor))
