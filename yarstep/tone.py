# ==============================================================================
# tone.py  Amplitude of one tone in a simulator trace
# ==============================================================================
import numpy as np


def read_trace(path):
    """Time and value columns of an ngspice wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable trace ({error})") from None
    if table.shape[0] < 2 or table.shape[1] < 2:
        raise ValueError(f"{path}: no trace")
    time, value = table[:, 0], table[:, 1]
    if not np.all(np.isfinite(table[:, :2])) or np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards or values are not numbers")
    return time, value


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
