# ==============================================================================
#  test_drivers.py -- clk_drv: cell, sizing and driver benches
# ==============================================================================

import json
import os
from pathlib import Path

import pytest

from coldstart import benches, cli, simulate, spice, sizing
from coldstart.benches import drivers as driver_benches
from coldstart.schematic import drivers as driver_cell
from coldstart.schematic.xschem import GeneratorError
from coldstart.sizing import drivers
from coldstart.sizing.design import SizingError

PDK_ROOT    = os.environ["PDK_ROOT"]
CASES       = Path("tests/cases/drivers")
SIZED       = "build/startup.sized.json"
DESIGN      = "designs/startup.toml"
FREQUENCIES = {0: 60e3, 27: 200e3, 70: 700e3}
JUNCTIONS   = [("VSS", "VIN")]
MARGINS     = [("VIN", "VSS"), ("NWC", "CLK"), ("NWC", "CLKB")]
PERIOD      = 5e-6      # s, at 27 C

# hand-made clocks of clocks.spice: edges of 0.5 us, 10% to 90% in 0.4 us,
# CLK from 10 us and CLKB half a period later, neither above VIN / 2 together
CLOCKS = {"lowa": 0.0, "lowb": 0.0, "higha": 0.3, "highb": 0.3, "tra": "0.5u", "trb": "0.5u",
          "widtha": "1.5u", "widthb": "1.5u", "delaya": "10u", "delayb": "12.5u",
          "period": "5u", "drop": 0.0, "vout": 0.6}


def run(tmp_path, name, standin, periods=30, steps=40, **params):
    """Figures of driver bench NAME on a stand-in at 27 C."""
    lengths = {key: periods for key in FREQUENCIES}
    text = driver_benches.deck(name, FREQUENCIES, JUNCTIONS, MARGINS, periods=lengths,
                               steps=steps)
    deck = tmp_path / f"{name}.spice"
    deck.write_text(text)
    header = ["* stand-in at 27 C", ".temp 27", ".param vdd=0.3"]
    header += [f".param {key}={value}" for key, value in params.items()]
    full = simulate.deck_text(deck, "\n".join(header), CASES / standin)
    return spice.run(full, tmp_path / "run", PDK_ROOT)


def clocks(tmp_path, steps=40, **changes):
    return run(tmp_path, "drv_load2u", "clocks.spice", steps=steps, **{**CLOCKS, **changes})


# ------------------------------------------------------------------------------
#  Readers on hand-made clocks
# ------------------------------------------------------------------------------

def test_known_clocks(tmp_path):
    values = clocks(tmp_path)
    assert values["swing_pct"] == pytest.approx(100.0, abs=1e-3)
    assert values["overlap_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["edge_us"] == pytest.approx(0.4, abs=1e-3)
    assert values["clk_low_mv"] == pytest.approx(0.0, abs=1e-6)
    assert values["clk_high_mv"] == pytest.approx(0.0, abs=1e-6)
    assert values["drop_mv"] == pytest.approx(0.0, abs=1e-6)
    assert values["vout_mv"] == pytest.approx(600.0, abs=1e-3)


@pytest.mark.parametrize("high, swing", [(0.2697, 89.9), (0.2703, 90.1)])
@pytest.mark.parametrize("first", [True, False])
def test_swing_either_side_of_90_percent_on_either_clock(tmp_path, high, swing, first):
    # the least high level of the two, whichever clock holds it
    changes = {"higha": high} if first else {"highb": high}
    values = clocks(tmp_path, **changes)
    assert values["swing_pct"] == pytest.approx(swing, abs=1e-3)


@pytest.mark.parametrize("delay, overlap", [("11.755u", 4.9), ("11.745u", 5.1)])
def test_overlap_either_side_of_5_percent(tmp_path, delay, overlap):
    # CLKB rises DELAY - 10 us into the period and is over VIN / 2 a quarter
    # of its 0.5 us edge later, while CLK is over VIN / 2 until 2.25 us. The
    # 0 or 1 of both over VIN / 2 is integrated between time points, so the
    # figure is good to a time step at each crossing: 1.25 ns in 5 us here.
    values = clocks(tmp_path, delayb=delay, steps=4000)
    assert values["overlap_pct"] == pytest.approx(overlap, abs=0.03)


@pytest.mark.parametrize("first", [True, False])
def test_slowest_edge_of_either_clock(tmp_path, first):
    changes = {"tra": "1u", "widtha": "1u"} if first else {"trb": "1u", "widthb": "0.5u"}
    values = clocks(tmp_path, **changes)
    assert values["edge_us"] == pytest.approx(0.8, abs=1e-3)


@pytest.mark.parametrize("first", [True, False])
def test_excursions_of_either_clock(tmp_path, first):
    # CLK 10 mV below 0 V and 5 mV over VIN, CLKB 20 mV and 10 mV, or the other way
    changes = ({"lowa": 0.01, "higha": 0.305, "lowb": 0.02, "highb": 0.31} if first else
               {"lowa": 0.02, "higha": 0.31, "lowb": 0.01, "highb": 0.305})
    values = clocks(tmp_path, **changes)
    assert values["clk_low_mv"] == pytest.approx(20.0, abs=1e-3)
    assert values["clk_high_mv"] == pytest.approx(10.0, abs=1e-3)
    # the capacitor wells sit on VIN here, so the clock-top term is the excursion
    assert values["nw_clock_mv"] == pytest.approx(-10.0, abs=1e-3)
    # VIN over VSS, least at the first time point of the VIN ramp
    assert values["nw_pump_mv"] == pytest.approx(0.0, abs=0.5)
    assert values["nw_margin_mv"] == pytest.approx(-10.0, abs=1e-3)


@pytest.mark.parametrize("drop", [0.0299, 0.0301])
def test_supply_drop_either_side_of_30_mv(tmp_path, drop):
    values = clocks(tmp_path, drop=drop)
    assert values["drop_mv"] == pytest.approx(1000 * drop, abs=1e-3)


def test_clock_that_never_rises_voids_the_run(tmp_path):
    with pytest.raises(spice.SpiceError):
        clocks(tmp_path, highb=0.0, lowb=0.0)


def test_input_power_counts_phases_and_vneg(tmp_path):
    # each phase: V^2 (w + 2 r / 3) / T over 90 kOhm with r = T / 100,
    # VNEG 0.04 V^2 over 40 kOhm: 1 uW, and VIN 0.09 V^2 over 90 kOhm and
    # over the 1 MOhm on the stand-in's driver rail
    # 40 periods, so that the window starts after VNEG has stepped at 51 us
    values = run(tmp_path, "drv_rl100", "power.spice", periods=40, rphi="90k", rneg="40k",
                 rvin="90k", vout=0.6)
    phases = 2 * 0.09 * (0.49 + 0.02 / 3) / 90e3
    vin = 0.09 / 90e3 + 0.09 / 1e6
    assert values["pneg_nw"] == pytest.approx(1000.0, rel=1e-4)
    assert values["pin_nw"] == pytest.approx(1e9 * (phases + vin + 1e-6), rel=1e-3)
    assert values["pce_pct"] == pytest.approx(100 * 3.6e-6 / (phases + vin + 1e-6), rel=1e-3)


# ------------------------------------------------------------------------------
#  Standby
# ------------------------------------------------------------------------------

def standby(tmp_path, idrv, ipump):
    deck = tmp_path / "drv_standby.spice"
    deck.write_text(driver_benches.standby_deck())
    header = "\n".join(["* stand-in at 27 C", ".temp 27", ".param vdd=0.3",
                        f".param idrv={idrv}", f".param ipump={ipump}"])
    full = simulate.deck_text(deck, header, CASES / "standby.spice")
    return spice.run(full, tmp_path / "run", PDK_ROOT)


@pytest.mark.parametrize("idrv", [19.9e-9, 20.1e-9])
def test_standby_current_either_side_of_20_na(tmp_path, idrv):
    values = standby(tmp_path, idrv, 5e-9)
    assert values["iin_na"] == pytest.approx(1e9 * idrv, abs=1e-3)
    assert values["iin_pump_na"] == pytest.approx(5.0, abs=1e-3)
    assert abs(values["clk_mv"]) < 1e-6 and abs(values["clkb_mv"]) < 1e-6


# ------------------------------------------------------------------------------
#  Deck inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pairs", [[], [("VD1",)], [("VD1", "VD1")], ["VD1 BX1"]])
def test_garbled_driver_pairs_fail(pairs):
    with pytest.raises(benches.BenchError):
        driver_benches.on_driver(pairs)


def test_unknown_driver_bench_fails():
    with pytest.raises(benches.BenchError):
        driver_benches.deck("drv_rl50", FREQUENCIES, JUNCTIONS, MARGINS)


def test_driver_nets_probe_under_xdrv():
    pairs = driver_benches.on_driver([("VDRV", "ENB"), ("VIN", "GA")])
    assert pairs == [("xdrv.vdrv", "xdrv.enb"), ("VIN", "xdrv.ga")]


# ------------------------------------------------------------------------------
#  Cell
# ------------------------------------------------------------------------------

def sized():
    return json.loads(Path(SIZED).read_text())


def test_cell_ports_rail_and_unique_names():
    cell = driver_cell.clk_drv(sized())
    assert cell.ports == ("VIN", "PHI", "PHIB", "EN", "VNEG", "CLK", "CLKB", "NWC", "VSS")
    nets = {net for device in cell.devices for net in device.nets}
    assert "VDRV" in nets
    names = [device.name for device in cell.devices]
    assert len(names) == len(set(names))


def test_every_nmos_on_vneg_sits_in_a_vneg_isolbox():
    cell = driver_cell.clk_drv(sized())
    boxes = {box.name: box for box in cell.isolboxes}
    on_vneg = [device for device in cell.devices
               if device.model == "sg13_lv_nmos" and device.nets[3] == "VNEG"]
    assert on_vneg
    for device in on_vneg:
        box = boxes[f"I{device.name}"]
        assert (box.pwell, box.nwell) == ("VNEG", "VIN")
    assert len(boxes) == len(on_vneg)


def test_pull_ups_cannot_pull_while_eni_is_low():
    # the pre-drivers pull the last stage's gates down through the footer alone
    cell = driver_cell.clk_drv(sized())
    devices = {device.name: device for device in cell.devices}
    assert devices["MFN1"].nets[1] == "ENI" and devices["MFN2"].nets[1] == "ENI"
    for name in ("MPAN2", "MPBN2", "MBAN2", "MBBN2"):
        assert devices[name].nets[2] == "VNL"


def test_missing_driver_role_fails():
    data = sized()
    del data["drivers"]["pull_up"]
    with pytest.raises(GeneratorError):
        driver_cell.clk_drv(data)


# ------------------------------------------------------------------------------
#  Sizing
# ------------------------------------------------------------------------------

def tables():
    return sizing.driver_tables("build/gmid", sizing.sweep.corners()[1])


EDGES = {"ss_0c": drivers.Edge(55.5e-6, 36.3e-12, 56.2e-12, 60e3),
         "tt": drivers.Edge(118.4e-6, 30.1e-12, 44.6e-12, 200e3),
         "ff_70c": drivers.Edge(311.4e-6, 30.6e-12, 43.9e-12, 700e3)}


def test_leaky_driver_is_refused_in_one_line():
    config = drivers.load(DESIGN, 10.0)
    tight = drivers.Config(**{**config.__dict__, "share": 5e-9})
    with pytest.raises(SizingError) as error:
        drivers.size(tight, tables(), EDGES, 0.3, -0.2, "ss_0c", "ff_70c")
    message = str(error.value)
    assert len(message.splitlines()) == 1
    assert "ff_70c" in message and "5 nA share" in message


def test_size_verb_refuses_a_leaky_driver(tmp_path, capsys, monkeypatch):
    text = Path(DESIGN).read_text()
    assert "share        = 20e-9" in text
    path = tmp_path / "design.toml"
    path.write_text(text.replace("share        = 20e-9", "share        = 5e-9"))
    monkeypatch.setattr(drivers, "edge_runs", lambda *arguments: EDGES)
    out = tmp_path / "sized.json"
    status = cli.main(["size", str(path), "--out", str(out)])
    error = capsys.readouterr().err.strip()
    assert status == 2 and len(error.splitlines()) == 1 and "share" in error
    assert not out.exists()


def test_last_stage_takes_the_corner_that_needs_most():
    config = drivers.load(DESIGN, 10.0)
    widths = drivers.last_stage(config, tables(), EDGES, 0.3, -0.2)
    sizes, predicted = drivers.size(config, tables(), EDGES, 0.3, -0.2, "ss_0c", "ff_70c")
    for index, role in ((0, "pull_up"), (1, "pull_down")):
        widest = max(width[index] for width in widths.values())
        assert sizes[role][0] >= widest and sizes[role][0] < widest + 0.01 * sizes[role][1] + 1e-9
    # reversed corner order picks the same
    reversed_edges = dict(reversed(list(EDGES.items())))
    assert drivers.size(config, tables(), reversed_edges, 0.3, -0.2, "ss_0c", "ff_70c")[0] \
        == sizes


def test_predicted_rise_against_the_hand_calculation():
    # design notes, section 14.3: 36.28 pC at 0.71 uA/um over 60.2 um is 0.85 us
    hand = 36.28e-12 / (0.71e-6 * 60.2)
    figures = sized()["drivers"]["predicted"]
    assert figures["rise_ss_0c_us"] * 1e-6 == pytest.approx(hand, rel=0.1)


@pytest.mark.parametrize("missing", drivers.EDGE_FIGURES)
def test_edge_run_missing_a_figure_fails(missing):
    values = {"peak_ua": 55.5, "edge_pc": 36.3, "cycle_pc": 56.2, "fclk_khz": 60.0}
    del values[missing]
    with pytest.raises(SizingError):
        drivers.read_edge(values)


@pytest.mark.parametrize("name, value", [("peak_ua", -1.0), ("edge_pc", 0.0),
                                         ("cycle_pc", 10.0), ("edge_pc", float("nan"))])
def test_edge_run_with_no_clock_load_fails(name, value):
    values = {"peak_ua": 55.5, "edge_pc": 36.3, "cycle_pc": 56.2, "fclk_khz": 60.0}
    values[name] = value
    with pytest.raises(SizingError):
        drivers.read_edge(values)


def test_edge_deck_needs_its_run_cost_line():
    with pytest.raises(SizingError):
        drivers.edge_deck("* a deck\n.end\n", 8)


def test_wrong_kit_is_refused(tmp_path):
    text = Path(DESIGN).read_text().replace('kit  = "ihp-sg13g2"', 'kit  = "nokit"', 1)
    path = tmp_path / "design.toml"
    path.write_text(text)
    with pytest.raises(SizingError) as error:
        drivers.load(path, 10.0)
    assert "nokit" in str(error.value)
