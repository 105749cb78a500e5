# ==============================================================================
# model.py  Behavioural model of the DAC output, fitted from block runs
# ==============================================================================

import json
from dataclasses import asdict, astuple, dataclass, field, fields
from pathlib import Path

import numpy as np

from yarstep import linearity, spectrum

LOAD_OHM     = 50.0
CLOCK_PERIOD = spectrum.CLOCK_PERIOD
UNITS        = np.array([2 ** bit for bit in range(linearity.BINARY_CELLS)]
                        + [linearity.UNARY_WEIGHT] * linearity.UNARY_CELLS, dtype=float)
FULL_UNITS   = int(UNITS.sum())
LN2          = np.log(2.0)
MID_CODE     = (linearity.CODES - 1) / 2
FULL_SCALE   = 5e-3
# before the clock edge, and from and to after it, for a step's levels
SETTLE       = (0.5e-9, 1.4e-9, 2.3e-9)


class ModelError(ValueError):
    """A fit has too little or unreadable data."""


# ---------------------------------------------------------------- output admittance
@dataclass
class Admittance:
    """Y(n) = g0 + g_unit n + j w (c0 + c_unit n) of one output, n units
    steered to it, pad excluded."""
    g0:     float
    g_unit: float
    c0:     float
    c_unit: float

    def conductance(self, units):
        return self.g0 + self.g_unit * np.asarray(units, dtype=float)

    def capacitance(self, units):
        return self.c0 + self.c_unit * np.asarray(units, dtype=float)


def fit_admittance(units, frequencies, admittances):
    """Least-squares line of G and of C = B / w against the units steered,
    over every code and frequency. admittances has shape (codes, frequencies)."""
    units = np.asarray(units, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    admittances = np.asarray(admittances, dtype=complex)
    if admittances.shape != (units.size, frequencies.size):
        raise ModelError(f"admittance table of shape {admittances.shape}, "
                         f"not {units.size} codes by {frequencies.size} frequencies")
    if np.unique(units).size < 2 or frequencies.size < 1 or np.any(frequencies <= 0):
        raise ModelError("the admittance fit needs two codes or more and positive frequencies")
    if not np.all(np.isfinite(admittances)):
        raise ModelError("the admittance table holds a value that is not finite")

    steered = np.repeat(units, frequencies.size)
    design = np.column_stack([np.ones_like(steered), steered])
    conductance = admittances.real.ravel()
    capacitance = (admittances.imag / (2 * np.pi * frequencies)).ravel()
    (g0, g_unit), *_ = np.linalg.lstsq(design, conductance, rcond=None)
    (c0, c_unit), *_ = np.linalg.lstsq(design, capacitance, rcond=None)
    return Admittance(float(g0), float(g_unit), float(c0), float(c_unit))


def solve_admittance(voltages, currents):
    """Admittance matrix of the two outputs from two injections.

    voltages[i, j] and currents[i, j] are output i's voltage and the array's
    current into output i with the test current on output j. Y = I V^-1.
    """
    voltages = np.asarray(voltages, dtype=complex)
    currents = np.asarray(currents, dtype=complex)
    if voltages.shape[-2:] != (2, 2) or currents.shape != voltages.shape:
        raise ModelError("the injections need a 2 x 2 table of voltages and currents")
    return currents @ np.linalg.inv(voltages)


# ---------------------------------------------------------------- switching
BINARY = np.arange(linearity.CELLS) < linearity.BINARY_CELLS


def side_edges(old, new):
    """Unary edges (16 units) steered on and off each output between two
    steering states: (unary on, unary off, binary on, binary off) of outp,
    then of outn."""
    old = np.asarray(old, dtype=bool)
    new = np.asarray(new, dtype=bool)
    rising = (new & ~old) * UNITS / linearity.UNARY_WEIGHT
    falling = (old & ~new) * UNITS / linearity.UNARY_WEIGHT
    unary_on, unary_off = rising[..., ~BINARY].sum(axis=-1), falling[..., ~BINARY].sum(axis=-1)
    binary_on, binary_off = rising[..., BINARY].sum(axis=-1), falling[..., BINARY].sum(axis=-1)
    outp = np.stack([unary_on, unary_off, binary_on, binary_off], axis=-1)
    return outp, outp[..., [1, 0, 3, 2]]


def glitch_terms(edges, cells, level):
    """Columns of the glitch charge: unary on and off edges and each times
    the further cells switching, binary on and off edges, and the net edges
    on times the step's signed level."""
    edges = np.asarray(edges, dtype=float)
    extra = np.maximum(np.asarray(cells, dtype=float) - 1, 0)
    net = edges[..., 0] + edges[..., 2] - edges[..., 1] - edges[..., 3]
    return np.stack([edges[..., 0], edges[..., 0] * extra, edges[..., 1], edges[..., 1] * extra,
                     edges[..., 2], edges[..., 3], net * np.asarray(level, dtype=float)], axis=-1)


@dataclass
class Glitch:
    """Charge drawn from one output apart from the ideal step, per unary
    edge: on for units steering to it, off for units leaving it, binary
    cells apart. The unary charges grow by their activity term for every
    further cell switching, and the net edges' by the level term for every
    code of the step's signed level."""
    on:           float
    on_activity:  float
    off:          float
    off_activity: float
    binary_on:    float = 0.0
    binary_off:   float = 0.0
    level:        float = 0.0

    def charge(self, edges, cells, level=0.0):
        return glitch_terms(edges, cells, level) @ np.array(astuple(self))


@dataclass
class Switching:
    """Switch instant after the clock edge,
    d = delay + slope (k - 1) + level s m for k cells switching, a step of
    sign s whose middle lies m codes above mid-scale, and the glitch charge
    of outp and outn."""
    delay:  float
    slope:  float
    glitch: tuple
    level:  float = 0.0

    def switch_delay(self, cells, before=MID_CODE, after=MID_CODE):
        return (self.delay + self.slope * (np.asarray(cells, dtype=float) - 1)
                + self.level * signed_level(before, after))


def signed_level(before, after):
    """Sign of a step times its middle's height above mid-scale, in codes."""
    before = np.asarray(before, dtype=float)
    after = np.asarray(after, dtype=float)
    return np.sign(after - before) * ((before + after) / 2 - MID_CODE)


@dataclass
class Step:
    """One measured code step: the clock edge, the output's crossing, the
    switch instant of the model's step, and each side's charge against
    that step."""
    before:   int
    after:    int
    edge:     float
    crossing: float = float("nan")
    switch:   float = float("nan")
    charges:  tuple = ()

    @property
    def cells(self):
        return int(np.count_nonzero(linearity.cell_states(self.before) != linearity.cell_states(self.after)))

    def side_edges(self):
        return side_edges(linearity.cell_states(self.before), linearity.cell_states(self.after))

    @property
    def one_way(self):
        """Every switching cell moves to the same side, so the output's
        crossing marks the hand-off."""
        edges, _ = self.side_edges()
        rising, falling = edges[0] + edges[2], edges[1] + edges[3]
        return (rising > 0) != (falling > 0)


def fit_delay(steps):
    """Switch instant after the clock edge against the number of cells
    switching and the step's signed level, from the steps whose cells all
    move one way."""
    steps = [step for step in steps if step.one_way]
    counts = np.array([step.cells for step in steps], dtype=float)
    levels = signed_level([step.before for step in steps], [step.after for step in steps])
    design = np.column_stack([np.ones_like(counts), counts - 1, levels])
    if design.shape[0] < 3 or np.linalg.matrix_rank(design) < 3:
        raise ModelError("the delay fit needs one-way steps of two cell counts or more at two levels or more")
    (delay, slope, level), *_ = np.linalg.lstsq(design, [step.switch - step.edge for step in steps], rcond=None)
    return float(delay), float(slope), float(level)


def fit_glitch(steps):
    """Each side's glitch charge against the edges steered on and off it,
    the number of cells switching and the step's signed level."""
    steps = [step for step in steps if step.cells > 0]
    glitches = []
    for side in range(2):
        rows = np.array([glitch_terms(step.side_edges()[side], step.cells, signed_level(step.before, step.after))
                         for step in steps]).reshape(-1, len(fields(Glitch)))
        if np.linalg.matrix_rank(rows) < rows.shape[1]:
            raise ModelError("the switching steps cannot separate the glitch charge's terms")
        solution, *_ = np.linalg.lstsq(rows, [step.charges[side] for step in steps], rcond=None)
        glitches.append(Glitch(*(float(value) for value in solution)))
    return tuple(glitches)


# ---------------------------------------------------------------- model
@dataclass
class Model:
    """Cell currents, output admittances (outp, outn), pad capacitance and
    switching of one corner."""
    currents:   np.ndarray
    sides:      tuple
    pad:        float
    switching:  Switching
    load:       float = LOAD_OHM
    clock_lag:  float = 0.0
    noise:      dict = field(default_factory=dict)

    def time_constant(self, side, units):
        """tau = (C(n) + C_pad) / (1/R + G(n)) of one output."""
        admittance = self.sides[side]
        return (admittance.capacitance(units) + self.pad) / (1 / self.load + admittance.conductance(units))


def ideal_model(pad=0.0):
    """Exact unit currents of 5 mA full scale, no output admittance,
    a fixed switch delay and no glitch."""
    still = Admittance(0.0, 0.0, 0.0, 0.0)
    quiet = Glitch(0.0, 0.0, 0.0, 0.0)
    unit = FULL_SCALE / FULL_UNITS
    return Model(currents=unit * UNITS, sides=(still, still), pad=pad,
                 switching=Switching(100e-12, 0.0, (quiet, quiet)))


@dataclass
class Trace:
    """Drop of one output below avdd, piecewise exponential.

    From starts[j] the output settles from its level towards final[j] with
    time constant tau[j]. excess[j] is the area still to come above final[j]
    at starts[j], so that u = final + excess / tau exp(-(t - start) / tau)
    and a glitch charge q adds q R to it.
    """
    starts: np.ndarray
    final:  np.ndarray
    tau:    np.ndarray
    excess: np.ndarray

    def _segment(self, times):
        times = np.asarray(times, dtype=float)
        if np.any(times < self.starts[0]):
            raise ModelError("a time before the trace starts")
        segment = np.searchsorted(self.starts, times, side="right") - 1
        return times, segment, times - self.starts[segment]

    def _decay(self, segment, elapsed):
        # A zero time constant settles at once, so its decay is zero after the start.
        tau = np.maximum(self.tau[segment], 1e-30)
        return np.exp(-elapsed / tau), tau

    def value(self, times):
        times, segment, elapsed = self._segment(times)
        decay, tau = self._decay(segment, elapsed)
        return self.final[segment] + self.excess[segment] / tau * decay

    def integral(self, times):
        """Integral of the drop from the first start to each time."""
        times, segment, elapsed = self._segment(times)
        widths = np.diff(self.starts)
        whole = self.final[:-1] * widths + self.excess[:-1] * (1 - np.exp(-widths / np.maximum(self.tau[:-1], 1e-30)))
        running = np.concatenate(([0.0], np.cumsum(whole)))
        decay, _ = self._decay(segment, elapsed)
        return running[segment] + self.final[segment] * elapsed + self.excess[segment] * (1 - decay)


def side_trace(starts, currents, conductances, capacitances, charges, load=LOAD_OHM):
    """One output driven by a sink current that steps at each start, with the
    admittance of that interval and a glitch charge drawn at the step.

    C du/dt = I - (1/R + G) u, so the drop settles to I / (1/R + G).
    """
    starts = np.asarray(starts, dtype=float)
    if np.any(np.diff(starts) <= 0):
        raise ModelError("steps must follow each other in time")
    parallel = 1 / (1 / load + np.asarray(conductances, dtype=float))
    final = np.asarray(currents, dtype=float) * parallel
    tau = np.asarray(capacitances, dtype=float) * parallel
    charges = np.asarray(charges, dtype=float)

    excess = np.empty_like(final)
    level = final[0]
    for j in range(starts.size):
        excess[j] = (level - final[j]) * tau[j] + charges[j] * parallel[j]
        if j + 1 < starts.size:
            width = starts[j + 1] - starts[j]
            level = final[j] + excess[j] / max(tau[j], 1e-30) * np.exp(-width / max(tau[j], 1e-30))
    return Trace(starts, final, tau, excess)


def code_traces(model, codes, edges_at):
    """Traces of outp and outn for a code sequence, code j taken at edges_at[j]."""
    codes = np.array([int(code) for code in codes])
    states = np.array([linearity.cell_states(code) for code in codes])
    before = np.concatenate(([codes[0]], codes[:-1]))
    previous = np.vstack([states[:1], states[:-1]])
    cells = np.count_nonzero(states != previous, axis=1)
    edges = side_edges(previous, states)
    level = signed_level(before, codes)

    starts = (np.asarray(edges_at, dtype=float) + model.clock_lag
              + model.switching.switch_delay(np.maximum(cells, 1), before, codes))
    units_p = states @ UNITS
    currents_p = states @ model.currents
    currents_n = (~states) @ model.currents
    sides = []
    for side, (units, current) in enumerate([(units_p, currents_p), (FULL_UNITS - units_p, currents_n)]):
        admittance = model.sides[side]
        charges = np.where(cells > 0, model.switching.glitch[side].charge(edges[side], cells, level), 0.0)
        sides.append(side_trace(starts, current, admittance.conductance(units),
                                admittance.capacitance(units) + model.pad, charges, model.load))
    return sides


def sine_averages(model, table, record_start=40e-9, edge_offset=25e-12, slots=spectrum.SLOTS):
    """Slot averages of v(outp) - v(outn) for the code table repeated from
    clock 0, as the sfdr testbench drives it. Code n is latched at the
    clock's falling edge, (n + 1) T + edge_offset, and the sfdr testbench's
    clock crosses mid-swing 25 ps into its falling ramp. One period runs
    ahead of clock 0 to settle."""
    table = np.asarray(table, dtype=int)
    slot = CLOCK_PERIOD / spectrum.SLOTS_PER_CLOCK
    stop = record_start + slots * slot
    clocks = np.arange(-table.size, int(np.ceil(stop / CLOCK_PERIOD)) + 1)
    codes = table[clocks % table.size]
    edges = (clocks + 1) * CLOCK_PERIOD + edge_offset
    outp, outn = code_traces(model, codes, edges)
    slot_edges = record_start + slot * np.arange(slots + 1)
    drop_p = np.diff(outp.integral(slot_edges)) / slot
    drop_n = np.diff(outn.integral(slot_edges)) / slot
    return drop_n - drop_p


def save(model, path):
    data = asdict(model)
    data["currents"] = [float(value) for value in model.currents]
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def load(path):
    data = json.loads(Path(path).read_text())
    switching = data["switching"]
    return Model(currents=np.array(data["currents"], dtype=float),
                 sides=tuple(Admittance(**side) for side in data["sides"]),
                 pad=data["pad"], load=data["load"], clock_lag=data["clock_lag"], noise=data["noise"],
                 switching=Switching(delay=switching["delay"], slope=switching["slope"], level=switching["level"],
                                     glitch=tuple(Glitch(**side) for side in switching["glitch"])))


# ---------------------------------------------------------------- reading a switching transient
def crossing_after(time, value, level, start):
    """First time from start at which value passes level, interpolated."""
    after = np.flatnonzero(time >= start)
    if after.size < 2:
        raise ModelError(f"no trace after {start:.4e} s")
    index = after[0]
    side = np.sign(value[index] - level)
    for point in after[1:]:
        if np.sign(value[point] - level) != side:
            previous = point - 1
            fraction = (level - value[previous]) / (value[point] - value[previous])
            return float(time[previous] + fraction * (time[point] - time[previous]))
    raise ModelError(f"the output never crosses {level:.4g} V after {start:.4e} s")


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ModelError(f"too few points between {start:.4e} and {stop:.4e} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def step_levels(time, drops, edge, settle):
    """Each side's drop before the clock edge and after the step has settled."""
    lead, rest, stop = settle
    before = [window_mean(time, drop, edge - lead, edge) for drop in drops]
    after = [window_mean(time, drop, edge + rest, edge + stop) for drop in drops]
    return before, after


def step_crossing(time, drops, before, after, edge):
    """First crossing of the differential output's midpoint after the edge."""
    middle = ((before[1] - before[0]) + (after[1] - after[0])) / 2
    return crossing_after(time, drops[1] - drops[0], middle, edge)


def step_charges(time, drops, before, after, edge, switch, taus, load=LOAD_OHM, settle=SETTLE):
    """Each side's output charge against the model's own step from the
    switch instant: the ideal current step through the side's load and
    capacitance."""
    lead, _, stop = settle
    inside = (time >= edge - lead) & (time <= edge + stop)
    elapsed = np.maximum(time[inside] - switch, 0.0)
    charges = []
    for drop, old, new, tau in zip(drops, before, after, taus):
        ideal = np.where(time[inside] < switch, old, new + (old - new) * np.exp(-elapsed / max(tau, 1e-30)))
        charges.append(float(np.trapezoid(drop[inside] - ideal, time[inside]) / load))
    return tuple(charges)


def check_step(step, before, after, load=LOAD_OHM):
    """Refuse a one-way step whose differential output moves less than half
    or more than one and a half times its nominal step."""
    edges, _ = step.side_edges()
    net = (edges[0] + edges[2] - edges[1] - edges[3]) * linearity.UNARY_WEIGHT
    # units steered to outp lower v(outp) - v(outn)
    nominal = -2 * net * FULL_SCALE / FULL_UNITS * load
    moved = (after[1] - after[0]) - (before[1] - before[0])
    if not 0.5 < moved / nominal < 1.5:
        raise ModelError(f"step 0x{step.before:02X} to 0x{step.after:02X}: the output moved "
                         f"{1e3 * moved:.2f} mV, not about {1e3 * nominal:.2f} mV")


def measure_switching(time, outp, outn, avdd, codes, edges, sides, pad, load=LOAD_OHM, settle=SETTLE):
    """Switching of a transient in which code j is latched at edges[j].

    The differential output's crossing of each one-way step, less the
    ln 2 tau at which the model's own step crosses, gives the switch
    instant, and a line through those gives the delay. Every step's charges
    are then taken against the model's step at the fitted delay.
    """
    time = np.asarray(time, dtype=float)
    drops = (np.asarray(avdd, dtype=float) - np.asarray(outp, dtype=float),
             np.asarray(avdd, dtype=float) - np.asarray(outn, dtype=float))
    steps, levels, constants = [], [], []
    for j in range(1, len(codes)):
        step = Step(before=int(codes[j - 1]), after=int(codes[j]), edge=float(edges[j]))
        units = [step.after, FULL_UNITS - step.after]
        taus = [(sides[side].capacitance(units[side]) + pad) / (1 / load + sides[side].conductance(units[side]))
                for side in range(2)]
        before, after = step_levels(time, drops, step.edge, settle)
        if step.one_way:
            check_step(step, before, after, load)
            step.crossing = step_crossing(time, drops, before, after, step.edge)
            step.switch = step.crossing - LN2 * float(np.mean(taus))
        steps.append(step)
        levels.append((before, after))
        constants.append(taus)

    delay, slope, level = fit_delay(steps)
    fitted = Switching(delay, slope, (), level)
    for step, (before, after), taus in zip(steps, levels, constants):
        switch = step.edge + fitted.switch_delay(step.cells, step.before, step.after)
        step.charges = step_charges(time, drops, before, after, step.edge, switch, taus, load, settle)
    fitted.glitch = fit_glitch(steps)
    return fitted, steps


def handoff(model, cells, units=FULL_UNITS // 2):
    """Clock edge to the output's crossing for k cells switching about
    mid-scale, with the outputs' time constants there."""
    taus = [model.time_constant(side, units) for side in range(2)]
    return float(model.clock_lag + model.switching.switch_delay(cells) + LN2 * np.mean(taus))
