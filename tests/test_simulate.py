# ==============================================================================
#  test_simulate.py -- decks on a given netlist
# ==============================================================================

import os

import pytest

from coldstart import simulate, spice

PDK_ROOT = os.environ["PDK_ROOT"]
TT       = {"name": "tt", "process": "tt", "vdd": 0.3, "temp": 27}
SS       = {"name": "ss_0c", "process": "ss", "vdd": 0.3, "temp": 0, "res": "wcs", "cap": "wcs"}


# ------------------------------------------------------------------------------
#  Header and deck
# ------------------------------------------------------------------------------

def test_header_of_slow_corner():
    text = simulate.header(SS, PDK_ROOT)
    assert "cornerMOSlv.lib mos_ss" in text
    assert "cornerRES.lib res_wcs" in text
    assert "cornerCAP.lib cap_wcs" in text
    assert "cornerDIO.lib dio_ss" in text
    assert ".temp 0" in text and ".param vdd=0.3" in text


def test_header_of_unknown_process_fails():
    with pytest.raises(simulate.SimulateError):
        simulate.header(dict(TT, process="sf"), PDK_ROOT)


def test_header_without_temperature_fails():
    corner = dict(TT)
    del corner["temp"]
    with pytest.raises(simulate.SimulateError):
        simulate.header(corner, PDK_ROOT)


def test_deck_order():
    text = simulate.deck_text("tests/cases/simulate/rc.spice", "* tt\n.temp 27\n",
                              "tests/cases/simulate/rc_cell.spice")
    lines = text.splitlines()
    assert lines[0].startswith("* own test deck")
    assert lines[1:3] == ["* tt", ".temp 27"]
    assert lines[3].startswith(".include") and lines[3].endswith("rc_cell.spice")
    assert [line for line in lines if line == ".end"] == [".end"]


def test_deck_without_title_fails(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("R1 A 0 1k\n.end\n")
    with pytest.raises(simulate.SimulateError):
        simulate.deck_text(deck, "* tt\n", deck)


def test_deck_without_end_fails(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("* title\nR1 A 0 1k\n")
    with pytest.raises(simulate.SimulateError):
        simulate.deck_text(deck, "* tt\n", deck)


def test_deck_of_missing_netlist_fails(tmp_path):
    with pytest.raises(simulate.SimulateError):
        simulate.deck_text("tests/cases/simulate/rc.spice", "* tt\n", tmp_path / "none.spice")


def test_figure_printed_twice_fails():
    with pytest.raises(spice.SpiceError):
        spice.figures("a_mv = 1\na_mv = 2\n")


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

def test_rc_step_against_hand_calculation(tmp_path):
    values = simulate.run("tests/cases/simulate/rc.spice", "tests/cases/simulate/rc_cell.spice",
                          tmp_path / "rc", TT, PDK_ROOT)
    # 1 - exp(-1) at t = RC
    assert values["rc_pct"] == pytest.approx(63.21, abs=0.15)


def test_broken_deck_fails(tmp_path):
    deck = tmp_path / "broken.spice"
    deck.write_text("* broken deck\nXRC IN OUT 0 no_such_cell\n.tran 1n 1u\n.end\n")
    with pytest.raises(simulate.SimulateError):
        simulate.run(deck, "tests/cases/simulate/rc_cell.spice", tmp_path / "broken", TT, PDK_ROOT)
