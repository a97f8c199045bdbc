# ==============================================================================
#  test_benches.py -- pump bench decks on hand-made stand-ins
# ==============================================================================

import os
from pathlib import Path

import pytest

from coldstart import benches, simulate, spice

PDK_ROOT    = os.environ["PDK_ROOT"]
CASES       = Path("tests/cases/benches")
FREQUENCIES = {0: 60e3, 27: 200e3, 70: 700e3}
PORTS_ONLY  = [("VSS", "VIN"), ("VIN", "CLK")]


def run(tmp_path, name, standin, junctions=PORTS_ONLY, margins=PORTS_ONLY, periods=40,
        steps=20, temperature=27, **params):
    """Figures of bench NAME on a stand-in; PARAMS go in the header as .param lines."""
    lengths = {key: periods for key in FREQUENCIES}
    text = benches.deck(name, FREQUENCIES, junctions, margins, periods=lengths, steps=steps)
    deck = tmp_path / f"{name}.spice"
    deck.write_text(text)
    header = [f"* stand-in at {temperature} C", f".temp {temperature}", ".param vdd=0.3"]
    header += [f".param {key}={value}" for key, value in params.items()]
    full = simulate.deck_text(deck, "\n".join(header), CASES / standin)
    return spice.run(full, tmp_path / "run", PDK_ROOT)


# ------------------------------------------------------------------------------
#  Cold-start crossing and VCE
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cross_us", [299.0, 301.0])
def test_crossing_either_side_of_300_us(tmp_path, cross_us):
    values = run(tmp_path, "pump_rl500", "vout.spice", periods=80,
                 cross=f"{cross_us}u", level=0.6, slope=0, centre=0)
    assert values["t_cross_us"] == pytest.approx(cross_us, abs=0.5)


def test_no_crossing_voids_the_run(tmp_path):
    with pytest.raises(spice.SpiceError):
        run(tmp_path, "pump_rl500", "vout.spice", periods=80, cross=1, level=0.4, slope=0,
            centre=0)
    log = (tmp_path / "run" / "run.log").read_text()
    assert "t_cross_us =" not in log
    assert "Error: VOUT never rises through 500 mV" in log


@pytest.mark.parametrize("level, vce", [(0.449, 49.889), (0.451, 50.111)])
def test_vce_either_side_of_half(tmp_path, level, vce):
    # 100 VOUT / (3 VIN) with VIN = 0.3 V
    values = run(tmp_path, "pump_rl500", "vout.spice", periods=30,
                 cross="10u", level=level, slope=0, centre=0)
    assert values["vce_pct"] == pytest.approx(vce, abs=0.002)
    assert values["vout_mv"] == pytest.approx(1000 * level, abs=0.01)


# ------------------------------------------------------------------------------
#  Drift
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slope", [50, -50])
def test_drift_of_rising_and_falling_vout(tmp_path, slope):
    # 40 periods of 5 us; the window's halves have their centres 50 us apart
    # about 150 us, so drift = 100 * 50 V/s * 50 us / 0.5 V = 0.5 %.
    values = run(tmp_path, "pump_load2u", "vout.spice", periods=40,
                 cross="1u", level=0.5, slope=slope, centre="150u")
    assert values["drift_pct"] == pytest.approx(0.5, abs=1e-3)
    assert values["vout_mv"] == pytest.approx(500.0, abs=0.01)


# ------------------------------------------------------------------------------
#  Junctions and wells
# ------------------------------------------------------------------------------

JUNCTIONS = [("J1P", "J1N"), ("J2P", "J2N"), ("J3P", "J3N"), ("J4P", "J4N")]
MARGINS   = [("M1N", "M1P"), ("M2N", "M2P"), ("M3N", "M3P")]


@pytest.mark.parametrize("first", [True, False])
@pytest.mark.parametrize("peak", [0.349, 0.351])
def test_forward_bias_either_side_of_limit(tmp_path, first, peak):
    junctions = JUNCTIONS if first else JUNCTIONS[1:] + JUNCTIONS[:1]
    values = run(tmp_path, "pump_load2u", "wells.spice", junctions=junctions, margins=MARGINS,
                 periods=22, f1=peak, f3=0.1, m1=0.1)
    assert values["fwd_mv"] == pytest.approx(1000 * peak, abs=0.01)


def test_forward_bias_at_start(tmp_path):
    # Under uic ngspice stores no point at t = 0 itself, so J3 holds its peak
    # from t = 0 to 0.5 us.
    values = run(tmp_path, "pump_load2u", "wells.spice", junctions=JUNCTIONS, margins=MARGINS,
                 periods=22, f1=0.1, f3=0.351, m1=0.1)
    assert values["fwd_mv"] == pytest.approx(351.0, abs=0.01)


@pytest.mark.parametrize("first", [True, False])
@pytest.mark.parametrize("least", [-0.001, 0.001])
def test_well_margin_either_side_of_zero(tmp_path, first, least):
    margins = MARGINS if first else MARGINS[1:] + MARGINS[:1]
    values = run(tmp_path, "pump_load2u", "wells.spice", junctions=JUNCTIONS, margins=margins,
                 periods=22, f1=0.1, f3=0.1, m1=least)
    assert values["nw_margin_mv"] == pytest.approx(1000 * least, abs=0.01)


# ------------------------------------------------------------------------------
#  Power conversion
# ------------------------------------------------------------------------------

def test_power_against_hand_calculation(tmp_path):
    # 40 periods of 5 us, so that the window starts after VNEG has stepped at 51 us
    values = run(tmp_path, "pump_rl100", "power.spice", periods=40, steps=80)

    # A clock with edges of period/8 holds 0.3 V for 3/8 of the period and
    # ramps for 1/4, so its mean square is 0.09 (3/8 + 1/12) V2.
    clock = 0.09 * (3 / 8 + 1 / 12) / 30e3
    supply = 0.09 / 100e3
    pin = supply + 2 * clock
    pout = 0.09 / 100e3
    assert values["pin_nw"] == pytest.approx(1e9 * pin, rel=1e-3)
    assert values["pout_nw"] == pytest.approx(1e9 * pout, rel=1e-4)
    assert values["pce_pct"] == pytest.approx(100 * pout / pin, rel=1e-3)
    assert values["pen_nw"] == pytest.approx(1e9 * 0.09 / 300e3, rel=1e-4)
    assert values["pneg_nw"] == pytest.approx(1e9 * 0.04 / 200e3, rel=1e-4)


# ------------------------------------------------------------------------------
#  Clock from the temperature
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("temperature", [0, 27, 70])
def test_clock_period_from_temperature(tmp_path, temperature):
    values = run(tmp_path, "pump_rl500", "clock.spice", junctions=[("SUM", "VIN")],
                 periods=22, steps=40, temperature=temperature)
    period_us = 1e6 / FREQUENCIES[temperature]

    # VOUT = 2 CLK crosses 500 mV on the first rising edge, at T + (T/8) (0.25/0.3)
    assert values["fclk_khz"] == pytest.approx(FREQUENCIES[temperature] / 1e3)
    assert values["t_cross_us"] == pytest.approx(period_us * (1 + 0.25 / 2.4), rel=1e-4)

    # CLK and CLKB never overlap, and CLK has a mean of VIN / 2 in every period
    assert abs(values["fwd_mv"]) < 1e-3
    assert values["vout_mv"] == pytest.approx(300.0, abs=0.01)
    assert values["drift_pct"] < 1e-3


def test_temperature_outside_the_table_voids_the_run(tmp_path):
    with pytest.raises(spice.SpiceError):
        run(tmp_path, "pump_rl500", "clock.spice", periods=22, temperature=50)
    log = (tmp_path / "run" / "run.log").read_text()
    assert "no clock frequency at 50 C" in log
    assert not spice.FIGURE.search(log)


# ------------------------------------------------------------------------------
#  Supplies
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["pump_rl500", "pump_load2u"])
def test_vneg_level_and_en_on_vin(tmp_path, name):
    # VSS - VNEG reads the -0.2 V level, and EN - VIN is zero both ways
    values = run(tmp_path, name, "clock.spice", junctions=[("VSS", "VNEG")],
                 margins=[("EN", "VIN"), ("VIN", "EN"), ("VIN", "CLKB")], periods=22)
    assert values["fwd_mv"] == pytest.approx(200.0, abs=1e-6)
    assert values["nw_margin_mv"] == pytest.approx(0.0, abs=1e-6)


# ------------------------------------------------------------------------------
#  Writer
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, frequencies, junctions, margins, periods", [
    ("pump_rl50",   FREQUENCIES,  PORTS_ONLY,          PORTS_ONLY,         None),
    ("pump_rl500",  FREQUENCIES,  [],                  PORTS_ONLY,         None),
    ("pump_rl500",  FREQUENCIES,  [("VD1",)],          PORTS_ONLY,         None),
    ("pump_rl500",  FREQUENCIES,  [("VD1", "")],       PORTS_ONLY,         None),
    ("pump_rl500",  FREQUENCIES,  [("VD1", "VD1")],    PORTS_ONLY,         None),
    ("pump_rl500",  FREQUENCIES,  ["VD1 BX1"],         PORTS_ONLY,         None),
    ("pump_rl500",  FREQUENCIES,  PORTS_ONLY,          [],                 None),
    ("pump_rl500",  FREQUENCIES,  PORTS_ONLY,          [("NWB", "B X")],   None),
    ("pump_rl500",  {},           PORTS_ONLY,          PORTS_ONLY,         None),
    ("pump_rl500",  {"27": 2e5},  PORTS_ONLY,          PORTS_ONLY,         None),
    ("pump_rl500",  {27: 0},      PORTS_ONLY,          PORTS_ONLY,         None),
    ("pump_rl500",  FREQUENCIES,  PORTS_ONLY,          PORTS_ONLY,         {27: 40}),
    ("pump_rl500",  FREQUENCIES,  PORTS_ONLY,          PORTS_ONLY,         {0: 21, 27: 40, 70: 40}),
])
def test_garbled_input_fails(name, frequencies, junctions, margins, periods):
    with pytest.raises(benches.BenchError) as error:
        benches.deck(name, frequencies, junctions, margins, periods=periods)
    assert "\n" not in str(error.value)


def test_decks_written_with_title(tmp_path):
    paths = benches.write_all(tmp_path / "benches", FREQUENCIES, [("BX1", "X1")], [("NWB", "BX1")])
    assert sorted(path.name for path in paths) == [
        "pump_enstep.spice", "pump_load2u.spice", "pump_rl100.spice", "pump_rl500.spice",
        "pump_standby.spice"]
    for path in paths:
        first = path.read_text().splitlines()[0]
        assert first == f"* {path.stem} -- made by: coldstart generate"
    assert sorted(path.name for path in (tmp_path / "benches").iterdir()) == sorted(
        path.name for path in paths)


def test_nothing_written_on_garbled_input(tmp_path):
    with pytest.raises(benches.BenchError):
        benches.write_all(tmp_path / "benches", FREQUENCIES, [("BX1", "X1")], [])
    assert not (tmp_path / "benches").exists()


def test_hundred_pairs_take_one_line_each():
    junctions = [(f"B{index}", f"X{index}") for index in range(100)]
    text = benches.deck("pump_rl100", FREQUENCIES, junctions, [("NWB", "B0")])
    lines = [line for line in text.splitlines() if line.startswith("let forward")]
    assert len(lines) == 100
    assert lines[-1] == "let forward = max(forward, v(xdut.b99) - v(xdut.x99))"


def test_lengths_given_by_the_caller(tmp_path):
    lengths = {"pump_load2u": {0: 30, 27: 50, 70: 300}}
    benches.write_all(tmp_path, FREQUENCIES, [("BX1", "X1")], [("NWB", "BX1")], lengths=lengths)
    text = (tmp_path / "pump_load2u.spice").read_text()
    assert "  let periods = 50" in text and "  let periods = 80" not in text
    assert "  let periods = 80" in (tmp_path / "pump_rl500.spice").read_text()


def test_lengths_of_unknown_bench_fail(tmp_path):
    with pytest.raises(benches.BenchError):
        benches.write_all(tmp_path, FREQUENCIES, [("BX1", "X1")], [("NWB", "BX1")],
                          lengths={"pump_rl50": {0: 30, 27: 50, 70: 300}})
    assert not list(tmp_path.iterdir())


# ------------------------------------------------------------------------------
#  Load step of the stepped benches
# ------------------------------------------------------------------------------

# From 1 V through 100 kOhm: 833.3 mV on the starting 500 kOhm, 500 mV on 100 kOhm
# and 800 mV under the 2 uA sink, so a window before the step would read high.
@pytest.mark.parametrize("name, expected", [("pump_rl100", 500.0), ("pump_load2u", 800.0)])
def test_load_steps_before_the_window(tmp_path, name, expected):
    values = run(tmp_path, name, "source.spice", periods=80)
    assert values["vout_mv"] == pytest.approx(expected, abs=0.5)
    assert values["drift_pct"] < 0.01


def test_rl500_keeps_its_load(tmp_path):
    values = run(tmp_path, "pump_rl500", "source.spice", periods=80)
    assert values["vout_mv"] == pytest.approx(1000 * 5 / 6, abs=0.5)


@pytest.mark.parametrize("periods, step", [(60, 20), (120, 50), (200, 90)])
def test_step_period_is_halfway_to_the_window(periods, step):
    text = benches.deck("pump_rl100", FREQUENCIES, PORTS_ONLY, PORTS_ONLY,
                        periods={key: periods for key in FREQUENCIES})
    assert "let clock[2] = floor((periods - 20) / 2) * period" in text
    assert (periods - 20) // 2 == step and step + 1 <= periods - 20


# ------------------------------------------------------------------------------
#  Cases just past the project rows' limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("drift", [0.99, 1.01])
@pytest.mark.parametrize("sign", [1, -1])
def test_drift_either_side_of_one_percent(tmp_path, drift, sign):
    # drift = 100 * slope * 50 us / 0.5 V, so slope = 10 V/s for each 0.01 %
    slope = sign * drift * 0.5 / (100 * 50e-6)
    values = run(tmp_path, "pump_load2u", "vout.spice", periods=40,
                 cross="1u", level=0.5, slope=slope, centre="150u")
    assert values["drift_pct"] == pytest.approx(drift, abs=2e-3)


@pytest.mark.parametrize("level", [0.499, 0.501])
def test_vout_either_side_of_500_mv(tmp_path, level):
    values = run(tmp_path, "pump_load2u", "vout.spice", periods=30,
                 cross="1u", level=level, slope=0, centre=0)
    assert values["vout_mv"] == pytest.approx(1000 * level, abs=0.01)


@pytest.mark.parametrize("pce", [4.95, 5.05])
def test_pce_either_side_of_five_percent(tmp_path, pce):
    # 0.9 uW out; the clocks deliver 2 x 0.09 (3/8 + 1/12) / 30 kOhm, and the
    # VIN resistor the rest of the input power that gives PCE
    clocks = 2 * 0.09 * (3 / 8 + 1 / 12) / 30e3
    rvin = 0.09 / (0.9e-6 / (pce / 100) - clocks)
    values = run(tmp_path, "pump_rl100", "power_load.spice", periods=40, steps=80, rvin=rvin)
    assert values["pce_pct"] == pytest.approx(pce, abs=0.005)


# ------------------------------------------------------------------------------
#  Selector output at cold start
# ------------------------------------------------------------------------------

# 27 C: a period of 5 us, the first clock edge at 5 us
@pytest.mark.parametrize("ready_us, periods", [(4.9, 0.98), (5.1, 1.02)])
def test_nwb_ready_either_side_of_the_first_edge(tmp_path, ready_us, periods):
    values = run(tmp_path, "pump_rl500", "selector.spice", periods=22, steps=400,
                 ready=f"{ready_us}u", top=1)
    assert values["nwb_ready_periods"] == pytest.approx(periods, abs=0.005)


def test_nwb_that_never_gets_there_reads_far_over_the_edge(tmp_path):
    values = run(tmp_path, "pump_rl500", "selector.spice", periods=22,
                 ready="4u", top=0.96)
    assert values["nwb_ready_periods"] > 1e6


# ------------------------------------------------------------------------------
#  Clock swing
# ------------------------------------------------------------------------------

# signoff sets a row's at = {swing = 0.9} as a .param after the deck's own
@pytest.mark.parametrize("swing", [1.0, 0.9])
def test_clock_swing_parameter(tmp_path, swing):
    text = benches.deck("pump_load2u", FREQUENCIES, PORTS_ONLY, PORTS_ONLY,
                        periods={key: 22 for key in FREQUENCIES}, steps=40)
    deck = tmp_path / "pump_load2u.spice"
    deck.write_text(text.replace("\n.end\n", f"\n.param swing={swing}\n.end\n"))
    header = "\n".join(["* stand-in at 27 C", ".temp 27", ".param vdd=0.3"])
    full = simulate.deck_text(deck, header, CASES / "clock.spice")
    values = spice.run(full, tmp_path / "run", PDK_ROOT)

    # VOUT = 2 CLK, and CLK has a mean of half its swing
    assert values["vout_mv"] == pytest.approx(300.0 * swing, abs=0.01)
