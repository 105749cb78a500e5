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
