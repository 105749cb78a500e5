# ==============================================================================
# test_sfdr.py  Sine deck, printed figures and agreement of the sfdr bench
# ==============================================================================

import pathlib

import numpy as np
import pytest

from yarstep import model, record, scripts, spectrum

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def bench():
    return scripts.load("benches/sfdr.py")


# ---------------------------------------------------------------- deck
def test_sine_deck_is_the_sfdr_deck(bench, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
    deck = bench.sine_deck("header.spice", str(netlist))
    lines = deck.splitlines()
    assert lines[0] == (ROOT / "benches" / "sfdr.spice").read_text().splitlines()[0]
    assert lines[1:3] == [".include header.spice", f".include {netlist}"]
    assert not any(line.startswith(".include") and "dac_bench" in line for line in lines)
    assert not any(line.startswith(".include") and "dac_core" in line for line in lines)
    assert "$ROOT" not in deck
    assert "wrdata sfdr_trace.txt differential" in deck
    assert "Xdac clk rst_n" in deck
    assert "Vvddl vddl 0 SIN({vddl} 20m 10.9375meg)" in deck


def test_kit_cells_are_added_where_the_netlist_lacks_them(bench, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cs_array a b\n.ends\n")
    deck = bench.sine_deck("header.spice", str(netlist))
    assert "sg13g2_stdcell/spice/sg13g2_stdcell.spice" in deck.splitlines()[3]


# ---------------------------------------------------------------- printed figures
LOG = """Circuit: yarstep
power_w             =  6.857021e-03 from=  4.000000e-08 to=  6.800000e-07
power_mw = 6.857021e+00
avdd_power_mw = 6.112000e+00
vddl_power_mw = 4.100000e-01
vdd_power_mw = 3.350000e-01
vswl_pp_mv = 2.080000e+01
vswl_far_pp_mv = 2.230000e+01
"""


def test_deck_figures_are_read(bench):
    values = bench.deck_figures(LOG)
    assert values["power_mw"] == pytest.approx(6.857021)
    assert values["vddl_power_mw"] == pytest.approx(0.41)
    assert values["vswl_far_pp_mv"] == pytest.approx(22.3)
    assert set(values) == set(bench.DECK_FIGURES)


@pytest.mark.parametrize("log, message", [
    (LOG.replace("power_mw = 6.857021e+00\n", ""), "0 lines 'power_mw"),
    (LOG + "power_mw = 7.0\n", "2 lines 'power_mw"),
    (LOG.replace("vswl_pp_mv = 2.080000e+01", "vswl_pp_mv = 2.08x01"), "not a number"),
    (LOG.replace("vdd_power_mw = 3.350000e-01", "vdd_power_mw = nan"), "not finite"),
])
def test_missing_or_garbled_deck_figures_fail(bench, log, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.deck_figures(log)


# ---------------------------------------------------------------- agreement rows
# The transistors' figures of the last CI run on the extracted array
# (README, section 2): SFDR and the circuit's own largest spur, in dBc.
TRANSISTORS = {"tt": (61.82, -64.19), "ss_cold": (60.68, -62.88),
               "ss_hot": (61.46, -63.87), "ff_hot": (62.45, -65.22)}


def project_row(name):
    """A row of the project's configuration or of the limits that it includes."""
    import tomllib
    project = tomllib.loads((ROOT / "signoff" / "yarstep.toml").read_text())
    included = project["include"] if isinstance(project["include"], list) else [project["include"]]
    rows = list(project["spec"])
    for path in included:
        rows += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    return next(row for row in rows if row["name"] == name)


def transistor_record(sfdr_dbc, own_dbc):
    return record.SineRecord(
        averages=np.zeros(1),
        result=spectrum.Spectrum(sfdr_dbc=sfdr_dbc, fundamental=1.0, spur_bin=7, spur_dbc=-sfdr_dbc,
                                 spur_dbfs=None, amplitudes=np.zeros(1), levels_dbc=np.zeros(1),
                                 levels_dbfs=None, bin_hz=1.0),
        own=spectrum.OwnSpur(spur_bin=41, spur_dbc=own_dbc, gain=-1.0, delay=0.0, amplitudes=np.zeros(65)),
        ideal_sfdr_dbc=62.60)


def test_agreement_rows_read_the_bench(bench):
    assert project_row("model_agreement")["figure"] == "sfdr.model_sfdr_error_db"
    assert project_row("own_spur_agreement")["figure"] == "sfdr.model_own_spur_error_db"


@pytest.mark.parametrize("corner", sorted(TRANSISTORS))
def test_ideal_model_fails_the_own_spur_row(bench, corner):
    ideal = record.model_tone(model.ideal_model())
    figures = dict(bench.agreement(ideal, transistor_record(*TRANSISTORS[corner])))

    # The specification's row cannot tell the ideal model from the transistors.
    assert figures["model_sfdr_error_db"] <= project_row("model_agreement")["max"]
    assert figures["model_own_spur_error_db"] > project_row("own_spur_agreement")["max"]


@pytest.mark.parametrize("modelled, transistors", [(-62.97, -64.19), (-64.19, -62.97)])
def test_own_spur_error_in_both_orders(bench, modelled, transistors):
    figures = dict(bench.agreement(transistor_record(61.0, modelled), transistor_record(61.8, transistors)))
    assert figures["model_own_spur_error_db"] == pytest.approx(1.22, abs=1e-9)
    assert figures["model_sfdr_error_db"] == pytest.approx(0.8, abs=1e-9)


def test_latch_tone_sits_on_the_post_bin(bench):
    deck = (ROOT / "benches" / "sfdr.spice").read_text()
    frequency = float(deck.split("SIN({vddl} 20m ")[1].split("meg)")[0]) * 1e6
    record_length = spectrum.SLOTS * spectrum.CLOCK_PERIOD / spectrum.SLOTS_PER_CLOCK
    assert frequency * record_length == pytest.approx(bench.post.LATCH_TONE_BIN, abs=1e-9)
