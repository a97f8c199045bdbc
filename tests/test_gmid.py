# ==============================================================================
#  test_gmid.py -- gm/ID sweep decks, results, tables and slice
# ==============================================================================

import argparse
import os

import numpy as np
import pytest

from coldstart.gmid import AXES, DEVICES, QUANTITIES, GmidError, Table, load, path_of, save
from coldstart.gmid import sweep

PDK_ROOT = os.environ["PDK_ROOT"]
KIT      = "ihp-sg13g2"
CASES    = "tests/cases/gmid"
SLICE    = f"{CASES}"

# committed slice against a fresh run of the same models; the gate current
# passes through zero near VGS = 0, so it is compared above a floor
TOLERANCE = 1e-3
FLOOR     = {"ig_w": 1e-16}


def full_table():
    shape = tuple(len(sweep.GRID[axis]) for axis in AXES)
    values = {name: np.full(shape, 1.0) for name in QUANTITIES}
    return Table("nmos", "tt", 27, sweep.GRID, values)


def small_table(corner="tt"):
    axes = {"wf": [2.0, 10.0], "l": [0.5, 1.0], "vsb": [0.0, 0.3], "vds": [0.1, 0.3],
            "vgs": [0.2, 0.4]}
    values = {name: np.zeros((2, 2, 2, 2, 2)) for name in QUANTITIES}
    values["id_w"][1, 0, 0, 0] = [1e-6, 3e-6]
    values["id_w"][1, 1, 1, 1] = [5e-6, 9e-6]
    values["id_w"][0, 0, 0, 0] = [3e-6, 7e-6]
    return Table("nmos", corner, 27, axes, values)


# ------------------------------------------------------------------------------
#  Grid limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, value", [("vsb", -0.36), ("l", 2.01), ("vgs", 1.21),
                                         ("vsb", 0.91), ("l", 0.12), ("vgs", -0.01),
                                         ("vds", 1.21), ("vds", 0.009), ("wf", 0.99),
                                         ("wf", 10.01)])
def test_point_past_grid_fails(name, value):
    point = {"vgs": 0.6, "vds": 0.3, "vsb": 0.0, "l": 1.0, "wf": 5.0, name: value}
    with pytest.raises(GmidError):
        full_table().lookup("id_w", **point)


def test_grid_edges_are_inside():
    table = full_table()
    assert table.lookup("id_w", vgs=1.2, vds=1.2, vsb=-0.35, l=2.0, wf=10.0) == 1.0
    assert table.lookup("id_w", vgs=0.0, vds=0.01, vsb=0.9, l=0.13, wf=1.0) == 1.0


def test_grid_holds_the_required_values():
    for axis, values in (("wf", (1.0, 2.0, 5.0, 10.0)),
                         ("vds", (0.01, 0.03, 0.1, 0.3, 0.6, 1.2)),
                         ("vsb", (-0.35, -0.3, 0.0, 0.3, 0.9)),
                         ("l", (0.13, 0.25, 0.5, 1.0, 2.0))):
        for value in values:
            assert np.any(np.isclose(sweep.GRID[axis], value, rtol=0, atol=1e-9)), (axis, value)
    assert len(sweep.GRID["vsb"]) >= 8
    assert len(sweep.GRID["vgs"]) == 121
    assert np.allclose(np.diff(sweep.GRID["vgs"]), 0.01)


# ------------------------------------------------------------------------------
#  Lookup
# ------------------------------------------------------------------------------

def test_lookup_at_grid_point():
    table = small_table()
    assert table.lookup("id_w", vgs=0.4, vds=0.1, vsb=0.0, l=0.5, wf=10.0) == pytest.approx(3e-6)
    assert table.lookup("id_w", vgs=0.2, vds=0.3, vsb=0.3, l=1.0, wf=10.0) == pytest.approx(5e-6)
    assert table.lookup("id_w", vgs=0.4, vds=0.1, vsb=0.0, l=0.5, wf=2.0) == pytest.approx(7e-6)


def test_lookup_halfway_is_the_mean():
    table = small_table()
    # (1 + 3) / 2 and (5 + 9) / 2 uA per um
    assert table.lookup("id_w", vgs=0.3, vds=0.1, vsb=0.0, l=0.5, wf=10.0) == pytest.approx(2e-6)
    assert table.lookup("id_w", vgs=0.3, vds=0.3, vsb=0.3, l=1.0, wf=10.0) == pytest.approx(7e-6)
    # centre of the cube: (1 + 3 + 5 + 9) / 16
    assert (table.lookup("id_w", vgs=0.3, vds=0.2, vsb=0.15, l=0.75, wf=10.0)
            == pytest.approx(1.125e-6))
    # halfway in finger width: (1 + 3) / 2 at 10 um and (3 + 7) / 2 at 2 um
    assert table.lookup("id_w", vgs=0.3, vds=0.1, vsb=0.0, l=0.5, wf=6.0) == pytest.approx(3.5e-6)


# ------------------------------------------------------------------------------
#  Table files
# ------------------------------------------------------------------------------

def test_table_round_trip(tmp_path):
    save(small_table(), path_of("nmos", "tt", tmp_path))
    table = load("nmos", "tt", tmp_path)
    assert table.lookup("id_w", vgs=0.4, vds=0.1, vsb=0.0, l=0.5, wf=10.0) == pytest.approx(3e-6)
    assert table.temp == 27


def test_missing_table_fails(tmp_path):
    with pytest.raises(GmidError):
        load("nmos", "tt", tmp_path)


def test_garbled_table_fails(tmp_path):
    path_of("nmos", "tt", tmp_path).write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(GmidError):
        load("nmos", "tt", tmp_path)


def test_table_of_another_corner_fails(tmp_path):
    save(small_table("tt"), path_of("nmos", "ss_0c", tmp_path))
    with pytest.raises(GmidError):
        load("nmos", "ss_0c", tmp_path)


# ------------------------------------------------------------------------------
#  Kit and corners
# ------------------------------------------------------------------------------

def test_corners_of_limits_file():
    kit, corners = sweep.corners()
    assert kit == KIT
    assert corners == {"tt": ("tt", 27.0), "ss_0c": ("ss", 0.0), "ff_70c": ("ff", 70.0)}


def test_unknown_kit_fails():
    with pytest.raises(GmidError):
        sweep.model_file("nokit", PDK_ROOT, "tt")


def test_limits_with_unknown_kit_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kit = "nokit"\n[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(GmidError):
        sweep.sweep(["nmos"], ["tt"], sweep.SLICE, tmp_path / "runs", limits, PDK_ROOT)
    assert not (tmp_path / "runs").exists()


def test_missing_model_section_fails():
    with pytest.raises(GmidError):
        sweep.model_file(KIT, PDK_ROOT, "xx")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(GmidError):
        sweep.sweep(["nmos"], ["ss_70c"], sweep.SLICE, tmp_path / "runs", pdk_root=PDK_ROOT)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(GmidError):
        sweep.corners(tmp_path / "none.toml")


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

def test_deck_of_pmos_turns_voltages_round():
    models = sweep.model_file(KIT, PDK_ROOT, "ss")
    text = sweep.deck("pmos", "ss_0c", "ss", 0.0, 0.5, sweep.SLICE, models)
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert f".lib {models} mos_ss" in lines and ".temp 0" in lines
    assert "VB0 b0 0 -0.3" in lines and "VB2 b2 0 0.3" in lines
    # a device per finger width and VSB, finger width outermost
    assert "XM0 d g s b0 sg13_lv_pmos w=2u l=0.5u ng=1 m=1" in lines
    assert "XM4 d g s b1 sg13_lv_pmos w=10u l=0.5u ng=1 m=1" in lines
    assert sum(line.startswith("XM") for line in lines) == 6
    assert "alter VD dc=-0.03" in lines and "dc VG 0 -1.2 -0.05" in lines
    assert sum(line.startswith("wrdata") for line in lines) == len(sweep.SLICE["vds"])


def test_deck_of_nmos():
    models = sweep.model_file(KIT, PDK_ROOT, "tt")
    lines = sweep.deck("nmos", "tt", "tt", 27, 1.0, sweep.SLICE, models).splitlines()
    assert "VB0 b0 0 0.3" in lines and "VB2 b2 0 -0.3" in lines
    assert "alter VD dc=0.3" in lines and "dc VG 0 1.2 0.05" in lines


def test_deck_with_uneven_vgs_fails():
    grid = dict(sweep.SLICE, vgs=(0.0, 0.1, 0.3))
    with pytest.raises(GmidError):
        sweep.deck("nmos", "tt", "tt", 27, 1.0, grid, "models.lib")


# ------------------------------------------------------------------------------
#  Results
# ------------------------------------------------------------------------------

NAMES = sweep.probes("nmos", 1)


def block(rows=3, names=NAMES, value="1.0e-06"):
    lines = [" ".join(["v-sweep"] + list(names))]
    for row in range(rows):
        lines.append(" ".join([f"{0.05 * row:.8e}"] + [value] * len(names)))
    return "\n".join(lines) + "\n"


def test_block_is_read(tmp_path):
    (tmp_path / "vds0.txt").write_text(block())
    data = sweep.read_block(tmp_path / "vds0.txt", NAMES, 3)
    assert data.shape == (3, len(sweep.READS))


def test_block_without_a_quantity_fails(tmp_path):
    (tmp_path / "vds0.txt").write_text(block(names=NAMES[:-1]))
    with pytest.raises(GmidError, match="no quantity"):
        sweep.read_block(tmp_path / "vds0.txt", NAMES, 3)


def test_block_with_nan_fails(tmp_path):
    (tmp_path / "vds0.txt").write_text(block(value="nan"))
    with pytest.raises(GmidError):
        sweep.read_block(tmp_path / "vds0.txt", NAMES, 3)


def test_block_with_too_few_points_fails(tmp_path):
    (tmp_path / "vds0.txt").write_text(block(rows=2))
    with pytest.raises(GmidError, match="points"):
        sweep.read_block(tmp_path / "vds0.txt", NAMES, 3)


def test_missing_block_fails(tmp_path):
    with pytest.raises(GmidError):
        sweep.read_block(tmp_path / "vds0.txt", NAMES, 3)


def raw_reads(grid):
    shape = (len(grid["wf"]), len(grid["vsb"]), len(grid["vds"]), len(grid["vgs"]))
    vsb, vds, vgs = np.meshgrid(grid["vsb"], grid["vds"], grid["vgs"], indexing="ij")
    vsb, vds, vgs = (np.broadcast_to(value, shape) for value in (vsb, vds, vgs))
    reads = {"ids": np.full(shape, 2e-6), "gm": np.full(shape, 4e-5),
             "gds": np.full(shape, 1e-7), "gmb": np.full(shape, 1e-5),
             "cgg": np.full(shape, 5e-14), "cgsol": np.full(shape, 3e-15),
             "cgdol": np.full(shape, 2e-15), "vth": np.full(shape, 0.3),
             "ige": np.full(shape, 4e-12), "vgs": vgs, "vds": vds, "vsb": vsb}
    return np.stack([reads[name] for name in sweep.READS], axis=-1)


def test_quantities_by_hand():
    # SLICE fingers are 2 um and 10 um wide
    values = sweep.quantities("nmos", raw_reads(sweep.SLICE), sweep.SLICE, "test")
    assert values["id_w"][1, 0, 0, 0] == pytest.approx(2e-7)
    assert values["id_w"][0, 0, 0, 0] == pytest.approx(1e-6)
    assert values["gm_id"][0, 0, 0, 0] == pytest.approx(20.0)
    # 50 fF intrinsic plus 3 and 2 fF overlap, over 10 um
    assert values["cgg"][1, 0, 0, 0] == pytest.approx(5.5e-15)
    assert values["ig_w"][1, 0, 0, 0] == pytest.approx(4e-13)
    assert values["ig_w"][0, 0, 0, 0] == pytest.approx(2e-12)


def test_pmos_gate_current_keeps_its_sign():
    # PSP gives a pmos ige in the conducting sense, as it gives ids
    values = sweep.quantities("pmos", raw_reads(sweep.SLICE), sweep.SLICE, "test")
    assert values["ig_w"][1, 0, 0, 0] == pytest.approx(4e-13)


def test_voltage_of_another_sense_fails():
    raw = raw_reads(sweep.SLICE)
    raw[..., sweep.READS.index("vsb")] *= -1
    with pytest.raises(GmidError, match="vsb"):
        sweep.quantities("pmos", raw, sweep.SLICE, "test")


def test_current_not_positive_fails():
    raw = raw_reads(sweep.SLICE)
    raw[1, 0, 0, 0, sweep.READS.index("ids")] = 0.0
    with pytest.raises(GmidError):
        sweep.quantities("nmos", raw, sweep.SLICE, "test")


def test_failed_run_fails(tmp_path):
    models = sweep.model_file(KIT, PDK_ROOT, "tt")
    text = f"* broken\n.lib {models} mos_xx\n.end\n"
    job = ("nmos", "tt", 1.0, sweep.SLICE, text, tmp_path / "run", KIT, PDK_ROOT)
    with pytest.raises(GmidError):
        sweep.run(job)
    assert (tmp_path / "run" / "run.log").is_file()


# ------------------------------------------------------------------------------
#  Committed slice
# ------------------------------------------------------------------------------

def test_slice_says_what_made_it():
    for device in DEVICES:
        first = sweep.slice_path(device, "tt", SLICE).read_text().splitlines()[0]
        assert first == f"# made by: coldstart gmid --slice {SLICE}"


def test_slice_matches_fresh_sweep(tmp_path):
    tables = sweep.sweep(DEVICES, sweep.SLICE_CORNERS, sweep.SLICE, tmp_path / "runs",
                         pdk_root=PDK_ROOT)
    for device in DEVICES:
        committed = sweep.read_slice(device, "tt", SLICE)
        fresh = tables[device, "tt"]
        for axis in AXES:
            assert np.allclose(committed.axes[axis], fresh.axes[axis], rtol=0, atol=1e-9)
        for name in QUANTITIES:
            miss = np.abs(fresh.values[name] - committed.values[name])
            miss = miss / np.maximum(np.abs(committed.values[name]), FLOOR.get(name, 0.0))
            assert np.max(miss) <= TOLERANCE, (device, name, float(np.max(miss)))


def test_slice_with_a_row_missing_fails(tmp_path):
    lines = sweep.slice_path("nmos", "tt", SLICE).read_text().splitlines()
    sweep.slice_path("nmos", "tt", tmp_path).write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(GmidError):
        sweep.read_slice("nmos", "tt", tmp_path)


def test_slice_of_another_device_fails(tmp_path):
    text = sweep.slice_path("pmos", "tt", SLICE).read_text()
    sweep.slice_path("nmos", "tt", tmp_path).write_text(text)
    with pytest.raises(GmidError):
        sweep.read_slice("nmos", "tt", tmp_path)


def test_slice_without_made_by_line_fails(tmp_path):
    lines = sweep.slice_path("nmos", "tt", SLICE).read_text().splitlines()
    sweep.slice_path("nmos", "tt", tmp_path).write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(GmidError):
        sweep.read_slice("nmos", "tt", tmp_path)


# ------------------------------------------------------------------------------
#  Command
# ------------------------------------------------------------------------------

def parser():
    parser = argparse.ArgumentParser(prog="coldstart")
    verbs = parser.add_subparsers(dest="verb", required=True)
    sweep.register(verbs)
    return parser


def test_command_defaults():
    arguments = parser().parse_args(["gmid"])
    assert arguments.out == "build/gmid"
    assert arguments.corners is None and arguments.devices is None and arguments.slice is None
    assert arguments.run is sweep.command


def test_slice_with_devices_fails(tmp_path):
    arguments = parser().parse_args(["gmid", "--out", str(tmp_path), "--slice", str(tmp_path),
                                     "--devices", "nmos"])
    with pytest.raises(GmidError):
        arguments.run(arguments)


def test_unknown_device_is_refused():
    with pytest.raises(SystemExit):
        parser().parse_args(["gmid", "--devices", "nokit_nmos"])
