# ==============================================================================
#  test_proof.py -- model figures against single-device benches
# ==============================================================================

import argparse
import os
from pathlib import Path

import numpy as np
import pytest

from coldstart import gmid, proof
from coldstart.proof import bench, devices
from coldstart.proof.bias import Bias, ProofError, Switch, load

PDK_ROOT = os.environ["PDK_ROOT"]
KIT      = "ihp-sg13g2"
BIAS     = "designs/cp_stage1_bias.toml"
LIMITS   = "signoff/startup.limits.toml"
TABLES   = "build/gmid"
PENDING  = "signoff/pending"


def garbled(tmp_path, old, new, source=BIAS):
    text = Path(source).read_text()
    assert old in text
    path = tmp_path / Path(source).name
    path.write_text(text.replace(old, new, 1))
    return path


def command(*words):
    parser = argparse.ArgumentParser(prog="coldstart")
    proof.register(parser.add_subparsers(dest="verb", required=True))
    arguments = parser.parse_args(["proof", *words])
    return arguments.run(arguments)


# ------------------------------------------------------------------------------
#  Bias file
# ------------------------------------------------------------------------------

def test_bias_in_the_conducting_sense():
    switches = {switch.name: switch for switch in load(BIAS)}
    assert list(switches) == ["mnx", "mpx", "mhx", "mlx"]
    assert (switches["mnx"].width, switches["mnx"].length, switches["mnx"].fingers) == (10, 1, 2)

    # VGS, VDS, VSB worked from the node voltages; VSB < 0 is forward bias
    expected = {
        ("mnx", "on"):  (0.30, 0.01, -0.24),
        ("mnx", "off"): (0.00, 0.30, 0.00),
        ("mpx", "on"):  (0.60, 0.01, -0.30),
        ("mpx", "off"): (0.24, 0.24, 0.00),
        ("mhx", "on"):  (0.24, 0.01, 0.00),
        ("mhx", "off"): (-0.06, 0.24, 0.00),
        ("mlx", "on"):  (0.30, 0.01, 0.30),
        ("mlx", "off"): (0.00, 0.24, 0.30),
    }
    for (name, state), sense in expected.items():
        assert switches[name].sense(state) == pytest.approx(sense, abs=1e-9), (name, state)


@pytest.mark.parametrize("old, new", [
    ('reason = "CLK high: X pumped', 'note = "CLK high: X pumped'),
    ("gate   = 0.60\nsource = 0.30", 'gate   = "0.6V"\nsource = 0.30'),
    ("[mnx.on]", "[mnx.on"),
    ('model = "nmos"', 'model = "npn"'),
    ('size  = "switch_p"', 'size  = "switch_q"'),
    ("drain  = 0.31", "drain  = 0.29"),
    ("drain  = 0.31", "drain  = 0.33"),
])
def test_garbled_bias_file_fails(tmp_path, old, new):
    with pytest.raises(ProofError):
        load(garbled(tmp_path, old, new))


def test_ron_drop_at_its_limit_passes(tmp_path):
    load(garbled(tmp_path, "drain  = 0.31", "drain  = 0.32"))


def test_missing_bias_file_fails(tmp_path):
    with pytest.raises(ProofError):
        load(tmp_path / "none.toml")


# ------------------------------------------------------------------------------
#  Bench
# ------------------------------------------------------------------------------

def probe(model, length, gate, drain):
    # source on 0 V, so a pmos has its gate and drain below it
    bias = Bias(gate, 0.0, drain, 0.0, "kit figure")
    return Switch("probe", model, 10.0, length, 1, bias, bias)


def test_deck_of_main_nmos():
    switch = load(BIAS)[0]
    text = bench.deck(switch, "on", "ss_0c", "ss", 0.0, "/kit/cornerMOSlv.lib")
    assert text.startswith("* proof bench of mnx")
    assert ".lib /kit/cornerMOSlv.lib mos_ss" in text and ".temp 0" in text
    assert "XM1 d g s b sg13_lv_nmos w=10u l=1u ng=2 m=1" in text
    assert "VB b 0 0.54" in text and "VG g 0 0.6" in text


@pytest.mark.parametrize("model, length, gate, drain, corner, process, temp, per_um", [
    ("nmos", 1.0, 0.3, 0.3, "tt", "tt", 27, 1.5e-6),
    ("nmos", 1.0, 0.3, 0.3, "ss_0c", "ss", 0, 480e-9),
    ("nmos", 1.0, 0.3, 0.3, "ff_70c", "ff", 70, 3.4e-6),
    ("nmos", 1.0, 0.0, 0.3, "tt", "tt", 27, 0.43e-9),
    ("pmos", 0.5, -0.3, -0.3, "tt", "tt", 27, 31e-9),
])
def test_bench_against_kit_figures(tmp_path, model, length, gate, drain, corner, process,
                                   temp, per_um):
    values = bench.run(probe(model, length, gate, drain), "on", corner, process, temp,
                       tmp_path / "run", PDK_ROOT, KIT)
    assert values["id_a"] / 10.0 == pytest.approx(per_um, rel=0.1)


def test_wrong_kit_fails():
    with pytest.raises(ProofError, match="nokit"):
        bench.model_library("nokit", PDK_ROOT, "tt")


def test_kit_without_devices_fails_in_ngspice(tmp_path):
    models = tmp_path / "nokit/libs.tech/ngspice/models"
    models.mkdir(parents=True)
    (models / "cornerMOSlv.lib").write_text(".lib mos_tt\n.endl mos_tt\n")
    (tmp_path / "nokit/libs.tech/ngspice/.spiceinit").write_text("")
    with pytest.raises(ProofError):
        bench.run(load(BIAS)[0], "on", "tt", "tt", 27, tmp_path / "run", tmp_path, "nokit")


def test_unknown_model_section_fails():
    with pytest.raises(ProofError, match="mos_zz"):
        bench.model_library(KIT, PDK_ROOT, "zz")


# ------------------------------------------------------------------------------
#  Proof rows
# ------------------------------------------------------------------------------

def test_ratio_just_past_its_limit_is_a_miss():
    assert not devices.Row("mnx", "tt", "ron", 1.5, 1.0).miss
    assert not devices.Row("mnx", "tt", "ron", 1.0, 1.5).miss
    assert devices.Row("mnx", "tt", "ron", 1.51, 1.0).miss
    assert devices.Row("mnx", "tt", "ron", 1.0, 1.51).miss
    assert devices.Row("mnx", "ss_0c", "ron", 1.0, 1.51).key == "proof:mnx_ss_0c:ron"


def test_worst_corners_in_both_orders():
    rows = [devices.Row("mpx", "tt", "ron", 2.0e3, 2.1e3),
            devices.Row("mpx", "ss_0c", "ron", 2.4e3, 2.0e3),
            devices.Row("mpx", "tt", "ioff", 5e-9, 6e-9),
            devices.Row("mpx", "ff_70c", "ioff", 4e-9, 7e-9)]
    for order in (rows, rows[::-1]):
        line = devices.worst_lines(order)[0]
        assert "slowest ss_0c by the model, tt by ngspice (differ)" in line
        assert "leakiest tt by the model, ff_70c by ngspice (differ)" in line


def test_worst_corner_placed_elsewhere_is_a_miss():
    rows = [devices.Row("mpx", "tt", "ron", 2.0e3, 2.1e3),
            devices.Row("mpx", "ss_0c", "ron", 2.4e3, 2.0e3),
            devices.Row("mpx", "tt", "ioff", 5e-9, 5e-9),
            devices.Row("mpx", "ff_70c", "ioff", 6e-9, 7e-9)]
    for order in (rows, rows[::-1]):
        assert devices.worst_misses(order) == ["proof:mpx:slowest"]


def test_worst_corners_follow_the_continuous_form():
    # the paper's forms order the corners the other way, and must not be used
    rows = [devices.Row("mnx", "tt", "ron", 3.0e3, 3.3e3, paper=3.05e3, form="(2)"),
            devices.Row("mnx", "ss_0c", "ron", 7.0e3, 7.3e3, paper=2.96e3, form="(3)"),
            devices.Row("mnx", "tt", "ioff", 2.0e-9, 2.7e-9, paper=2.2e-9, form="(3)"),
            devices.Row("mnx", "ff_70c", "ioff", 4.4e-8, 5.4e-8, paper=1.0e-9, form="(3)")]
    for order in (rows, rows[::-1]):
        assert devices.worst_picks(order) == [("mnx", "slowest", "ss_0c", "ss_0c"),
                                              ("mnx", "leakiest", "ff_70c", "ff_70c")]
        assert devices.worst_misses(order) == []


def test_ron_row_prints_its_four_figures():
    row = devices.Row("mnx", "ss_0c", "ron", 7.04e3, 7.28e3, paper=2.96e3, form="(3)",
                      table=7.27e3)
    line = devices.render({}, [row]).splitlines()[-3]
    assert line.split() == ["mnx", "ss_0c", "ron", "7.04", "kOhm", "2.96", "kOhm", "(3)",
                            "7.27", "kOhm", "7.28", "kOhm", "0.97"]


def test_compare_both_ways():
    assert devices.compare(["proof:a_tt:ron", "proof:b_tt:ron"],
                           ["proof:b_tt:ron", "proof:c_tt:ioff"]) == (["proof:a_tt:ron"],
                                                                      ["proof:c_tt:ioff"])


def test_missing_miss_list_fails(tmp_path):
    with pytest.raises(ProofError):
        devices.read_misses(tmp_path)


def test_garbled_miss_list_fails(tmp_path):
    (tmp_path / devices.MISS_FILE).write_text("proof:mnx_tt:ron\nmnx_tt ron\n")
    with pytest.raises(ProofError):
        devices.read_misses(tmp_path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ProofError, match="no table"):
        devices.prove(load(BIAS), ["tt"], LIMITS, tmp_path, tmp_path / "out", PDK_ROOT,
                      report=None)


def test_garbled_table_fails(tmp_path):
    for model in gmid.DEVICES:
        gmid.path_of(model, "tt", tmp_path).write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(ProofError, match="cannot read"):
        devices.prove(load(BIAS), ["tt"], LIMITS, tmp_path, tmp_path / "out", PDK_ROOT,
                      report=None)


def small_table():
    """id_w = 10 uA/V (VGS - 0.3 V)(1 - VSB)(VDS / 10 mV), halved on the 4 um finger."""
    axes = {"wf": [4.0, 5.0], "l": [0.5, 1.0], "vsb": [-0.3, 0.0], "vds": [0.01, 0.02],
            "vgs": [0.5, 0.6]}
    wf, l, vsb, vds, vgs = np.meshgrid(*(np.array(axes[name]) for name in gmid.AXES),
                                       indexing="ij")
    current = 1e-5 * (vgs - 0.3) * (1.0 - vsb) * (vds / 0.01) * np.where(wf < 4.5, 0.5, 1.0)
    values = {name: np.zeros(current.shape) for name in gmid.QUANTITIES}
    values["id_w"] = current
    return gmid.Table("nmos", "tt", 27.0, axes, values)


def test_table_on_resistance_against_hand_lookup():
    # VGS 0.55 V, VDS 10 mV, VSB -0.24 V on 5 um fingers: id_w = 10 uA/V x 0.25 V x 1.24
    # = 3.1 uA/um, so RON = 10 mV / (3.1 uA/um x 10 um) = 322.6 Ohm
    bias = Bias(0.85, 0.30, 0.31, 0.54, "test")
    switch = Switch("mnx", "nmos", 10.0, 1.0, 2, bias, bias)
    assert devices.table_on_resistance(small_table(), switch) == pytest.approx(322.58, rel=1e-4)

    # one 10 um finger lies off the table's finger axis
    wide = Switch("mnx", "nmos", 10.0, 1.0, 1, bias, bias)
    with pytest.raises(ProofError, match="wf"):
        devices.table_on_resistance(small_table(), wide)


def test_continuous_ron_is_read_at_the_bench_drop():
    # Deep in weak inversion (VGS 0.4 V below VTH) ID = IS exp(2 xf) (1 - exp(-VDS / UT)) and the
    # small-signal G = IS exp(2 xf) / UT, so 10 mV / ID is the small-signal RON
    # times a / (1 - exp(-a)), a = 10 mV / 25.852 mV at 300 K: 1.2059.
    from coldstart.models import Device
    device = Device("nmos", "tt", 1e-6, 5e-6, 300.0, 0.95, 0.0, 0.8, 1.25, 3e-7, 3.5e-4,
                    offset=0.0, n0=1.25, mobility=3.5e-4)
    bias = Bias(0.85, 0.30, 0.31, 0.54, "test")
    switch = Switch("mnx", "nmos", 10.0, 1.0, 2, bias, bias)
    predicted = devices.predict(switch, device, small_table())["ron"]["model"]
    small_signal = device.continuous_on_resistance(0.55, -0.24, 10e-6)
    assert predicted / small_signal == pytest.approx(1.2059, rel=2e-3)


def test_table_at_wrong_temperature_fails(tmp_path):
    for model in gmid.DEVICES:
        table = gmid.load(model, "tt", TABLES)
        gmid.save(gmid.Table(model, "tt", 50.0, table.axes, table.values),
                  gmid.path_of(model, "tt", tmp_path))
    with pytest.raises(ProofError, match="swept at 50"):
        devices.prove(load(BIAS), ["tt"], LIMITS, tmp_path, tmp_path / "out", PDK_ROOT,
                      report=None)


def test_corner_outside_limits_fails(tmp_path):
    with pytest.raises(ProofError):
        devices.prove(load(BIAS), ["sf"], LIMITS, TABLES, tmp_path, PDK_ROOT, report=None)


# ------------------------------------------------------------------------------
#  Command
# ------------------------------------------------------------------------------

def test_command_without_a_proof_fails(capsys):
    assert command() == 2
    assert len(capsys.readouterr().err.splitlines()) == 1


def test_command_on_wrong_kit_fails(tmp_path, capsys):
    limits = garbled(tmp_path, 'kit  = "ihp-sg13g2"', 'kit  = "nokit"', LIMITS)
    assert command("--models", "--limits", str(limits), "--out", str(tmp_path / "out")) == 2
    error = capsys.readouterr().err
    assert "nokit" in error and len(error.splitlines()) == 1


def test_command_on_missing_tables_fails(tmp_path, capsys):
    assert command("--models", "--tables", str(tmp_path), "--out", str(tmp_path / "out")) == 2
    assert "no table" in capsys.readouterr().err


def test_compare_within_a_scope():
    scope = ["proof:a_tt:ron", "proof:b_tt:ron", "proof:a:slowest"]
    assert devices.compare(["proof:a_tt:ron"], ["proof:b_tt:ron", "proof:stage1_tt:knee"],
                           scope) == (["proof:a_tt:ron"], ["proof:b_tt:ron"])


def test_judged_keys_name_every_row_and_worst_corner():
    rows = [devices.Row("mpx", "tt", "ron", 2.0e3, 2.1e3),
            devices.Row("mpx", "ss_0c", "ioff", 5e-9, 5e-9)]
    assert devices.judged(rows) == ["proof:mpx_tt:ron", "proof:mpx_ss_0c:ioff",
                                    "proof:mpx:slowest", "proof:mpx:leakiest"]


def test_pending_rows_match_misses(tmp_path):
    assert command("--models", "--out", str(tmp_path)) == 0
    switches = [switch.name for switch in load(BIAS)]
    scope = [key for key in devices.pending_keys(PENDING)
             if key.split(":")[1].split("_")[0] in switches]
    unlisted, stale = devices.compare(devices.read_misses(tmp_path), devices.pending_keys(PENDING),
                                      scope)
    assert not unlisted, f"misses with no row in {PENDING}: {unlisted}"
    assert not stale, f"rows in {PENDING} that are no miss: {stale}"
