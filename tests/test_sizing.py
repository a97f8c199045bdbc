# ==============================================================================
#  test_sizing.py -- pump sizing: charge, losses, checks and the size verb
# ==============================================================================

import json
from dataclasses import replace
import math
import os
from pathlib import Path

import numpy as np
import pytest

from coldstart import cli, models, sizing, spice
from coldstart.gmid import CapacitorTable, sweep
from coldstart.sizing import charge, design, pump, rules, sized
from coldstart.sizing.design import Mim, SizingError

PDK_ROOT = os.environ["PDK_ROOT"]
KIT      = "ihp-sg13g2"
DESIGN   = "tests/cases/sizing/design.toml"
PRODUCT  = "designs/startup.toml"
CASES    = Path("tests/cases/sizing")
LIMIT    = 174800.0
UNIT     = 5625.0


def corners():
    return sweep.corners()[1]


def variant(tmp_path, old, new, source=DESIGN):
    text = Path(source).read_text()
    assert old in text
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# ------------------------------------------------------------------------------
#  Hand-made tables and devices
# ------------------------------------------------------------------------------

VOLTS = np.round(np.arange(121) * 0.01, 9)


def table(c_of_v, construction="nmos", corner="ss_0c", gate=1e-20):
    """A capacitor table whose c (F/um2) is C_OF_V at L = 1 um and at 10 um."""
    row = np.array([c_of_v(v) for v in VOLTS])
    return CapacitorTable(construction, corner, 0, 10, {"l": [1.0, 10.0], "v": VOLTS},
                          {"c_a": [row, row], "ig_a": np.full((2, len(VOLTS)), gate)})


def linear(c):
    return table(lambda v: c)


def step(low, high, edge):
    """c of LOW up to EDGE and HIGH from one grid step above it."""
    return table(lambda v: low if v <= edge + 1e-9 else high)


class Device:
    """Channel current of G per um per volt of VDS, times VGS / 0.3; LEAK per um off."""

    def __init__(self, conductance=1e-5, leak=1e-13):
        self.conductance, self.leak = conductance, leak

    def continuous_current(self, vgs, vds, vsb, width):
        if vgs == 0:
            return self.leak * width * 1e6 * vds / 0.3
        return self.conductance * width * 1e6 * vds * vgs / 0.3


class Models:
    """Stand-in for pump.Models over hand-made tables."""

    def __init__(self, c_nmos=8e-15, c_pmos=6e-15, gate=1e-20, leak=1e-13):
        self.tables = {construction: {corner: table(lambda v, c=c: c, construction, corner, gate)
                                      for corner in ("ss_0c", "tt", "ff_70c")}
                       for construction, c in (("nmos", c_nmos), ("pmos", c_pmos))}
        self.device_ = Device(leak=leak)

    def capacitor(self, construction, corner):
        return self.tables[construction][corner]

    def lengths(self, construction, corner):
        return [1.0, 10.0]

    def fingers(self, model, corner):
        return [1.0, 2.0, 5.0, 10.0]

    def device(self, model, corner, length, finger):
        return self.device_


DENSITY = {corner: rules.MimDensity(1.5e-15, 0.0) for corner in ("ss_0c", "tt", "ff_70c")}
RULES   = rules.MimRules(UNIT, LIMIT)


# ------------------------------------------------------------------------------
#  Charge of a node
# ------------------------------------------------------------------------------

def test_linear_node_against_hand():
    # 100 um2 at 8 fF/um2 with 0.5 pF of MIM is 1.3 pF; 65 fC moves it by 50 mV
    node = charge.Node(linear(8e-15), 10.0, 100.0, 0.5e-12)
    assert node.charge(0.25, 0.3) == pytest.approx(1.3e-12 * 0.05, rel=1e-12)
    assert node.high_voltage(0.3, 65e-15) == pytest.approx(0.25, abs=1e-12)


def test_two_step_node_against_hand():
    # 2 fF/um2 up to 0.2 V, 8 fF/um2 from 0.21 V: from 0.3 V down to 0.21 V
    # holds 0.72 fC/um2, the ramp 0.05 fC/um2 and each 10 mV below 0.02 fC/um2
    node = charge.Node(step(2e-15, 8e-15, 0.2), 1.0, 1000.0)
    assert node.charge(0.21, 0.3) == pytest.approx(0.72e-12, rel=1e-9)
    assert node.charge(0.15, 0.3) == pytest.approx(0.87e-12, rel=1e-9)
    assert node.high_voltage(0.3, 0.87e-12) == pytest.approx(0.15, abs=1e-9)

    # inside the ramp c = 2 + 600 (v - 0.2) fF/um2, so 0.75 fC/um2 ends where
    # 2 x + 300 x^2 = 0.02 fC/um2 below 0.21 V, x = 0.21 - v
    x = (-8 + math.sqrt(64 - 4 * 300 * 0.03)) / (-600)
    assert node.high_voltage(0.3, 0.75e-12) == pytest.approx(0.21 - x, abs=1e-9)


def test_node_charge_is_the_table_charge():
    capacitors = table(lambda v: (1 + 10 * v * v) * 1e-15)
    node = charge.Node(capacitors, 10.0, 50.0, 0.2e-12)
    for low, high in ((0.013, 0.297), (0.2, 0.4), (0.0, 1.2)):
        expected = 50.0 * capacitors.charge(low, high, 10.0) + 0.2e-12 * (high - low)
        assert node.charge(low, high) == pytest.approx(expected, rel=1e-12)


def test_node_that_cannot_give_the_charge_fails():
    node = charge.Node(linear(8e-15), 10.0, 100.0)
    with pytest.raises(SizingError):
        node.high_voltage(0.3, 8e-15 * 100 * 0.301)


@pytest.mark.parametrize("rising", [True, False])
def test_settle_capacitance_is_the_greatest_over_the_swing(rising):
    capacitors = table(lambda v: (2 + 10 * v if rising else 14 - 10 * v) * 1e-15)
    node = charge.Node(capacitors, 1.0, 1.0)
    expected = (2 + 10 * 0.3 if rising else 14 - 10 * 0.15) * 1e-15
    assert node.settle_capacitance(0.15, 0.3) == pytest.approx(expected, rel=1e-9)


def test_area_for_swing_against_hand():
    # 16.667 pC over 125 mV at 8 + 1.5 fF/um2
    area = charge.area_for_swing(linear(8e-15), 10.0, 0.3, 0.125, 16.667e-12, 1.5e-15)
    assert area == pytest.approx(16.667e-12 / (9.5e-15 * 0.125), rel=1e-9)


# ------------------------------------------------------------------------------
#  Pump operating point and losses
# ------------------------------------------------------------------------------

def linear_nodes(capacitance):
    area = capacitance / 8e-15
    return {stage: charge.Node(linear(8e-15), 10.0, area) for stage in pump.STAGES}


def test_linear_pump_against_hand():
    # VOUT = 3 VIN - 2 IOUT / (2 f C) = 0.9 V - 0.25 V at 8 uA/V at the end of a
    # delivery; the load then drains C and COUT together, 16.667 pC from 301 pF
    c, cout, q = 8e-6 / 60e3, 168e-12, 2e-6 / 120e3
    point = pump.solve(linear_nodes(c), {"stage1": 0.0, "stage2": 0.0}, 0.3, 2e-6, 60e3,
                       "ss_0c", cout=cout)
    assert point.vout_end == pytest.approx(0.65, abs=1e-9)
    assert point.vd1 == pytest.approx(0.475, abs=1e-9)
    assert point.stages["stage2"].v_high == pytest.approx(0.65 - 0.3, abs=1e-9)
    assert point.vout == pytest.approx(0.65 + 0.5 * q / (c + cout), abs=1e-6)


def test_bulk_charge_counts_against_hand():
    # stage 2 alone: its bulk net of 10 pF swings VD2 - VD1 each half period,
    # so q2 = q + Cb (VD2 - VD1) and VD2 - VD1 = VIN - q2 / C
    c, cb, q = 8e-6 / 60e3, 10e-12, 2e-6 / 120e3
    point = pump.solve(linear_nodes(c), {"stage1": 0.0, "stage2": cb}, 0.3, 2e-6, 60e3, "ss_0c")
    rise = (0.3 - q / c) / (1 + cb / c)
    assert point.vout_end - point.vd1 == pytest.approx(rise, abs=1e-9)


def test_transfer_drop_against_hand():
    # x = 1 / (2 f R C) = 1 at 60 kHz, 10 kOhm and 833 pF
    capacitance = 1 / (2 * 60e3 * 10e3)
    drop = charge.transfer_drop(16.667e-12, 10e3, capacitance, 60e3)
    assert drop == pytest.approx(16.667e-12 / capacitance / (math.e - 1), rel=1e-9)
    assert charge.transfer_drop(1e-12, 0.0, 1e-12, 60e3) == 0.0


def test_knee_of_one_switch_against_hand():
    # 1 / (4 RON C) of 10 kOhm and 100 pF is 250 kHz
    point = pump.solve(linear_nodes(100e-12), {"stage1": 0.0, "stage2": 0.0}, 0.3, 0.2e-6,
                       60e3, "ss_0c")
    resist = {name: 10e3 for name in pump.SWITCHES}
    resist["output_switch"] = 1e3
    knees = pump.knees(point, resist)
    assert knees["stage1.switch_n"] == pytest.approx(250e3, rel=1e-9)
    assert knees["stage2.switch_p"] == pytest.approx(1 / (4 * 11e3 * 100e-12), rel=1e-9)


@pytest.mark.parametrize("weak", ["stage1.switch_n", "stage1.switch_p"])
def test_stage_knee_is_the_least_of_its_switches(weak):
    point = pump.solve(linear_nodes(100e-12), {"stage1": 0.0, "stage2": 0.0}, 0.3, 0.2e-6,
                       60e3, "ss_0c")
    resist = {name: 10e3 for name in pump.SWITCHES}
    resist["output_switch"] = 0.0
    resist[weak] = 20e3
    assert pump.stage_knees(point, resist)["stage1"] == pytest.approx(125e3, rel=1e-9)


def test_switch_losses_lower_vout():
    nodes = linear_nodes(8e-6 / 60e3)
    bulk = {"stage1": 0.0, "stage2": 0.0}
    resist = {name: 5e3 for name in pump.SWITCHES}
    resist.update(input_switch=100.0, output_switch=1e3)
    ideal = pump.solve(nodes, bulk, 0.3, 2e-6, 60e3, "ss_0c")
    lossy = pump.solve(nodes, bulk, 0.3, 2e-6, 60e3, "ss_0c", resist, 50e-12)
    quarter = pump.solve(nodes, bulk, 0.3, 2e-6, 60e3, "ss_0c",
                         {name: value * (4 if name in pump.SWITCHES else 1)
                          for name, value in resist.items()}, 50e-12)
    assert quarter.vout_end < lossy.vout_end < ideal.vout_end


# ------------------------------------------------------------------------------
#  VD0 behind the input switch
# ------------------------------------------------------------------------------

def test_supply_with_a_stiff_input_is_one_switch():
    # R_in near 0 leaves VD0 at VIN and the node's gap that of one RC
    c, r, q, f = 100e-12, 20e3, 10e-12, 60e3
    held = charge.supply(0.3, 1e-3, 1e-9, r, c, q, 0.0, 0.5 / f)
    assert held.node == pytest.approx(0.3 - charge.transfer_drop(q, r, c, f), abs=1e-9)
    assert held.ripple < 1e-7


def test_supply_mean_is_the_waveform_mean():
    half = 0.5 / 60e3
    held = charge.supply(0.3, 2e3, 50e-12, 5e3, 200e-12, 17e-12, 0.4e-12, half, points=20001)
    expected = 0.3 - 2e3 * (17e-12 - 0.4e-12) / half
    assert held.mean == pytest.approx(expected, abs=1e-12)

    # the same network traced in small time steps
    vd0, node, dt = 0.3, 0.0, half / 200000
    start_vd0, start_node = held.end + 0.4e-12 / 50e-12, held.node - 17e-12 / 200e-12
    vd0, node, total = start_vd0, start_node, 0.0
    for _ in range(200000):
        into = (vd0 - node) / 5e3
        vd0 += dt * ((0.3 - vd0) / 2e3 - into) / 50e-12
        node += dt * into / 200e-12
        total += vd0 * dt
    assert vd0 == pytest.approx(held.end, abs=2e-5)
    assert node == pytest.approx(held.node, abs=2e-5)
    assert total / half == pytest.approx(held.mean, abs=2e-5)


def test_supply_dump_lifts_vd0_above_vin():
    half = 0.5 / 60e3
    held = charge.supply(0.3, 2e3, 50e-12, 5e3, 200e-12, 17e-12, 1e-12, half)
    assert held.high > 0.3
    assert held.high - held.low == held.ripple


# ------------------------------------------------------------------------------
#  Picks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("clock, expected", [({"a": 60e3, "b": 200e3}, "a"),
                                             ({"a": 200e3, "b": 60e3}, "b")])
def test_slowest_clock_in_both_orders(clock, expected):
    assert pump.slowest_clock(clock) == expected


@pytest.mark.parametrize("values, top, bottom", [({"a": 1.0, "b": 2.0}, "b", "a"),
                                                 ({"a": 2.0, "b": 1.0}, "a", "b")])
def test_greatest_and_least_in_both_orders(values, top, bottom):
    assert pump.greatest(values) == top and pump.least(values) == bottom


@pytest.mark.parametrize("off", [{"ss_0c": 1e-12, "ff_70c": 11e-9},
                                 {"ff_70c": 11e-9, "ss_0c": 1e-12}])
def test_off_current_is_checked_at_the_leakiest_corner(off):
    corner = models.leakiest(off)
    assert corner == "ff_70c"
    with pytest.raises(SizingError, match="ff_70c"):
        pump.check_off(f"input switch at {corner}", off[corner], 10e-9)


def test_width_for_takes_the_least_fingers():
    # RON of 1 / (g W) at VGS = 0.3 V: 1 kOhm needs 100 um, ten 10 um fingers
    switch = pump.width_for(Models(), "pmos", 0.5, 10.0, [("ss_0c", 0.3, 0.0, 1e3)])
    assert (switch.finger, switch.ng) == (10.0, 10)
    switch = pump.width_for(Models(), "pmos", 0.5, 10.0, [("ss_0c", 0.3, 0.0, 1.001e3 * 20)])
    assert (switch.finger, switch.ng) == (5.0, 1)


@pytest.mark.parametrize("needs", [[("ss_0c", 0.3, 0.0, 1e3), ("tt", 0.3, 0.0, 2e3)],
                                   [("tt", 0.3, 0.0, 2e3), ("ss_0c", 0.3, 0.0, 1e3)]])
def test_width_for_meets_the_hardest_need_in_both_orders(needs):
    assert pump.width_for(Models(), "nmos", 1.0, 10.0, needs).w == 100.0


# ------------------------------------------------------------------------------
#  Limits
# ------------------------------------------------------------------------------

def test_mim_total_just_past_the_limit():
    rules.check_total(LIMIT - 0.01, RULES)
    with pytest.raises(SizingError, match="MIM.gR"):
        rules.check_total(LIMIT + 0.01, RULES)


def test_drop_just_past_its_budget():
    pump.check_drop("input switch", 0.02999, 0.030)
    with pytest.raises(SizingError):
        pump.check_drop("input switch", 0.03001, 0.030)


def test_knee_just_under_twice_the_clock():
    pump.check_knee("stage1", 120.001e3, 60e3, 2.0)
    with pytest.raises(SizingError):
        pump.check_knee("stage1", 119.999e3, 60e3, 2.0)


def test_off_current_gate_current_and_vout_just_past():
    pump.check_off("input switch", 9.999e-9, 10e-9)
    with pytest.raises(SizingError):
        pump.check_off("input switch", 10.001e-9, 10e-9)
    pump.check_gate("flying nodes", 0.999e-6, 1e-6)
    with pytest.raises(SizingError):
        pump.check_gate("flying nodes", 1.001e-6, 1e-6)
    pump.check_vout("ss_0c", 0.5001, 0.5)
    with pytest.raises(SizingError):
        pump.check_vout("ss_0c", 0.4999, 0.5)


def test_mim_units_stay_within_the_area_and_the_unit_rule():
    for area in (100.0, 5625.0, 5625.5, 20000.0, 67200.0):
        unit = rules.units(area, UNIT)
        assert unit.w * unit.l <= UNIT + 1e-9 and unit.w <= 75.0
        assert unit.area <= area + 1e-9 and unit.area > 0.99 * area
        assert unit.count == math.ceil(area / UNIT)
    with pytest.raises(SizingError, match="MIM.g"):
        rules.check_unit("bulk", Mim(75.01, 75.0, 1), RULES)


def test_mim_rules_from_the_kit():
    assert rules.mim_rules(PDK_ROOT, KIT) == rules.MimRules(5625.0, 174800.0)


def test_garbled_mim_rules_fail(tmp_path):
    path = tmp_path / "nokit" / rules.RULE_FILE
    path.parent.mkdir(parents=True)
    path.write_text('{"drc_rules": {"Mim_g": 5625.0}}')
    with pytest.raises(SizingError, match="MIM.g"):
        rules.mim_rules(tmp_path, "nokit")
    with pytest.raises(SizingError, match="no DRC rule file"):
        rules.mim_rules(tmp_path, "other")


# ------------------------------------------------------------------------------
#  Design file
# ------------------------------------------------------------------------------

def test_design_file_reads():
    chosen = design.load(DESIGN, corners())
    assert chosen.targets.clock == {"ss_0c": 60e3, "tt": 200e3, "ff_70c": 700e3}
    assert chosen.stages["stage1"].dscc_n_bulk == "VSS"
    assert chosen.stages["stage2"].dscc_n_bulk == "source"
    assert all(reason for reason in chosen.reasons().values())


@pytest.mark.parametrize("old, new, message", [
    ('kit  = "ihp-sg13g2"', 'kit  = "nokit"', "nokit"),
    ("ss_0c  = 60e3", "ss_9c  = 60e3", "ss_9c"),
    ("vin       = 0.3", "vin       = 0", "vin"),
    ('dscc_n_bulk        = "VSS"', 'dscc_n_bulk        = "VDD"', "dscc_n_bulk"),
    ("w      = 4.0\nl      = 0.5", "w      = 4.005\nl      = 0.5", "10 nm"),
    ('reason = "off while EN is low with VIN across it, 1.2 nA at ff_70c; it meets no contention"',
     'reason = ""', "logic_n.reason"),
    ("input_forward = 0.3 ", "input_forward = 0.36", "0.35 V"),
    ("input_forward = 0.3 ", "forward_nwell = 0.3 ", "input_forward"),
])
def test_bad_design_entries_fail(tmp_path, old, new, message):
    with pytest.raises(SizingError, match=message):
        design.load(variant(tmp_path, old, new), corners())


# ------------------------------------------------------------------------------
#  Sizing over hand-made tables
# ------------------------------------------------------------------------------

def test_sizing_over_hand_tables_meets_its_targets():
    chosen = design.load(DESIGN, corners())
    result = pump.size(chosen, Models(), DENSITY, RULES)
    slow = result.points["ss_0c"]
    assert result.slow == "ss_0c"

    # linear 8 + 1.5 fF/um2 nodes would split the swing evenly at 133 pF each;
    # the stage-2 PMOS gate on each stage-2 node takes a few mV of it
    assert sum(result.split.swing.values()) == pytest.approx(0.25, abs=1e-6)
    for stage in pump.STAGES:
        assert result.split.swing[stage] == pytest.approx(0.125, abs=5e-3)
        assert result.capacitors[stage].construction == "nmos"
    assert result.split.swing["stage2"] > result.split.swing["stage1"]
    assert slow.vout_end >= 0.5 and slow.vout > slow.vout_end
    for stage, knee in pump.stage_knees(slow, result.resist["ss_0c"]).items():
        assert knee >= 2 * 60e3
    assert result.quarter.vout_end < slow.vout_end


def test_proof_predictions_over_hand_tables():
    chosen = design.load(DESIGN, corners())
    result = pump.size(chosen, Models(), DENSITY, RULES)
    proof = result.proof
    vin = chosen.targets.vin

    # rl500's point carries its own load current, and VCE is (4)
    for corner, entry in proof["vce_rl500"].items():
        assert entry["vce_pct"] == pytest.approx(100 * entry["vout_v"] / (3 * vin), rel=1e-5)
        assert entry["vout_v"] > result.points[corner].vout

    # quarter widths lose VOUT against the full width at the same swing
    quarter = proof["quarter_width"]["ss_0c"]
    assert quarter["vout_bench_swing_v"] < quarter["vout_full_width_bench_swing_v"]
    assert quarter["vout_sizing_swing_v"] == pytest.approx(result.quarter.vout, rel=1e-5)

    # the DSCC PMOS is on with its gate at the node's low, off at its high
    for corner in result.points:
        p = proof["dscc"]["stage1.dscc_p"][corner]
        n = proof["dscc"]["stage1.dscc_n"][corner]
        assert p["on"]["gate"] < p["off"]["gate"] and n["on"]["gate"] > n["off"]["gate"]
        assert p["on"]["drain"] == n["on"]["source"]
        assert p["off_share"] == pytest.approx(p["off_a"] / p["on_a"], rel=1e-4)
        for name in ("stage1.switch_n", "stage2.switch_p", "output_switch"):
            entry = proof["switches"][name][corner]
            assert entry["ron_ohm"] == pytest.approx(result.resist[corner][name], rel=1e-5)
            assert abs(entry["on"]["drain"] - entry["on"]["source"]) == \
                pytest.approx(pump.RON_VDS, abs=1e-6)


def test_sense_of_both_models_against_hand():
    nodes = {"gate": 0.5, "source": 0.3, "drain": 0.31, "bulk": 0.0}
    assert pump.sense("nmos", nodes) == pytest.approx((0.2, 0.01, 0.3))
    nodes = {"gate": 0.0, "source": 0.5, "drain": 0.49, "bulk": 0.3}
    assert pump.sense("pmos", nodes) == pytest.approx((0.5, 0.01, -0.2))


def test_dscc_bias_of_an_unknown_bulk_fails():
    chosen = design.load(DESIGN, corners())
    result = pump.size(chosen, Models(), DENSITY, RULES)
    sizer = pump._Pump(chosen, Models(), DENSITY, RULES)
    odd = replace(chosen.stages["stage2"], dscc_n_bulk="VD3")
    sizer.design = replace(chosen, stages={**chosen.stages, "stage2": odd})
    with pytest.raises(SizingError, match="no proof bias"):
        sizer.dscc("stage2", result.points["ss_0c"], chosen.targets.clock_swing)


class BodyDevice(Device):
    """Device whose channel current grows by half for each 0.1 V of forward VSB."""

    def continuous_current(self, vgs, vds, vsb, width):
        return super().continuous_current(vgs, vds, vsb, width) * (1 - 5 * min(vsb, 0.0))


def test_forward_nwell_narrows_the_input_switch():
    # 0.3 V of forward bias gives 2.5 times the current, so 2.5 times less width
    # to a whole 10 um finger, and no forward bias takes the width the sizing gives
    chosen = design.load(DESIGN, corners())
    body = Models()
    body.device_ = BodyDevice()
    result = pump.size(chosen, body, DENSITY, RULES)
    width = result.switches["input_switch"].w
    assert width == 30.0
    assert width / 2.5 - 10.0 < result.forward.w <= math.ceil(width / 2.5 / 10.0) * 10.0
    assert result.forward.w < width
    sizer = pump._Pump(chosen, body, DENSITY, RULES)
    point = result.points[result.slow]
    same = sizer.input_switch(point, result.switches["stage1.switch_n"],
                              result.reservoir_c[result.slow], 0.0)
    assert same.w == result.switches["input_switch"].w


@pytest.mark.parametrize("c_nmos, c_pmos, expected", [(8e-15, 6e-15, "nmos"),
                                                      (6e-15, 8e-15, "pmos")])
def test_pairing_of_least_area_in_both_orders(c_nmos, c_pmos, expected):
    chosen = design.load(DESIGN, corners())
    bulk = {stage: 0.0 for stage in pump.STAGES}
    best = pump.splits(chosen, Models(c_nmos, c_pmos), "ss_0c", DENSITY["ss_0c"], bulk)[0]
    assert best.choice["stage1"][0] == best.choice["stage2"][0] == expected

    # linear nodes at the target f C, 16.667 pC over 125 mV each
    c = max(c_nmos, c_pmos) + 1.5e-15
    assert best.area["stage1"] == pytest.approx(2e-6 / 120e3 / (c * 0.125), rel=1e-3)


def test_construction_over_the_gate_budget_is_passed_over():
    # nmos holds more per um2 but leaks; the pmos pairing is taken
    chosen = design.load(DESIGN, corners())
    stand_in = Models(c_nmos=9e-15, c_pmos=8e-15)
    stand_in.tables["nmos"]["ff_70c"] = table(lambda v: 9e-15, "nmos", "ff_70c", gate=1e-10)
    result = pump.size(chosen, stand_in, DENSITY, RULES)
    assert result.capacitors["stage1"].construction == "pmos"
    assert result.capacitors["stage2"].construction == "pmos"
    assert result.passed and result.passed[0][1] == "ff_70c"


def test_sized_content_holds_the_generator_keys():
    chosen = design.load(DESIGN, corners())
    data = sized.content(pump.size(chosen, Models(), DENSITY, RULES), "coldstart size test")
    assert set(data) >= {"made_by", "kit", "cell", "clock_hz", "stage1", "stage2", "aux",
                         "input_switch", "reservoir", "output_switch", "selector", "steering",
                         "input_switch_forward",
                         "mim", "predicted", "from_design_file"}
    for stage in ("stage1", "stage2"):
        assert set(data[stage]) == {"switch_n", "switch_p", "dscc_p", "dscc_n", "dscc_n_bulk",
                                    "capacitor", "bulk_cap"}
        assert set(data[stage]["capacitor"]) == {"construction", "l", "finger_w", "ng", "count",
                                                 "mos_area_um2", "mim", "v_low", "v_high",
                                                 "charge_pc"}
        assert set(data[stage]["switch_n"]) == {"model", "w", "l", "ng", "source"}
        assert data[stage]["capacitor"]["finger_w"] <= 10.0
    assert set(data["mim"]) == {"total_um2", "limit_um2"}
    assert set(data["aux"]) == {"switch_n", "switch_p", "capacitor"}
    assert set(data["steering"]) == {"logic_p", "logic_n", "level_p", "level_n", "gate_p",
                                     "gate_n", "well_p"}
    assert data["selector"]["source"] == "design file"


# ------------------------------------------------------------------------------
#  The size verb
# ------------------------------------------------------------------------------

def run(design_path, out, capsys):
    status = cli.main(["size", str(design_path), "--out", str(out)])
    error = capsys.readouterr().err.strip()
    return status, error


# the pump's edge current at each corner in place of its ngspice runs
EDGES = {"ss_0c": (55.5e-6, 36.3e-12, 56.2e-12, 60e3), "tt": (118.4e-6, 30.1e-12, 44.6e-12, 200e3),
         "ff_70c": (311.4e-6, 30.6e-12, 43.9e-12, 700e3)}


def canned_edges(data, limits, corners, share, folder, pdk_root):
    return {corner: sizing.drivers.Edge(*EDGES[corner]) for corner in corners}


@pytest.fixture
def stand_ins(monkeypatch):
    monkeypatch.setattr(sizing, "open_models", lambda folder, known: Models())
    monkeypatch.setattr(rules, "mim_density", lambda runs, limits: DENSITY)
    monkeypatch.setattr(sizing.drivers, "edge_runs", canned_edges)


@pytest.mark.parametrize("source", ["missing", "garbled", "empty", "nokit", "mim_in_file",
                                    "mim_sized"])
@pytest.mark.parametrize("existing", [False, True])
def test_bad_input_fails_with_one_line(tmp_path, capsys, stand_ins, source, existing):
    paths = {"missing": tmp_path / "missing.toml",
             "garbled": CASES / "garbled.toml",
             "empty":   CASES / "empty.toml"}
    if source == "nokit":
        paths[source] = variant(tmp_path, 'kit  = "ihp-sg13g2"', 'kit  = "nokit"')
    elif source.startswith("mim"):
        # 5329 um2 of bulk-net units and N pairs of full auxiliary units: 15 stay
        # under MIM.gR until the flying nodes are added, 16 do not
        count = 16 if source == "mim_in_file" else 15
        paths[source] = variant(tmp_path, "w      = 16.5\nl      = 16.5\ncount  = 1",
                                f"w      = 75.0\nl      = 75.0\ncount  = {count}")
    if source == "empty":
        assert paths[source].stat().st_size == 0

    out = tmp_path / "startup.sized.json"
    if existing:
        out.write_text("earlier\n")
    status, error = run(paths[source], out, capsys)
    assert status == 2
    assert len(error.splitlines()) == 1 and error.startswith("coldstart: ")
    if source.startswith("mim"):
        assert "MIM.gR" in error
        assert ("units alone" in error) == (source == "mim_in_file")
    if existing:
        assert out.read_text() == "earlier\n"
    else:
        assert not out.exists()
    assert not list(tmp_path.glob("*.partial"))


def test_size_verb_writes_through_a_temporary_name(tmp_path, capsys, stand_ins):
    out = tmp_path / "startup.sized.json"
    out.write_text("earlier\n")
    status, error = run(DESIGN, out, capsys)
    assert status == 0 and not error
    data = json.loads(out.read_text())
    assert data["made_by"] == f"coldstart size {DESIGN}"
    assert not list(tmp_path.glob("*.partial"))
    assert not list(tmp_path.glob("startup.sized.json.*"))


def test_size_verb_names_the_sizes_it_takes_as_given(tmp_path, capsys, stand_ins):
    status = cli.main(["size", DESIGN, "--out", str(tmp_path / "sized.json")])
    printed = capsys.readouterr().out.splitlines()
    assert status == 0
    line = [text for text in printed if text.startswith("taken from the design file")]
    assert len(line) == 1
    for name in ("stage1.dscc_p", "stage2.bulk_cap", "selector", "selector_vin", "aux.capacitor"):
        assert name in line[0]
    assert "stage1.switch_n" not in line[0]


# ------------------------------------------------------------------------------
#  The real tables (make tables runs first)
# ------------------------------------------------------------------------------

def pump_bench(data, density, folder):
    """The sized flying capacitors in a two-stage pump with ideal switches.

    Switches of 1 kOhm are gated by phases that open before each clock edge
    and close after it, so no node reverts charge, and the bulk nets are left
    out. Returns the capacitor voltages at the end of each phase and VOUT.
    """
    period = 1 / data["clock_hz"]["ss_0c"]
    end = 400 * period
    models = f"{PDK_ROOT}/{KIT}/libs.tech/ngspice/models/cornerMOSlv.lib"
    lines = ["* sized flying capacitors with ideal switches, ss_0c", f".lib {models} mos_ss",
             ".temp 0", "", "VIN vin 0 0.3",
             f"VCLK clk 0 pulse(0 0.3 0 50n 50n {period / 2 - 50e-9:.6e} {period:.6e})",
             f"VCLKB clkb 0 pulse(0.3 0 0 50n 50n {period / 2 - 50e-9:.6e} {period:.6e})",
             f"VPH1 ph1 0 pulse(0 1 60n 1n 1n {period / 2 - 80e-9:.6e} {period:.6e})",
             f"VPH2 ph2 0 pulse(0 1 {period / 2 + 60e-9:.6e} 1n 1n {period / 2 - 80e-9:.6e} "
             f"{period:.6e})",
             ".model ideal sw vt=0.5 vh=0 ron=1k roff=1e12"]
    for stage, low, high in (("1", "vin", "vd1"), ("2", "vd1", "vout")):
        cap = data[f"stage{stage}"]["capacitor"]
        fingers = cap["count"] * cap["ng"]
        size = f"w={fingers * cap['finger_w']:g}u l={cap['l']:g}u ng={fingers} m=1"
        mim = density.capacitance(Mim(**cap["mim"]))
        for node, clock, on_high, on_low in (("x", "clk", "ph1", "ph2"), ("y", "clkb", "ph2", "ph1")):
            name = f"{node}{stage}"
            if cap["construction"] == "nmos":
                lines.append(f"XC{name} {clock} {name} {clock} {clock} sg13_lv_nmos {size}")
            else:
                lines.append(f"XC{name} {name} {clock} {name} {name} sg13_lv_pmos {size}")
            lines += [f"CM{name} {name} {clock} {mim:.6e}",
                      f"S{name}N {low} {name} {on_low} 0 ideal",
                      f"S{name}P {name} {high} {on_high} 0 ideal"]
    charged, delivered = end - 100e-9, end - period / 2 - 100e-9
    lines += ["CVD1 vd1 0 1p", "COUT vout 0 168p", "ILOAD vout 0 2u",
              ".ic v(vout)=0.65 v(vd1)=0.5 v(x1)=0.2 v(y1)=0.2 v(x2)=0.4 v(y2)=0.4", "",
              ".control", f"tran 50n {end:.6e}",
              "let across1 = v(x1) - v(clk)", "let across2 = v(x2) - v(clk)",
              f"meas tran low1 find across1 at={charged:.6e}",
              f"meas tran high1 find across1 at={delivered:.6e}",
              f"meas tran low2 find across2 at={charged:.6e}",
              f"meas tran high2 find across2 at={delivered:.6e}",
              f"meas tran vout_mean avg v(vout) from={end - 20 * period:.6e} to={end:.6e}",
              "print low1", "print high1", "print low2", "print high2", "print vout_mean",
              ".endc", ".end", ""]
    return spice.run("\n".join(lines), folder, PDK_ROOT, KIT)


def test_size_on_the_built_tables(tmp_path, capsys):
    out = tmp_path / "startup.sized.json"
    status = cli.main(["size", PRODUCT, "--out", str(out), "--runs", str(tmp_path / "mim")])
    assert status == 0, capsys.readouterr().err
    data = json.loads(out.read_text())
    figures = data["predicted"]

    # the run holds its own targets and the plan's order of magnitude
    assert figures["vout_end_ss_0c_v"] >= 0.5
    assert figures["knee_ratio_stage1_ss_0c"] >= 2 and figures["knee_ratio_stage2_ss_0c"] >= 2
    assert data["mim"]["total_um2"] <= data["mim"]["limit_um2"] == LIMIT
    assert 40000 < figures["flying_area_um2"] < 120000
    assert figures["input_switch_off_ff_70c_a"] <= 10e-9

    # each knee is 1 / (4 RON C) of the printed figures
    for stage in ("stage1", "stage2"):
        ron = figures[f"ron_{stage}_switch_n_ss_0c_ohm"]
        capacitance = figures[f"capacitance_{stage}_ss_0c_f"]
        assert figures[f"knee_{stage}_switch_n_ss_0c_hz"] == pytest.approx(
            1 / (4 * ron * capacitance), rel=1e-4)

    # the solver's phase voltages against an ngspice pump of the same
    # capacitors with ideal switches and no bulk nets
    kit, known = sweep.corners()
    density = rules.mim_density(tmp_path / "mim", "signoff/startup.limits.toml")["ss_0c"]
    stand_in = pump.Models("build/gmid", known)
    nodes = {}
    for stage in pump.STAGES:
        cap = data[stage]["capacitor"]
        held = pump.Capacitor(cap["construction"], cap["l"], cap["finger_w"], cap["ng"],
                              cap["count"], Mim(**cap["mim"]))
        nodes[stage] = pump.node(stand_in, held, "ss_0c", density)
    point = pump.solve(nodes, {"stage1": 0.0, "stage2": 0.0}, 0.3, 2e-6, 60e3, "ss_0c",
                       cout=168e-12)
    measured = pump_bench(data, density, tmp_path / "bench")
    for name, predicted in (("low1", point.stages["stage1"].v_low),
                            ("high1", point.stages["stage1"].v_high),
                            ("low2", point.stages["stage2"].v_low),
                            ("high2", point.stages["stage2"].v_high)):
        assert measured[name] == pytest.approx(predicted, abs=0.005), name
    assert measured["vout_mean"] == pytest.approx(point.vout, abs=0.01)

    # both input switch widths against a single-device ngspice point: gate on
    # VNEG, 10 mV across, n-well on VIN and 0.3 V under it
    forward = data["input_switch_forward"]
    assert forward["w"] < data["input_switch"]["w"]
    measured = input_switch_ron(data, tmp_path / "ron")
    assert 1 / 1.5 < figures["ron_input_switch_ss_0c_ohm"] / measured["ron"] < 1.5
    assert 1 / 1.5 < figures["ron_input_switch_forward_ss_0c_ohm"] / measured["ron_forward"] < 1.5


def input_switch_ron(data, folder):
    models = f"{PDK_ROOT}/{KIT}/libs.tech/ngspice/models/cornerMOSlv.lib"
    devices = []
    for name, switch, well in (("ron", data["input_switch"], "vin"),
                               ("ron_forward", data["input_switch_forward"], "wf")):
        size = f"w={switch['w']:g}u l={switch['l']:g}u ng={switch['ng']}"
        devices += [f"VD{name} d{name} 0 0.29", f"X{name} d{name} vneg vin {well} sg13_lv_pmos {size}"]
    lines = ["* input switch RON at ss_0c, with its n-well on VIN and 0.3 V under it",
             f".lib {models} mos_ss", ".temp 0", "VIN vin 0 0.3", "VNEG vneg 0 -0.2",
             "VWF wf 0 0", *devices, ".control", "op",
             "let ron = 0.01 / i(vdron)", "let ron_forward = 0.01 / i(vdron_forward)",
             'echo "ron = $&ron"', 'echo "ron_forward = $&ron_forward"', ".endc", ".end", ""]
    return spice.run("\n".join(lines), folder, PDK_ROOT)


# ------------------------------------------------------------------------------
#  Gate load on the flying nodes and the cold-start reservoir
# ------------------------------------------------------------------------------

def test_parasitic_moves_like_a_bulk_net():
    # 130 pF linear nodes at 60 kHz and 2 uA move 16.67 pC; 1 pF of gates on a
    # stage-2 node lifted by the stage gain adds the gain times 1 pF to its charge
    nodes = {stage: charge.Node(linear(8e-15), 10.0, 10000.0, 50e-12) for stage in pump.STAGES}
    none = {stage: 0.0 for stage in pump.STAGES}
    bare = pump.solve(nodes, none, 0.3, 2e-6, 60e3, "ss_0c")
    loaded = pump.solve(nodes, none, 0.3, 2e-6, 60e3, "ss_0c",
                        parasitic={"stage1": 0.0, "stage2": 1e-12})
    gain = loaded.vout - loaded.vd1
    assert loaded.stages["stage2"].charge == pytest.approx(
        bare.stages["stage2"].charge + 1e-12 * gain, rel=1e-6)
    assert loaded.stages["stage1"].charge == pytest.approx(bare.stages["stage1"].charge,
                                                           rel=1e-9)
    assert loaded.vout < bare.vout


def test_gate_capacitance_against_hand():
    # hand tables hold 8 fF/um2 (nmos) and 6 fF/um2 (pmos) at every voltage
    chosen = design.load(DESIGN, corners())
    sizer = pump._Pump(chosen, Models(), DENSITY, RULES)
    size = lambda model, w, l: pump.Switch(model, l, w, 1, "sized")
    switches = {"stage1.switch_n": size("nmos", 10.0, 1.0),
                "stage2.switch_n": size("nmos", 10.0, 1.0),
                "stage2.switch_p": size("pmos", 100.0, 0.5)}
    found = sizer.gate_capacitance(switches)["ss_0c"]
    dscc = 8e-15 * 4.0 * 1.0 + 6e-15 * 4.0 * 0.5
    assert found["stage1"] == pytest.approx(8e-15 * 10.0 + dscc, rel=1e-9)
    assert found["stage2"] == pytest.approx(8e-15 * 10.0 + 6e-15 * 50.0 + dscc, rel=1e-9)


@pytest.mark.parametrize("ratio", [0.5, 0.8])
def test_reservoir_holds_its_share_of_a_stage1_node(ratio):
    chosen = design.load(DESIGN, corners())
    budgets = chosen.budgets.__class__(**{**chosen.budgets.__dict__, "reservoir": ratio})
    chosen = chosen.__class__(**{**chosen.__dict__, "budgets": budgets})
    result = pump.size(chosen, Models(), DENSITY, RULES)
    stage1 = pump.plate_area(result.capacitors["stage1"])
    held = pump.plate_area(result.reservoir)
    assert held >= ratio * stage1

    # one instance fewer would fall short of the share
    fewer = result.reservoir.__class__(**{**result.reservoir.__dict__,
                                          "count": result.reservoir.count - 1})
    fewer = pump.covered(fewer, RULES)
    assert pump.plate_area(fewer) < ratio * stage1


@pytest.mark.parametrize("first, second, kept", [(20.0, 30.0, 30.0), (30.0, 20.0, 30.0),
                                                  (10.0, 10.0, 10.0)])
def test_widest_keeps_the_wider_in_both_orders(first, second, kept):
    old = pump.Switch("pmos", 0.5, first, 1, "sized") if first <= 10 else \
        pump.Switch("pmos", 0.5, 10.0, int(first / 10), "sized")
    new = pump.Switch("pmos", 0.5, 5.0, int(second / 5), "sized")
    assert pump.widest(old, new).w == pytest.approx(kept)
