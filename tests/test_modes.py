# ==============================================================================
#  test_modes.py -- standby and EN-step decks on hand-made stand-ins
# ==============================================================================

import math
import os
from pathlib import Path

import pytest

from coldstart import benches, simulate, spice

PDK_ROOT    = os.environ["PDK_ROOT"]
CASES       = Path("tests/cases/benches")
FREQUENCIES = {0: 60e3, 27: 200e3, 70: 700e3}
PORTS_ONLY  = [("VSS", "VIN")]
JUNCTION    = [("J1P", "J1N")]
MARGIN      = [("M1N", "M1P")]

# at 27 C: 5 us periods, 22 settled periods, EN low for 40 periods
PERIOD  = 5e-6
SETTLE  = 22
T_OFF   = (SETTLE + 0.25) * PERIOD
T_ON    = T_OFF + 200e-6


def _run(tmp_path, text, standin, params):
    deck = tmp_path / "bench.spice"
    deck.write_text(text)
    header = ["* stand-in at 27 C", ".temp 27", ".param vdd=0.3"]
    header += [f".param {key}={value}" for key, value in params.items()]
    full = simulate.deck_text(deck, "\n".join(header), CASES / standin)
    return spice.run(full, tmp_path / "run", PDK_ROOT)


def standby(tmp_path, junctions=JUNCTION, margins=MARGIN, standin="standby.spice", **params):
    values = dict(rin="300Meg", rout="7.5G", f_free=0.1, f_hold=0.1, m_free=0.1, m_hold=0.1)
    values.update(params)
    return _run(tmp_path, benches.standby_deck(junctions, margins), standin, values)


def enstep(tmp_path, junctions=JUNCTION, margins=MARGIN, steps=20, **params):
    values = dict(t_off=T_OFF, t_on=T_ON, v0=0.7, hold=1.0, slope=1e3, iin=10e-9,
                  f_before=0.1, f_after=0.1, m_before=0.1, m_after=0.1)
    values.update(params)
    lengths = {key: SETTLE for key in FREQUENCIES}
    text = benches.enstep_deck(FREQUENCIES, junctions, margins, periods=lengths, steps=steps)
    return _run(tmp_path, text, "enstep.spice", values)


# ------------------------------------------------------------------------------
#  Standby currents
# ------------------------------------------------------------------------------

def test_standby_currents_against_ohms_law(tmp_path):
    # 0.3 V over 300 MOhm, 0.75 V over 7.5 GOhm and the 1 Ohm hold resistor
    values = standby(tmp_path)
    assert values["iin_na"] == pytest.approx(1.0, rel=1e-6)
    assert values["iin_hold_na"] == pytest.approx(1.0, rel=1e-6)
    assert values["irev_na"] == pytest.approx(0.1, rel=1e-6)


@pytest.mark.parametrize("iin_na", [19.9, 20.1])
def test_standby_iin_either_side_of_20_na(tmp_path, iin_na):
    values = standby(tmp_path, rin=0.3 / (iin_na * 1e-9))
    assert values["iin_na"] == pytest.approx(iin_na, rel=1e-6)


@pytest.mark.parametrize("irev_na", [99.9, 100.1])
def test_irev_either_side_of_100_na(tmp_path, irev_na):
    values = standby(tmp_path, rout=0.75 / (irev_na * 1e-9) - 1)
    assert values["irev_na"] == pytest.approx(irev_na, rel=1e-6)


# the worst of the two operating points, whichever it is
@pytest.mark.parametrize("free, hold", [(0.349, 0.351), (0.351, 0.349)])
def test_standby_forward_bias_is_the_worse_point(tmp_path, free, hold):
    values = standby(tmp_path, f_free=free, f_hold=hold)
    assert values["fwd_mv"] == pytest.approx(351.0, abs=1e-6)


@pytest.mark.parametrize("free, hold", [(0.001, -0.001), (-0.001, 0.001)])
def test_standby_margin_is_the_worse_point(tmp_path, free, hold):
    values = standby(tmp_path, m_free=free, m_hold=hold)
    assert values["nw_margin_mv"] == pytest.approx(-1.0, abs=1e-6)


def test_standby_without_an_operating_point_voids_the_run(tmp_path):
    # a source across VIN fights the bench's own, so no operating point exists
    with pytest.raises(spice.SpiceError):
        standby(tmp_path, standin="standby_short.spice")


def test_standby_with_an_unknown_net_voids_the_run(tmp_path):
    with pytest.raises(spice.SpiceError):
        standby(tmp_path, junctions=[("NOPE", "VSS")])


def test_standby_switches_off_the_transient_fallback():
    text = benches.standby_deck(JUNCTION, MARGIN)
    assert "optran 1 1 1 0 0 0" in text.splitlines()


# ------------------------------------------------------------------------------
#  EN step: VOUT hold
# ------------------------------------------------------------------------------

def test_hold_against_a_hand_computed_decay(tmp_path):
    # VOUT from 700 mV through 500 kOhm and 168 pF for 200 us alone
    values = enstep(tmp_path, hold=1.0)
    assert values["vout_off_mv"] == pytest.approx(700.0, abs=1e-3)
    assert values["vout_on_mv"] == pytest.approx(700.0 * math.exp(-200 / 84), rel=1e-4)
    assert values["vout_hold_pct"] == pytest.approx(100.0, abs=0.01)


@pytest.mark.parametrize("hold", [0.949, 0.951])
def test_hold_either_side_of_95_percent(tmp_path, hold):
    values = enstep(tmp_path, hold=hold)
    assert values["vout_hold_pct"] == pytest.approx(100 * hold, abs=0.01)


# ------------------------------------------------------------------------------
#  EN step: VIN current
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("iin_na", [99.9, 100.1, -0.1])
def test_iin_off_either_side_of_its_limits(tmp_path, iin_na):
    values = enstep(tmp_path, iin=iin_na * 1e-9)
    assert values["iin_off_na"] == pytest.approx(iin_na, abs=0.01)


# 40 periods of EN low less the two after EN falls, 190 us
@pytest.mark.parametrize("iin_na, returned_pc", [(-0.1, 0.019), (0.1, 0.0)])
def test_charge_returned_into_vin(tmp_path, iin_na, returned_pc):
    values = enstep(tmp_path, iin=iin_na * 1e-9)
    assert values["qin_return_pc"] == pytest.approx(returned_pc, abs=2e-5)


def test_iin_off_row_fails_a_negative_current():
    text = Path("signoff/startup.toml").read_text()
    row = text[text.index('name   = "pump_enstep_iin_off"'):].split("[[spec]]")[0]
    assert "min    = 0" in row and "max    = 100" in row


# ------------------------------------------------------------------------------
#  EN step: restart
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("periods", [9.9, 10.1])
def test_restart_either_side_of_ten_periods(tmp_path, periods):
    # 10 mV over the slope, after EN rises
    slope = 0.010 / (periods * PERIOD)
    values = enstep(tmp_path, slope=slope, steps=200)
    assert values["restart_periods"] == pytest.approx(periods, abs=0.01)


def test_vout_that_never_returns_voids_the_run(tmp_path):
    with pytest.raises(spice.SpiceError):
        enstep(tmp_path, slope=-1e3)
    log = (tmp_path / "run" / "run.log").read_text()
    assert "restart_periods =" not in log
    assert "Error: VOUT does not rise 10 mV after EN rises" in log


# ------------------------------------------------------------------------------
#  EN step: junctions from the EN fall on
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("before, after, expected", [
    (0.351, 0.349, 349.0), (0.349, 0.351, 351.0)])
def test_forward_bias_from_the_en_fall(tmp_path, before, after, expected):
    values = enstep(tmp_path, f_before=before, f_after=after)
    assert values["fwd_mv"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("before, after, expected", [
    (-0.001, 0.001, 1.0), (0.001, -0.001, -1.0)])
def test_margin_from_the_en_fall(tmp_path, before, after, expected):
    values = enstep(tmp_path, m_before=before, m_after=after)
    assert values["nw_margin_mv"] == pytest.approx(expected, abs=1e-6)


# ------------------------------------------------------------------------------
#  Writer
# ------------------------------------------------------------------------------

def test_en_low_window_and_clock_park_in_periods():
    text = benches.enstep_deck(FREQUENCIES, JUNCTION, MARGIN)
    assert "let t_off = (settle + 0.25) * period" in text
    assert "let pulse[2] = t_off + period" in text
    assert "alter @vpark[pulse] = pulse" in text


@pytest.mark.parametrize("junctions, margins", [([], MARGIN), (JUNCTION, [("M1N",)])])
def test_garbled_pairs_fail(junctions, margins):
    with pytest.raises(benches.BenchError):
        benches.standby_deck(junctions, margins)
    with pytest.raises(benches.BenchError):
        benches.enstep_deck(FREQUENCIES, junctions, margins)


def test_enstep_too_short_fails():
    with pytest.raises(benches.BenchError):
        benches.enstep_deck(FREQUENCIES, JUNCTION, MARGIN, periods={0: 21, 27: 40, 70: 40})
