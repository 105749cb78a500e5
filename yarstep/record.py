# ==============================================================================
# record.py  Spectrum of a whole-DAC sine record
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from yarstep import codes, model, spectrum

RECORD_START = 40e-9
FULL_SCALE_V = 0.25


@dataclass
class SineRecord:
    averages:       np.ndarray
    result:         spectrum.Spectrum
    own:            spectrum.OwnSpur
    ideal_sfdr_dbc: float


def read_averages(averages, cycles=codes.CYCLES, amplitude=1.0):
    """SFDR and the circuit's own spur of one period of slot averages, for
    the code table of that tone. Full scale is the nominal differential
    peak, 5 mA into 50 ohm."""
    result = spectrum.slot_spectrum(averages, full_scale=FULL_SCALE_V, fundamental_bin=cycles)
    phase, ideal = codes.search_phase(cycles=cycles, amplitude=amplitude)
    table = codes.code_table(phase, cycles, amplitude)
    own = spectrum.own_spur(averages, codes.hold_averages(table), fundamental_bin=cycles)
    return SineRecord(averages=np.asarray(averages, dtype=float), result=result, own=own, ideal_sfdr_dbc=ideal)


def model_tone(fitted, cycles=codes.CYCLES, amplitude=1.0):
    """The model's record of a coherent tone, at the phase of the tone's best
    ideal SFDR."""
    phase, _ = codes.search_phase(cycles=cycles, amplitude=amplitude)
    table = codes.code_table(phase, cycles, amplitude)
    return read_averages(model.sine_averages(fitted, table), cycles, amplitude)


def read_trace(path):
    """The sfdr testbench's differential trace, read from RECORD_START on."""
    time, differential = spectrum.read_trace(path)
    return read_averages(spectrum.slot_averages(time, differential, RECORD_START))
