# ==============================================================================
# tester.py  Predicted INL and DNL from test-mode readings
# ==============================================================================

import argparse
import csv
import math
import sys
from dataclasses import dataclass

import numpy as np

from yarstep import linearity

INL_LIMIT_LSB = 0.75
DNL_LIMIT_LSB = 0.5

ALL_TO_OUTN = "all_outn"
CELL_STATES = [f"cell{k}" for k in range(linearity.CELLS)]
STATES = CELL_STATES + [ALL_TO_OUTN]
COLUMNS = ("state", "i_outp_a", "i_outn_a")

EXIT_FAIL = 1
EXIT_REFUSED = 2


class ReadingError(ValueError):
    """The tester's log cannot be judged as it stands."""


# ---------------------------------------------------------------- log
def read_log(path):
    """Currents into outp and outn of every state, by state name.

    Lines that start with '#' are notes and are skipped, as are blank lines.
    """
    try:
        with open(path, newline="") as handle:
            numbered = [(number, line) for number, line in enumerate(handle, 1)
                        if line.strip() and not line.lstrip().startswith("#")]
    except OSError as error:
        raise ReadingError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise ReadingError(f"{path}: not a text file") from None
    if not numbered:
        raise ReadingError(f"{path}: no readings")

    reader = csv.DictReader([line for _, line in numbered], skipinitialspace=True)
    header = [name.strip() for name in reader.fieldnames or []]
    reader.fieldnames = header
    absent = [name for name in COLUMNS if name not in header]
    if absent:
        raise ReadingError(f"{path}: no column {', '.join(absent)} (the header needs {', '.join(COLUMNS)})")

    rows = []
    for (line, _), row in zip(numbered[1:], reader):
        state = (row["state"] or "").strip()
        if state not in STATES:
            raise ReadingError(f"{path}, line {line}: unknown state '{state}' "
                               f"(cell0 to cell{linearity.CELLS - 1} or {ALL_TO_OUTN})")
        currents = []
        for column in COLUMNS[1:]:
            text = (row[column] or "").strip()
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise ReadingError(f"{path}, line {line}: {column} of {state} is not a number ('{text}')")
            currents.append(value)
        rows.append((state, tuple(currents)))

    # count, then each state exactly once
    names = [state for state, _ in rows]
    problems = []
    if len(rows) != len(STATES):
        problems.append(f"{len(rows)} readings, not {len(STATES)}")
    twice = [state for state in STATES if names.count(state) > 1]
    if twice:
        problems.append(f"read twice: {', '.join(twice)}")
    missing = [state for state in STATES if state not in names]
    if missing:
        problems.append(f"missing: {', '.join(missing)}")
    if problems:
        raise ReadingError(f"{path}: {'; '.join(problems)}")
    return dict(rows)


# ---------------------------------------------------------------- prediction
@dataclass
class Prediction:
    currents: np.ndarray
    transfer: np.ndarray
    lsb: float
    inl: np.ndarray
    dnl: np.ndarray
    worst_inl: float
    worst_inl_code: int
    worst_dnl: float
    worst_dnl_code: int

    @property
    def inl_passed(self):
        return abs(self.worst_inl) <= INL_LIMIT_LSB

    @property
    def dnl_passed(self):
        return abs(self.worst_dnl) <= DNL_LIMIT_LSB

    @property
    def passed(self):
        return self.inl_passed and self.dnl_passed


TIE_LSB = 1e-9


def worst_at(errors, first_code=0):
    """Signed error of largest magnitude and its code. Errors within TIE_LSB
    of the largest count as a tie, so that rounding does not pick the code
    within a flat stretch, and the lowest code of a tie is given."""
    errors = np.asarray(errors, dtype=float)
    magnitude = linearity.worst(errors)
    index = int(np.flatnonzero(np.abs(errors) >= magnitude - TIE_LSB)[0])
    return float(errors[index]), first_code + index


def predict(readings):
    """Cell currents, endpoint INL at codes 0 to 255 and DNL at codes 1 to 255,
    all of the differential current I(outp) - I(outn)."""
    differential = {state: outp - outn for state, (outp, outn) in readings.items()}
    currents = linearity.cell_currents(differential[ALL_TO_OUTN],
                                       [differential[state] for state in CELL_STATES])
    transfer = linearity.predicted_transfer(currents)
    try:
        lsb = linearity.lsb_size(transfer)
    except ValueError as error:
        raise ReadingError(f"the readings give {error}") from None
    inl = linearity.inl(transfer)
    dnl = linearity.dnl(transfer)
    worst_inl, worst_inl_code = worst_at(inl)
    worst_dnl, worst_dnl_code = worst_at(dnl, first_code=1)
    return Prediction(currents, transfer, lsb, inl, dnl, worst_inl, worst_inl_code, worst_dnl, worst_dnl_code)


# ---------------------------------------------------------------- report
def fixed(value, width, places=5):
    # adding 0.0 turns a rounded -0.0 into 0.0
    return f"{round(float(value), places) + 0.0:{width}.{places}f}"


def report(prediction):
    lines = []
    unit = prediction.currents.sum() / (linearity.CODES - 1)
    lines += ["cell currents", "", "cell   current_ua     units"]
    for cell, current in enumerate(prediction.currents):
        lines.append(f"{cell:>4}   {1e6 * current:10.4f}   {current / unit:7.4f}")

    lines += ["", f"LSB of the differential current, endpoint fit: {1e6 * prediction.lsb:.4f} uA", "",
              "code    inl_lsb     dnl_lsb"]
    for code in range(linearity.CODES):
        step = fixed(prediction.dnl[code - 1], 9) if code else ""
        lines.append(f"{code:>4}   {fixed(prediction.inl[code], 8)}   {step}".rstrip())

    verdict = {True: "pass", False: "fail"}
    lines += ["",
              "figure   worst_lsb   code   limit_lsb   result",
              f"INL      {prediction.worst_inl:+9.5f}   {prediction.worst_inl_code:>4}   "
              f"{INL_LIMIT_LSB:9.2f}   {verdict[prediction.inl_passed]}",
              f"DNL      {prediction.worst_dnl:+9.5f}   {prediction.worst_dnl_code:>4}   "
              f"{DNL_LIMIT_LSB:9.2f}   {verdict[prediction.dnl_passed]}",
              "",
              "PASS" if prediction.passed else "FAIL"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m yarstep.tester",
        description="Predict INL and DNL of a part from its 20 test-mode readings.")
    parser.add_argument("log", help="CSV with columns state, i_outp_a, i_outn_a (amperes into each pin)")
    arguments = parser.parse_args(argv)

    try:
        prediction = predict(read_log(arguments.log))
    except ReadingError as error:
        print(f"tester: refused: {error}", file=sys.stderr)
        return EXIT_REFUSED
    print(report(prediction))
    return 0 if prediction.passed else EXIT_FAIL


if __name__ == "__main__":
    sys.exit(main())
