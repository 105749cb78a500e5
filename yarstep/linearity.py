# ==============================================================================
# linearity.py  Static linearity of the DAC and its test-mode prediction
# ==============================================================================

import numpy as np

# ---------------------------------------------------------------- segmentation
CODES = 256
BINARY_CELLS = 4
UNARY_CELLS = 15
CELLS = BINARY_CELLS + UNARY_CELLS
UNARY_WEIGHT = 16


def cell_states(code):
    """Cells steered to outp for a code: bits 0 to 3 drive the binary cells 0
    to 3, the upper nibble turns on that many unary cells from cell 4 up."""
    if not 0 <= code < CODES or int(code) != code:
        raise ValueError(f"code {code} is outside 0 to {CODES - 1}")
    code = int(code)
    states = np.zeros(CELLS, dtype=bool)
    for bit in range(BINARY_CELLS):
        states[bit] = (code >> bit) & 1
    states[BINARY_CELLS:BINARY_CELLS + (code >> 4)] = True
    return states


def code_table():
    """Steering state of every cell for every code, shape (256, 19)."""
    return np.array([cell_states(code) for code in range(CODES)])


def _transfer(values, name):
    values = np.asarray(values, dtype=float)
    if values.shape != (CODES,):
        raise ValueError(f"{name} must hold {CODES} values, not shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    return values


# ---------------------------------------------------------------- endpoint fit
def lsb_size(transfer):
    """LSB of the endpoint fit: (I(255) - I(0)) / 255."""
    transfer = _transfer(transfer, "transfer")
    lsb = (transfer[-1] - transfer[0]) / (CODES - 1)
    if lsb == 0:
        raise ValueError("transfer has no full-scale step")
    return lsb


def inl(transfer):
    """INL(c) = (I(c) - I(0)) / LSB - c, in LSB."""
    transfer = _transfer(transfer, "transfer")
    lsb = lsb_size(transfer)
    return (transfer - transfer[0]) / lsb - np.arange(CODES)


def dnl(transfer):
    """DNL(c) = (I(c) - I(c-1)) / LSB - 1 for c = 1 to 255, in LSB."""
    transfer = _transfer(transfer, "transfer")
    return np.diff(transfer) / lsb_size(transfer) - 1


def worst(errors):
    """Largest magnitude, whichever sign it has."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("no finite errors to judge")
    return float(np.max(np.abs(errors)))


# ---------------------------------------------------------------- test-mode prediction
def cell_currents(all_to_outn, single_to_outp):
    """Cell k's current is half the change of the differential current
    I(outp) - I(outn) when cell k alone moves from outn to outp."""
    single_to_outp = np.asarray(single_to_outp, dtype=float)
    if single_to_outp.shape != (CELLS,):
        raise ValueError(f"test mode needs {CELLS} single-cell states, not shape {single_to_outp.shape}")
    if not np.all(np.isfinite(single_to_outp)) or not np.isfinite(all_to_outn):
        raise ValueError("test-mode states hold a value that is not finite")
    return (single_to_outp - float(all_to_outn)) / 2


def predicted_transfer(currents):
    """Differential current of every code from the cell currents:
    I(outp) - I(outn) = sum of cells on outp - sum of cells on outn."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CELLS,):
        raise ValueError(f"need {CELLS} cell currents, not shape {currents.shape}")
    signs = np.where(code_table(), 1.0, -1.0)
    return signs @ currents


def prediction_error(transfer, all_to_outn, single_to_outp):
    """max over codes of |INL predicted from test mode - INL of the sweep|."""
    predicted = predicted_transfer(cell_currents(all_to_outn, single_to_outp))
    return worst(inl(predicted) - inl(transfer))


def state_figures(differential):
    """INL and DNL of the code sweep and the prediction's error, from the
    differential current of the states: codes 0 to 255, each cell alone to
    outp, then all to outn."""
    sweep = differential[:CODES]
    single = differential[CODES:CODES + CELLS]
    return {
        "inl": inl(sweep),
        "dnl": dnl(sweep),
        "prediction_error": prediction_error(sweep, differential[-1], single),
    }


# ---------------------------------------------------------------- state table
SUPPLY_SLACK_V = 0.1
CURRENT_SUM_TOLERANCE = 1e-3


class StateError(ValueError):
    """A state of the bench is not a physical solution, or its table is unreadable."""


def read_state_table(path, count):
    """Node voltages and branch currents of states 0 to count - 1.

    The table holds a header of vector names before every row, as ngspice's
    wrdata writes it with appendwrite, and the first column is the plot's
    scale. Returns the names and a (count, names) array, the scale dropped.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise StateError(f"{path}: {error.strerror}") from None
    if len(lines) != 2 * count:
        raise StateError(f"{path}: {len(lines) // 2} states, not {count}")

    names = lines[0]
    rows = []
    for number in range(count):
        header, row = lines[2 * number], lines[2 * number + 1]
        if header != names or len(row) != len(names):
            raise StateError(f"{path}: state {number} has other columns than state 0")
        try:
            rows.append([float(value) for value in row])
        except ValueError:
            raise StateError(f"{path}: state {number} holds a value that is not a number") from None
    table = np.array(rows)[:, 1:]
    names = names[1:]
    if not np.all(np.isfinite(table)):
        state, column = np.argwhere(~np.isfinite(table))[0]
        raise StateError(f"{path}: state {state}, {names[column]} is not finite")
    return names, table


def state_label(state):
    """The bench's state index in words: a code, one cell alone, or all to outn."""
    if state < CODES:
        return f"state {state} (code {state})"
    if state < CODES + CELLS:
        return f"state {state} (cell {state - CODES} alone to outp)"
    return f"state {state} (all cells to outn)"


def is_voltage(name):
    """Node voltages, model-internal nodes included. Branch currents, the
    kit resistors' internal flows and their self-heating nodes are not."""
    return not (name.endswith("#branch") or "#flow(" in name or name.endswith(".dt"))


def check_states(names, table, supply="avdd", sensors=("vsensep#branch", "vsensen#branch"), stimulus=(),
                 label=lambda state: f"state {state}"):
    """Refuse a state with a node outside avss to avdd by more than
    SUPPLY_SLACK_V, or whose two output currents add up to more than
    CURRENT_SUM_TOLERANCE away from state 0's sum."""
    for name in (supply,) + tuple(sensors):
        if name not in names:
            raise StateError(f"the state table has no {name}, so the states cannot be checked")
    table = np.asarray(table, dtype=float)
    ceiling = table[:, names.index(supply)] + SUPPLY_SLACK_V
    for column, name in enumerate(names):
        if name in stimulus or not is_voltage(name):
            continue
        voltage = table[:, column]
        outside = np.flatnonzero((voltage < -SUPPLY_SLACK_V) | (voltage > ceiling))
        if outside.size:
            state = outside[0]
            raise StateError(f"{label(state)}: node {name} at {voltage[state]:.4g} V is outside avss to avdd")

    total = sum(table[:, names.index(sensor)] for sensor in sensors)
    if total[0] == 0:
        raise StateError("state 0 carries no output current")
    drift = np.abs(total / total[0] - 1)
    moved = np.flatnonzero(drift > CURRENT_SUM_TOLERANCE)
    if moved.size:
        state = moved[0]
        raise StateError(f"{label(state)}: the output currents add up to {100 * drift[state]:.3g} % "
                         f"away from state 0's sum")
