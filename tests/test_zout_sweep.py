# ==============================================================================
# test_zout_sweep.py  Zout sweep deck and its least cell
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from yarstep import scripts

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def sweep():
    return scripts.load("benches/zout_sweep.py")


def test_deck_holds_the_zout_circuit_and_its_own_control(sweep):
    deck = sweep.deck("header.spice", "cells.spice").splitlines()
    source = (ROOT / "benches" / "zout.spice").read_text().splitlines()
    assert deck[0] == source[0]
    assert deck[1:3] == [".include header.spice", ".include cells.spice"]
    assert not any(line.startswith(".include ../spice") for line in deck)
    for line in ("Voutp  outp  0     {vdd-0.25} ac 1", ".param flip = -1"):
        assert line in deck and line in source
    assert deck.count(".control") == 1 and deck.count(".endc") == 1 and deck[-1] == ".end"
    assert "ac dec 20 1meg 1g" in deck
    assert not any("ac lin 1 100meg" in line for line in deck)


@pytest.mark.parametrize("order", [(5, 9), (9, 5)])
def test_least_cell_at_100_mhz(sweep, order):
    # 1 MHz, 100 MHz and 1 GHz. The low cell reads 50 kohm at 100 MHz, the
    # high one 200 kohm, every other cell 400 kohm; at 1 GHz the high cell
    # drops to 10 kohm, below the low one, and must not be picked for it.
    frequency = np.array([1e6, 1e8, 1e9])
    all_to_outp = np.array([1e-3 + 1e-4j, 2e-3 + 5e-4j, 3e-3 + 4e-3j])
    low, high = order
    flipped = {}
    for cell in range(4, 19):
        kohm = {low: [500.0, 50.0, 40.0], high: [600.0, 200.0, 10.0]}.get(cell, [800.0, 400.0, 300.0])
        flipped[cell] = all_to_outp - 1j / (1e3 * np.array(kohm))
    least, impedance, row = sweep.least_cell(frequency, all_to_outp, flipped)
    assert (least, row) == (low, 1)
    assert impedance == pytest.approx([500.0, 50.0, 40.0], rel=1e-12)
