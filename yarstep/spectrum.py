# ==============================================================================
# spectrum.py  Slot-averaged spectrum and SFDR of a DAC record
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np

CLOCK_PERIOD    = 5e-9
SLOTS_PER_CLOCK = 16
SLOTS           = 2048
FUNDAMENTAL_BIN = 29
NYQUIST_BIN     = 64


class RecordError(ValueError):
    pass


@dataclass
class Spectrum:
    sfdr_dbc:    float
    fundamental: float
    spur_bin:    int
    spur_dbc:    float
    spur_dbfs:   float | None
    amplitudes:  np.ndarray
    levels_dbc:  np.ndarray
    levels_dbfs: np.ndarray | None
    bin_hz:      float


# ------------------------------------------------------------------ reading
def read_trace(path, pair=0):
    """Time and value of one pair of columns of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            # wrdata writes a header line when wr_vecnames is set
            if number == 1 and not rows:
                continue
            raise RecordError(f"{path}:{number}: not a number row") from None

    if not rows:
        raise RecordError(f"{path}: empty record")
    width = len(rows[0])
    if width < 2 or width % 2 or any(len(row) != width for row in rows):
        raise RecordError(f"{path}: rows are not time, value pairs of one width")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: record holds nan or inf")
    if not 0 <= pair < width // 2:
        raise RecordError(f"{path}: no column pair {pair}")
    for other in range(1, width // 2):
        if not np.array_equal(table[:, 2 * other], table[:, 0]):
            raise RecordError(f"{path}: time columns differ")

    return table[:, 2 * pair], table[:, 2 * pair + 1]


# ------------------------------------------------------------------ slot averages
def check_trace(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise RecordError("trace needs matching time and value vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise RecordError("trace holds nan or inf")
    if np.any(np.diff(time) < 0):
        raise RecordError("trace time is not monotonic")
    if time[0] > start or time[-1] < stop:
        raise RecordError(
            f"trace covers {time[0]:.4e} to {time[-1]:.4e} s, "
            f"record needs {start:.4e} to {stop:.4e} s")
    return time, value


def integral_at(time, value, points):
    """Integral of the piecewise-linear trace from time[0] to each point."""
    widths = np.diff(time)
    running = np.concatenate(([0.0], np.cumsum(widths * (value[1:] + value[:-1]) / 2)))

    # Segment holding each point; a point on a vertex takes the later segment,
    # whose partial width there is zero.
    segment = np.clip(np.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
    left = time[segment]
    width = widths[segment]
    slope = np.divide(value[segment + 1] - value[segment], width,
                      out=np.zeros_like(width), where=width > 0)
    partial = points - left
    at_point = value[segment] + slope * partial
    return running[segment] + partial * (value[segment] + at_point) / 2


def slot_averages(time, value, t0, period=CLOCK_PERIOD,
                  slots=SLOTS, per_clock=SLOTS_PER_CLOCK):
    slot = period / per_clock
    edges = t0 + slot * np.arange(slots + 1)
    time, value = check_trace(time, value, edges[0], edges[-1])
    return np.diff(integral_at(time, value, edges)) / slot


# ------------------------------------------------------------------ spectrum
def slot_spectrum(averages, full_scale=None, slot=CLOCK_PERIOD / SLOTS_PER_CLOCK,
                  fundamental_bin=FUNDAMENTAL_BIN, last_bin=NYQUIST_BIN):
    """SFDR of the slot averages: fundamental against the largest bin 1..last_bin."""
    averages = np.asarray(averages, dtype=float)
    count = averages.size
    if count < 2 * last_bin + 2 or not np.all(np.isfinite(averages)):
        raise RecordError("too few or invalid slot averages")

    # Single-sided peak amplitude of each bin
    amplitudes = 2 * np.abs(np.fft.rfft(averages)) / count
    fundamental = amplitudes[fundamental_bin]
    if fundamental <= 0:
        raise RecordError("no fundamental in the record")

    with np.errstate(divide="ignore"):
        levels_dbc = 20 * np.log10(amplitudes / fundamental)

    search = np.arange(1, last_bin + 1)
    search = search[search != fundamental_bin]
    spur_bin = int(search[np.argmax(amplitudes[search])])
    spur_dbc = float(levels_dbc[spur_bin])

    levels_dbfs = None
    spur_dbfs = None
    if full_scale is not None:
        with np.errstate(divide="ignore"):
            levels_dbfs = 20 * np.log10(amplitudes / full_scale)
        spur_dbfs = float(levels_dbfs[spur_bin])

    return Spectrum(
        sfdr_dbc=-spur_dbc,
        fundamental=float(fundamental),
        spur_bin=spur_bin,
        spur_dbc=spur_dbc,
        spur_dbfs=spur_dbfs,
        amplitudes=amplitudes,
        levels_dbc=levels_dbc,
        levels_dbfs=levels_dbfs,
        bin_hz=1 / (count * slot),
    )


def spectrum(time, value, t0, full_scale=None, period=CLOCK_PERIOD):
    averages = slot_averages(time, value, t0, period=period)
    return slot_spectrum(averages, full_scale, slot=period / SLOTS_PER_CLOCK)


def record_spectrum(path, t0, full_scale=None, pair=0, period=CLOCK_PERIOD):
    time, value = read_trace(path, pair)
    return spectrum(time, value, t0, full_scale, period)


# ------------------------------------------------------------------ circuit's own spur
@dataclass
class OwnSpur:
    spur_bin:   int
    spur_dbc:   float
    gain:       float
    delay:      float
    amplitudes: np.ndarray


def own_spur(averages, ideal, slot=CLOCK_PERIOD / SLOTS_PER_CLOCK,
             fundamental_bin=FUNDAMENTAL_BIN, last_bin=NYQUIST_BIN):
    """Largest spur of the record less the ideal record after a fitted gain and delay.

    The output falls as the code rises and lags it by about two clocks, so the
    fit takes a gain of either sign and a delay anywhere in the period. The
    fundamental's phase fixes the delay only to within a period of the
    fundamental, so each of those delays and both signs are tried, and the one
    that leaves the least residue in bins 1 to last_bin is kept.
    """
    averages = np.asarray(averages, dtype=float)
    ideal = np.asarray(ideal, dtype=float)
    count = averages.size
    if ideal.shape != averages.shape:
        raise RecordError("record and ideal record differ in length")
    if count < 2 * last_bin + 2 or not (np.all(np.isfinite(averages)) and np.all(np.isfinite(ideal))):
        raise RecordError("too few or invalid slot averages")

    bins = np.arange(1, last_bin + 1)
    measured = np.fft.rfft(averages)[bins]
    reference = np.fft.rfft(ideal)[bins]
    at_fundamental = fundamental_bin - 1
    if abs(reference[at_fundamental]) == 0 or abs(measured[at_fundamental]) == 0:
        raise RecordError("no fundamental in the record or the ideal record")

    period = count * slot
    ratio = measured[at_fundamental] / reference[at_fundamental]
    best = None
    for sign in (1.0, -1.0):
        phase = np.angle(ratio / sign)
        for turn in range(fundamental_bin):
            delay = ((-phase + 2 * np.pi * turn) / (2 * np.pi * fundamental_bin) * period) % period
            model = sign * abs(ratio) * reference * np.exp(-2j * np.pi * bins * delay / period)
            residue = np.abs(measured - model)
            energy = float(np.sum(residue ** 2))
            if best is None or energy < best[0]:
                best = (energy, residue, sign * abs(ratio), delay)

    _, residue, gain, delay = best
    residue[at_fundamental] = 0.0
    worst = int(np.argmax(residue))
    level = 20 * np.log10(max(residue[worst], 1e-300) / abs(measured[at_fundamental]))

    # Single-sided peak amplitude of the residue, indexed by bin as in Spectrum
    amplitudes = np.zeros(last_bin + 1)
    amplitudes[bins] = 2 * residue / count
    return OwnSpur(spur_bin=int(bins[worst]), spur_dbc=float(level), gain=float(gain), delay=float(delay),
                   amplitudes=amplitudes)


def own_level_dbfs(own, tone_bins, full_scale):
    """Largest level of the residue over the given bins, relative to full scale."""
    tone_bins = [int(b) for b in tone_bins]
    if not tone_bins or any(b < 1 or b >= own.amplitudes.size for b in tone_bins):
        raise RecordError(f"tone bins {tone_bins} are not all within 1 to {own.amplitudes.size - 1}")
    if full_scale <= 0:
        raise RecordError("full scale must be positive")
    worst = max(own.amplitudes[b] for b in tone_bins)
    return float(20 * np.log10(max(worst, 1e-300) / full_scale))


# ------------------------------------------------------------------ plot
def plot_spectrum(result, path, title="", last_bin=NYQUIST_BIN):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    bins = np.arange(1, last_bin + 1)
    frequency = bins * result.bin_hz / 1e6
    levels = result.levels_dbfs if result.levels_dbfs is not None else result.levels_dbc
    unit = "dBFS" if result.levels_dbfs is not None else "dBc"
    floor = min(np.min(levels[bins][np.isfinite(levels[bins])]), -100)

    figure, axes = plt.subplots(figsize=(7, 3.5))
    axes.vlines(frequency, floor, levels[bins], color="tab:blue", linewidth=1.5)
    axes.plot(result.spur_bin * result.bin_hz / 1e6, levels[result.spur_bin], "o",
              color="tab:red", label=f"worst spur, SFDR {result.sfdr_dbc:.1f} dBc")
    axes.set_xlim(0, (last_bin + 1) * result.bin_hz / 1e6)
    axes.set_ylim(floor, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel(f"level ({unit})")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right")
    if title:
        axes.set_title(title)
    figure.tight_layout()
    figure.savefig(path, dpi=150)
    plt.close(figure)
