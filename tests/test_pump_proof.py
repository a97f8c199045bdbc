# ==============================================================================
#  test_pump_proof.py -- sized pump figures against ngspice benches
# ==============================================================================

import json
import os
from pathlib import Path

import pytest

from coldstart import gmid
from coldstart.proof import devices, pump
from coldstart.proof.bias import ProofError

PDK_ROOT = os.environ["PDK_ROOT"]
SIZED    = "build/startup.sized.json"
NETLIST  = "build/netlist/cp_dbb.spice"
CONFIG   = "signoff/startup.toml"
LIMITS   = "signoff/startup.limits.toml"
PENDING  = "signoff/pending"
PROOF    = "build/proof/pump"
TABLES   = "build/gmid"


def sized_copy(tmp_path, change=None):
    data = json.loads(Path(SIZED).read_text())
    if change:
        change(data)
    path = tmp_path / "sized.json"
    path.write_text(json.dumps(data))
    return path


# ------------------------------------------------------------------------------
#  Rows and misses
# ------------------------------------------------------------------------------

def test_ratio_just_past_its_limit_is_a_miss():
    assert not pump.Row("stage1.switch_n", "tt", "ron", 1.5, 1.0).miss
    assert not pump.Row("stage1.switch_n", "tt", "ron", 1.0, 1.5).miss
    assert pump.Row("stage1.switch_n", "tt", "ron", 1.51, 1.0).miss
    assert pump.Row("stage1.switch_n", "tt", "ron", 1.0, 1.51).miss
    assert pump.Row("stage1.switch_n", "ss_0c", "ron", 1, 1).key == \
        "proof:stage1_switch_n_ss_0c:ron"


def corner_rows(device, figure, predicted, measured):
    return [pump.Row(device, corner, figure, model, spice)
            for corner, model, spice in zip(pump.CORNERS, predicted, measured)]


@pytest.mark.parametrize("figure, label, model_corner, spice_corner, predicted, measured", [
    # RON and off share: the greatest; VCE: the least
    ("ron", "slowest", "ss_0c", "tt", (2.0, 3.0, 1.0), (2.2, 2.1, 1.0)),
    ("off_share", "leakiest", "ff_70c", "ss_0c", (1.0, 2.0, 3.0), (1.0, 3.1, 3.0)),
    ("vce", "least_vce", "tt", "ff_70c", (80.0, 81.0, 82.0), (85.0, 84.0, 83.0)),
])
def test_worst_corner_in_both_orders(figure, label, model_corner, spice_corner, predicted,
                                     measured):
    rows = corner_rows("dut", figure, predicted, measured)
    for order in (rows, rows[::-1]):
        assert pump.worst_picks(order) == [("dut", label, model_corner, spice_corner)]
        assert f"proof:dut:{label}" in pump.misses(order, 500)


def test_worst_corner_needs_every_corner():
    rows = corner_rows("dut", "ron", (2.0, 3.0, 1.0), (2.2, 2.1, 1.0))[:2]
    assert pump.worst_picks(rows) == []


def test_quarter_prediction_just_past_clear_is_a_miss():
    near = pump.Row("cp_dbb_quarter_swing100", "ss_0c", "vout", 450.5, 455.0)
    clear = pump.Row("cp_dbb_quarter_swing100", "ss_0c", "vout", 449.5, 455.0)
    key = "proof:cp_dbb_quarter_swing100_ss_0c:not_clear_of_500mv"
    assert pump.quarter_misses([near], 500) == [key]
    assert pump.quarter_misses([clear], 500) == []
    assert key in pump.judged([clear], 500)


def test_compare_within_scope_both_ways():
    scope = ["proof:a_tt:ron", "proof:b_tt:ron"]
    assert pump.compare(["proof:a_tt:ron"], scope, ["proof:b_tt:ron", "proof:mhx_tt:ioff"]) == \
        (["proof:a_tt:ron"], ["proof:b_tt:ron"])


def test_render_marks_a_miss():
    text = pump.render([pump.Row("stage1.dscc_p", "tt", "off_share", 1e-3, 7e-3)], 500)
    assert text.splitlines()[1].split()[-1] == "miss"


# ------------------------------------------------------------------------------
#  Inputs
# ------------------------------------------------------------------------------

def test_missing_sized_file_fails(tmp_path):
    with pytest.raises(ProofError):
        pump.load_sized(tmp_path / "none.json")


def test_sized_file_without_proof_section_fails(tmp_path):
    with pytest.raises(ProofError, match="proof section"):
        pump.load_sized(sized_copy(tmp_path, lambda data: data.pop("proof")))


def test_garbled_sized_figure_fails(tmp_path):
    def garble(data):
        data["proof"]["switches"]["input_switch"]["tt"]["ron_ohm"] = "NaN"
    sized = pump.load_sized(sized_copy(tmp_path, garble))
    entry = sized["proof"]["switches"]["input_switch"]["tt"]
    with pytest.raises(ProofError, match="not a number"):
        pump.figure(entry, "input_switch", "ron_ohm")


def test_missing_corner_of_a_device_fails(tmp_path):
    sized = pump.load_sized(sized_copy(tmp_path, lambda data:
                                       data["proof"]["dscc"]["stage2.dscc_n"].pop("ss_0c")))
    with pytest.raises(ProofError, match="stage2.dscc_n at ss_0c"):
        pump.cases(sized, pump.CORNERS)


def test_missing_or_garbled_miss_list_fails(tmp_path):
    with pytest.raises(ProofError):
        pump.read_keys(tmp_path, pump.MISS_FILE)
    (tmp_path / pump.MISS_FILE).write_text("proof:a_tt:ron\nstage1 knee\n")
    with pytest.raises(ProofError, match="unparsed"):
        pump.read_keys(tmp_path, pump.MISS_FILE)


def test_wrong_kit_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(Path(LIMITS).read_text().replace('kit  = "ihp-sg13g2"', 'kit  = "nokit"'))
    sized = pump.load_sized(SIZED)
    entry = sized["proof"]["switches"]["input_switch"]["tt"]
    runner = pump.Runner(CONFIG, limits, tmp_path, PDK_ROOT)
    with pytest.raises(ProofError, match="nokit"):
        pump.measure(runner, sized, "ron", "input_switch", "tt", entry, NETLIST)


def test_deck_without_its_swing_line_fails(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("* deck\n.param swing = 0.9\n.end\n")
    with pytest.raises(ProofError, match="swing"):
        pump.with_swing(deck, 0.9, tmp_path / "out")


# ------------------------------------------------------------------------------
#  Netlists and benches
# ------------------------------------------------------------------------------

def test_plain_netlist_equals_the_schematic_netlist():
    sized = pump.load_sized(SIZED)
    mine = {line for line in pump.netlist_text(sized, "x").splitlines() if line.startswith("X")}
    built = {line for line in Path(NETLIST).read_text().splitlines() if line.startswith("X")}
    assert mine == built


def test_quarter_width_keeps_fingers_and_cuts_only_main_switches():
    sized = pump.load_sized(SIZED)
    cut = pump.quartered(sized)
    for name in pump.MAIN:
        stage, role = name.split(".")
        assert cut[stage][role]["ng"] == sized[stage][role]["ng"]
        assert cut[stage][role]["w"] == pytest.approx(sized[stage][role]["w"] / 4, abs=0.01)
    for name in ("input_switch", "output_switch"):
        assert cut[name] == sized[name]
    assert cut["stage1"]["dscc_p"] == sized["stage1"]["dscc_p"]


def test_capacitor_bench_against_its_prediction(tmp_path):
    # the slowest corner's stage-1 node, as the sizing moved it
    sized = pump.load_sized(SIZED)
    entry = sized["proof"]["capacitors"]["stage1"]["ss_0c"]
    runner = pump.Runner(CONFIG, LIMITS, tmp_path, PDK_ROOT)
    predicted, measured = pump.measure(runner, sized, "charge", "stage1.capacitor", "ss_0c",
                                       entry, NETLIST)
    assert measured == pytest.approx(predicted, rel=0.05)


def test_ron_bench_against_the_table_sweep(tmp_path):
    # the gm/ID table is a second simulation of the same device at the same bias
    sized = pump.load_sized(SIZED)
    entry = sized["proof"]["switches"]["stage1.switch_n"]["tt"]
    runner = pump.Runner(CONFIG, LIMITS, tmp_path, PDK_ROOT)
    _, measured = pump.measure(runner, sized, "ron", "stage1.switch_n", "tt", entry, NETLIST)
    switch = pump.switch(sized, "stage1.switch_n", pump.terminals(entry["on"], "on"))
    table = gmid.load("nmos", "tt", TABLES)
    assert measured == pytest.approx(devices.table_on_resistance(table, switch), rel=0.05)


def test_off_share_bench_against_the_table_sweep(tmp_path):
    sized = pump.load_sized(SIZED)
    entry = sized["proof"]["dscc"]["stage1.dscc_n"]["tt"]
    runner = pump.Runner(CONFIG, LIMITS, tmp_path, PDK_ROOT)
    _, measured = pump.measure(runner, sized, "off_share", "stage1.dscc_n", "tt", entry, NETLIST)
    switch = pump.switch(sized, "stage1.dscc_n", pump.terminals(entry["on"], "on"),
                         pump.terminals(entry["off"], "off"))
    table = gmid.load("nmos", "tt", TABLES)
    currents = {state: table.lookup("id_w", *switch.sense(state), switch.length, switch.finger)
                for state in ("on", "off")}
    assert measured == pytest.approx(currents["off"] / currents["on"], rel=0.25)


# ------------------------------------------------------------------------------
#  Misses against the list of open items
# ------------------------------------------------------------------------------

def test_pending_rows_match_the_pump_proof():
    missed = pump.read_keys(PROOF, pump.MISS_FILE)
    scope = pump.read_keys(PROOF, pump.JUDGED_FILE)
    unlisted, stale = pump.compare(missed, scope, devices.pending_keys(PENDING))
    assert not unlisted, f"misses with no row in {PENDING}: {unlisted}"
    assert not stale, f"rows in {PENDING} that are no miss: {stale}"
