# ==============================================================================
#  test_capacitor.py -- MOS capacitor tables, sweep, slice and hand check
# ==============================================================================

import argparse
import math
import os

import numpy as np
import pytest

from coldstart import spice
from coldstart.gmid import CONSTRUCTIONS, CapacitorTable, GmidError, capacitor
from coldstart.gmid import capacitor_check as check
from coldstart.gmid import capacitor_sweep as sweep
from coldstart.gmid import mim
from coldstart.gmid.sweep import model_file

PDK_ROOT = os.environ["PDK_ROOT"]
KIT      = "ihp-sg13g2"
SLICE    = "tests/cases/capacitor"

# committed slice against a fresh run of the same models
TOLERANCE  = 1e-3
IG_FLOOR   = 1e-21


def small_table(construction="nmos", corner="tt"):
    axes = {"l": [2.0, 10.0], "v": [0.0, 0.1, 0.2]}
    values = {"c_a":  [[1e-15, 3e-15, 7e-15], [2e-15, 6e-15, 8e-15]],
              "ig_a": [[0.0, 1e-13, 4e-13], [0.0, 2e-13, 6e-13]]}
    return CapacitorTable(construction, corner, 27, 10, axes, values)


def linear_table(offset, slope):
    """c = offset + slope v at L = 1 um, twice that at L = 10 um."""
    v = np.asarray(sweep.GRID["v"])
    rows = [offset + slope * v, 2 * (offset + slope * v)]
    return CapacitorTable("nmos", "tt", 27, 10, {"l": [1.0, 10.0], "v": v},
                          {"c_a": rows, "ig_a": np.zeros((2, len(v)))})


def full_table():
    shape = tuple(len(sweep.GRID[axis]) for axis in capacitor.AXES)
    values = {name: np.ones(shape) for name in capacitor.QUANTITIES}
    return CapacitorTable("pmos", "ss_0c", 0, 10, sweep.GRID, values)


# ------------------------------------------------------------------------------
#  Grid
# ------------------------------------------------------------------------------

def test_grid_holds_the_required_values():
    v = np.asarray(sweep.GRID["v"])
    assert v[0] == 0.0 and v[-1] == pytest.approx(1.2)
    assert np.max(np.diff(v)) <= 0.02 + 1e-9
    lengths = [l for l in sweep.GRID["l"] if 1.0 <= l <= 10.0]
    assert len(lengths) >= 3 and min(lengths) == 1.0 and max(lengths) == 10.0
    assert check.LENGTH in sweep.GRID["l"] and check.LENGTH != check.WIDTH


@pytest.mark.parametrize("name, value", [("v", -0.001), ("v", 1.201), ("l", 0.99), ("l", 10.01)])
def test_point_past_grid_fails(name, value):
    point = {"v": 0.3, "l": 5.0, name: value}
    with pytest.raises(GmidError):
        full_table().lookup("c_a", **point)


def test_grid_edges_are_inside():
    table = full_table()
    assert table.lookup("c_a", v=0.0, l=1.0) == 1.0
    assert table.lookup("ig_a", v=1.2, l=10.0) == 1.0


# ------------------------------------------------------------------------------
#  Lookup and charge
# ------------------------------------------------------------------------------

def test_lookup_at_grid_point():
    table = small_table()
    assert table.lookup("c_a", v=0.1, l=2.0) == pytest.approx(3e-15)
    assert table.lookup("ig_a", v=0.2, l=10.0) == pytest.approx(6e-13)


def test_lookup_halfway_is_the_mean():
    table = small_table()
    # (3 + 7) / 2 fF along V, (1 + 2) / 2 fF along L
    assert table.lookup("c_a", v=0.15, l=2.0) == pytest.approx(5e-15)
    assert table.lookup("c_a", v=0.0, l=6.0) == pytest.approx(1.5e-15)
    # centre of the cell: (3 + 7 + 6 + 8) / 4 fF
    assert table.lookup("c_a", v=0.15, l=6.0) == pytest.approx(6e-15)


def test_unknown_quantity_fails():
    with pytest.raises(GmidError):
        small_table().lookup("cgg", v=0.1, l=2.0)


def test_charge_of_linear_capacitance():
    table = linear_table(2e-15, 10e-15)
    # integral of 2 fF + 10 fF/V v from 0.013 V to 0.587 V, by hand
    by_hand = 2e-15 * (0.587 - 0.013) + 5e-15 * (0.587 ** 2 - 0.013 ** 2)
    assert table.charge(0.013, 0.587, 1.0) == pytest.approx(by_hand, rel=1e-12)
    assert table.charge(0.013, 0.587, 10.0) == pytest.approx(2 * by_hand, rel=1e-12)
    # a quarter of the way from 1 um to 10 um takes 1.25 times
    assert table.charge(0.013, 0.587, 3.25) == pytest.approx(1.25 * by_hand, rel=1e-12)


def test_charge_changes_sign_with_direction():
    table = linear_table(2e-15, 10e-15)
    forward = table.charge(0.26, 0.3, 5.0)
    assert forward > 0
    assert table.charge(0.3, 0.26, 5.0) == pytest.approx(-forward, rel=1e-12)
    assert table.charge(0.3, 0.3, 5.0) == 0.0


def test_charge_is_exact_for_piecewise_linear_table():
    table = CapacitorTable("pmos", "tt", 27, 10, {"l": [1.0, 2.0], "v": [0.0, 0.5, 1.0]},
                           {"c_a": [[0.0, 0.25, 1.0]] * 2, "ig_a": np.zeros((2, 3))})
    # trapezoids 0.5 (0 + 0.25) / 2 and 0.5 (0.25 + 1) / 2
    assert table.charge(0.0, 1.0, 1.5) == pytest.approx(0.375)
    # 0.25 to 0.75: 0.25 (0.125 + 0.25) / 2 + 0.25 (0.25 + 0.625) / 2
    assert table.charge(0.25, 0.75, 1.0) == pytest.approx(0.15625)


@pytest.mark.parametrize("v_from, v_to, l", [(0.26, 1.21, 5.0), (-0.01, 0.3, 5.0),
                                             (0.26, 0.3, 0.9), (0.26, 0.3, 10.1)])
def test_charge_past_grid_fails(v_from, v_to, l):
    with pytest.raises(GmidError):
        full_table().charge(v_from, v_to, l)


def test_negative_value_is_refused():
    values = {"c_a": [[1e-15, -1e-15]] * 2, "ig_a": [[0.0, 0.0]] * 2}
    with pytest.raises(GmidError):
        CapacitorTable("nmos", "tt", 27, 10, {"l": [1, 2], "v": [0, 1]}, values)


# ------------------------------------------------------------------------------
#  Table files
# ------------------------------------------------------------------------------

def test_table_round_trip(tmp_path):
    capacitor.save(small_table("nmos_bulk", "ff_70c"),
                   capacitor.path_of("nmos_bulk", "ff_70c", tmp_path))
    table = capacitor.load("nmos_bulk", "ff_70c", tmp_path)
    assert table.lookup("c_a", v=0.1, l=2.0) == pytest.approx(3e-15)
    assert (table.temp, table.width) == (27, 10)
    assert not list(tmp_path.glob("*partial*"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(GmidError):
        capacitor.load("nmos", "tt", tmp_path)


def test_garbled_table_fails(tmp_path):
    capacitor.path_of("nmos", "tt", tmp_path).write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(GmidError):
        capacitor.load("nmos", "tt", tmp_path)


@pytest.mark.parametrize("construction, corner", [("pmos", "tt"), ("nmos", "ss_0c")])
def test_table_of_another_construction_or_corner_fails(tmp_path, construction, corner):
    capacitor.save(small_table("nmos", "tt"), capacitor.path_of(construction, corner, tmp_path))
    with pytest.raises(GmidError):
        capacitor.load(construction, corner, tmp_path)


# ------------------------------------------------------------------------------
#  Kit and corners
# ------------------------------------------------------------------------------

def test_limits_with_unknown_kit_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kit = "nokit"\n[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(GmidError):
        sweep.sweep(["nmos"], ["tt"], sweep.SLICE, tmp_path / "runs", limits, PDK_ROOT)
    assert not (tmp_path / "runs").exists()


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(GmidError):
        sweep.sweep(["nmos"], ["ss_70c"], sweep.SLICE, tmp_path / "runs", pdk_root=PDK_ROOT)


def test_unknown_construction_fails(tmp_path):
    with pytest.raises(GmidError):
        sweep.sweep(["pmos_bulk"], ["tt"], sweep.SLICE, tmp_path / "runs", pdk_root=PDK_ROOT)


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

def deck_lines(construction):
    models = model_file(KIT, PDK_ROOT, "ss")
    return sweep.deck(construction, "ss_0c", "ss", 0.0, sweep.SLICE, models).splitlines()


def test_deck_of_nmos_drives_the_gate():
    lines = deck_lines("nmos")
    assert lines[0].startswith("* ") and ".temp 0" in lines
    assert "VP p 0 0" in lines and "dc VP 0 1.2 0.05" in lines
    assert "VI0 p g0 0" in lines
    assert "XM0 0 g0 0 0 sg13_lv_nmos w=10u l=2u ng=1 m=1" in lines
    assert "XM1 0 g1 0 0 sg13_lv_nmos w=10u l=10u ng=1 m=1" in lines
    assert not any(line.startswith("VB") for line in lines)


def test_deck_of_pmos_drives_the_tied_plate():
    lines = deck_lines("pmos")
    assert "VI0 g0 0 0" in lines
    assert "XM0 p g0 p p sg13_lv_pmos w=10u l=2u ng=1 m=1" in lines
    assert "dc VP 0 1.2 0.05" in lines


def test_deck_of_nmos_bulk_holds_the_bulk_below():
    lines = deck_lines("nmos_bulk")
    assert "VB b 0 -0.3" in lines and "VI0 p g0 0" in lines
    assert "XM0 0 g0 0 b sg13_lv_nmos w=10u l=2u ng=1 m=1" in lines


def test_deck_with_uneven_voltages_fails():
    grid = dict(sweep.SLICE, v=(0.0, 0.1, 0.3))
    with pytest.raises(GmidError):
        sweep.deck("nmos", "tt", "tt", 27, grid, "models.lib")


# ------------------------------------------------------------------------------
#  Results
# ------------------------------------------------------------------------------

def raw_reads(construction="nmos", grid=sweep.SLICE):
    rows, count = len(grid["v"]), len(grid["l"])
    v = np.repeat(np.asarray(grid["v"])[:, None], count, axis=1)
    ige = 1e-10 * (1 + v)
    reads = {"cgg": np.full_like(v, 50e-15), "cgsol": np.full_like(v, 3e-15),
             "cgdol": np.full_like(v, 2e-15), "ige": ige, "vgs": v,
             "vds": np.zeros_like(v),
             "vsb": np.full_like(v, 0.3 if construction == "nmos_bulk" else 0.0)}
    columns = [ige] + [reads[name] for name in sweep.READS]
    raw = np.stack(columns, axis=-1)
    assert raw.shape == (rows, count, len(sweep.READS) + 1)
    return raw


def test_quantities_by_hand():
    values = sweep.quantities("nmos", raw_reads(), sweep.SLICE, "test")
    # 50 fF intrinsic plus 3 and 2 fF overlap over 10 um by 2 um, and by 10 um
    assert values["c_a"][0, 0] == pytest.approx(2.75e-15)
    assert values["c_a"][1, 0] == pytest.approx(0.55e-15)
    # 100 pA (1 + 1.2) over 20 um2
    assert values["ig_a"][0, -1] == pytest.approx(1.1e-11)


def test_bulk_offset_is_read_back():
    sweep.quantities("nmos_bulk", raw_reads("nmos_bulk"), sweep.SLICE, "test")
    with pytest.raises(GmidError, match="vsb"):
        sweep.quantities("nmos", raw_reads("nmos_bulk"), sweep.SLICE, "test")


def test_voltage_of_another_sense_fails():
    raw = raw_reads("pmos")
    raw[..., 1 + sweep.READS.index("vgs")] *= -1
    with pytest.raises(GmidError, match="vgs"):
        sweep.quantities("pmos", raw, sweep.SLICE, "test")


def test_gate_current_against_the_ammeter():
    raw = raw_reads()
    raw[..., 0] *= -1
    with pytest.raises(GmidError, match="ige"):
        sweep.quantities("nmos", raw, sweep.SLICE, "test")
    raw = raw_reads()
    raw[..., 0] *= 2.0
    with pytest.raises(GmidError, match="ige"):
        sweep.quantities("nmos", raw, sweep.SLICE, "test")
    # below the resolved current the ammeter is not compared, but a sweep
    # with no resolved current at all cannot check the sense
    raw = raw_reads()
    raw[0, :, 1 + sweep.READS.index("ige")] = 1e-15
    raw[0, :, 0] = -5e-13
    values = sweep.quantities("nmos", raw, sweep.SLICE, "test")
    assert values["ig_a"][0, 0] == pytest.approx(5e-17)
    raw[..., 1 + sweep.READS.index("ige")] *= 1e-3
    raw[..., 0] = raw[..., 1 + sweep.READS.index("ige")]
    with pytest.raises(GmidError, match="no gate current above"):
        sweep.quantities("nmos", raw, sweep.SLICE, "test")


def test_gate_current_from_lower_plate_fails():
    raw = raw_reads()
    raw[3, 0, 1 + sweep.READS.index("ige")] = -1e-20
    with pytest.raises(GmidError, match="lower plate"):
        sweep.quantities("nmos", raw, sweep.SLICE, "test")


def test_capacitance_not_positive_fails():
    raw = raw_reads()
    raw[0, 1, 1 + sweep.READS.index("cgg")] = -6e-15
    with pytest.raises(GmidError, match="capacitance"):
        sweep.quantities("nmos", raw, sweep.SLICE, "test")


def test_failed_run_fails(tmp_path):
    models = model_file(KIT, PDK_ROOT, "tt")
    text = f"* broken\n.lib {models} mos_xx\n.end\n"
    job = ("nmos", "tt", sweep.SLICE, text, tmp_path / "run", KIT, PDK_ROOT)
    with pytest.raises(GmidError):
        sweep.run(job)
    assert (tmp_path / "run" / "run.log").is_file()


# ------------------------------------------------------------------------------
#  Committed slice
# ------------------------------------------------------------------------------

def test_slice_says_what_made_it():
    for construction in CONSTRUCTIONS:
        first = sweep.slice_path(construction, "tt", SLICE).read_text().splitlines()[0]
        assert first == f"# made by: coldstart capacitor --slice {SLICE}"


def test_slice_matches_fresh_sweep(tmp_path):
    tables = sweep.sweep(CONSTRUCTIONS, sweep.SLICE_CORNERS, sweep.SLICE, tmp_path / "runs",
                         pdk_root=PDK_ROOT)
    for construction in CONSTRUCTIONS:
        committed = sweep.read_slice(construction, "tt", SLICE)
        fresh = tables[construction, "tt"]
        assert committed.width == fresh.width == sweep.WIDTH
        for axis in capacitor.AXES:
            assert np.allclose(committed.axes[axis], fresh.axes[axis], rtol=0, atol=1e-9)
        for name, floor in (("c_a", 0.0), ("ig_a", IG_FLOOR)):
            miss = np.abs(fresh.values[name] - committed.values[name])
            miss = miss / np.maximum(np.abs(committed.values[name]), floor)
            assert np.max(miss) <= TOLERANCE, (construction, name, float(np.max(miss)))


def test_slice_with_a_row_missing_fails(tmp_path):
    lines = sweep.slice_path("nmos", "tt", SLICE).read_text().splitlines()
    sweep.slice_path("nmos", "tt", tmp_path).write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(GmidError):
        sweep.read_slice("nmos", "tt", tmp_path)


def test_slice_of_another_construction_fails(tmp_path):
    text = sweep.slice_path("nmos_bulk", "tt", SLICE).read_text()
    sweep.slice_path("nmos", "tt", tmp_path).write_text(text)
    with pytest.raises(GmidError):
        sweep.read_slice("nmos", "tt", tmp_path)


def test_slice_with_garbled_value_fails(tmp_path):
    lines = sweep.slice_path("pmos", "tt", SLICE).read_text().splitlines()
    lines[5] = lines[5].replace("e-15", "e-1x", 1)
    sweep.slice_path("pmos", "tt", tmp_path).write_text("\n".join(lines) + "\n")
    with pytest.raises(GmidError):
        sweep.read_slice("pmos", "tt", tmp_path)


def test_missing_slice_fails(tmp_path):
    with pytest.raises(GmidError):
        sweep.read_slice("nmos", "tt", tmp_path)


# ------------------------------------------------------------------------------
#  Capacitance against an AC run
# ------------------------------------------------------------------------------

AC_DECK = """* MOS capacitor against AC, tt
.lib {models} mos_tt
.temp 27

VN gn 0 dc 0.3 ac 1
XN 0 gn 0 0 sg13_lv_nmos w=10u l=2u ng=1 m=1
VP tp 0 dc 0.3 ac 1
XP tp 0 tp tp sg13_lv_pmos w=10u l=2u ng=1 m=1

.control
ac lin 1 1e5 1e5
let c_nmos = -imag(i(VN)) / (2 * pi * 1e5)
let c_pmos = -imag(i(VP)) / (2 * pi * 1e5)
print c_nmos
print c_pmos
.endc
.end
"""


def test_capacitance_matches_ac_run(tmp_path):
    text = AC_DECK.format(models=model_file(KIT, PDK_ROOT, "tt"))
    values = spice.run(text, tmp_path / "ac", PDK_ROOT, KIT)
    for construction in ("nmos", "pmos"):
        table = sweep.read_slice(construction, "tt", SLICE)
        expected = table.lookup("c_a", v=0.3, l=2.0) * 10 * 2
        assert values[f"c_{construction}"] == pytest.approx(expected, rel=0.01), construction


# ------------------------------------------------------------------------------
#  Hand check
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, within", [(1.099, True), (1.101, False),
                                           (0.901, True), (0.899, False)])
def test_agreement_limit(ratio, within):
    assert check.agree(ratio * 3e-15, 3e-15) == (pytest.approx(ratio), within)
    assert check.agree(3e-15, 3e-15 / ratio)[1] is within


def test_agreement_of_opposite_sign_fails():
    assert check.agree(-3e-15, 3e-15)[1] is False
    with pytest.raises(GmidError):
        check.agree(3e-15, 0.0)
    with pytest.raises(GmidError):
        check.agree(math.nan, 3e-15)


PRINTOUT = "leak = 1.0e-10\ncharge_half = 1.4998e-14\ncharge_end = 1.5e-14\n"


def test_printout_is_read():
    values = check.figures_of(PRINTOUT, "test")
    assert values["charge_end"] == pytest.approx(1.5e-14)


def test_missing_result_fails():
    with pytest.raises(GmidError, match="charge_end"):
        check.figures_of(PRINTOUT.replace("charge_end = 1.5e-14\n", ""), "test")


@pytest.mark.parametrize("garble", ["charge_end = 1.5.0e-14", "charge_end = nan",
                                    "charge_end = 1.5e-14\ncharge_end = 1.5e-14"])
def test_garbled_result_fails(garble):
    with pytest.raises(GmidError):
        check.figures_of(PRINTOUT.replace("charge_end = 1.5e-14", garble), "test")


def test_deck_of_check_steps_the_gate():
    models = model_file(KIT, PDK_ROOT, "ss")
    nmos = check.deck("nmos", "ss_0c", "ss", 0.0, models).splitlines()
    pmos = check.deck("pmos", "ss_0c", "ss", 0.0, models).splitlines()
    assert "VG g 0 pwl(0 0.26 2e-08 0.26 2.5e-08 0.3)" in nmos
    assert "XM0 0 g 0 0 sg13_lv_nmos w=10u l=5u ng=1 m=1" in nmos
    assert "VG g 0 pwl(0 -0.26 2e-08 -0.26 2.5e-08 -0.3)" in pmos
    assert "VL l 0 -0.6" in pmos and "let leak = 1 * i(VL)" in pmos
    assert "let charge_end = -1 * q_end" in nmos and "let charge_end = 1 * q_end" in pmos
    with pytest.raises(GmidError):
        check.deck("nmos_bulk", "ss_0c", "ss", 0.0, models)


def test_check_against_sweep_and_swapped_plate(tmp_path):
    grid = {"l": (5.0, 10.0), "v": sweep.volt_axis(0.01)}
    tables = sweep.sweep(check.CONSTRUCTIONS, [check.CORNER], grid, tmp_path / "runs",
                         pdk_root=PDK_ROOT)
    measured = {construction: check.run(construction, tmp_path / "check" / construction,
                                        pdk_root=PDK_ROOT)
                for construction in check.CONSTRUCTIONS}
    for construction in check.CONSTRUCTIONS:
        assert check.settled(measured[construction])
        table = tables[construction, check.CORNER]
        assert all(row[4] for row in check.compare(construction, measured[construction], table))

    # the other construction's table, or one per um of width, misses
    swapped = check.compare("pmos", measured["pmos"], tables["nmos", check.CORNER])
    assert not swapped[0][4]
    table = tables["nmos", check.CORNER]
    per_um = CapacitorTable("nmos", check.CORNER, 0, 10, table.axes,
                            {"c_a": table.values["c_a"] * np.asarray(grid["l"])[:, None],
                             "ig_a": table.values["ig_a"]})
    assert not check.compare("nmos", measured["nmos"], per_um)[0][4]


def test_check_with_missing_table_fails(tmp_path):
    with pytest.raises(GmidError):
        check.command(tmp_path, tmp_path / "runs")


def test_check_with_broken_models_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(f'kit = "{KIT}"\n[[corner]]\nname = "ss_0c"\nprocess = "xx"\ntemp = 0\n')
    with pytest.raises(GmidError):
        check.run("nmos", tmp_path / "run", limits, PDK_ROOT)


# ------------------------------------------------------------------------------
#  cap_cmim
# ------------------------------------------------------------------------------

def test_mim_against_its_model_equation(tmp_path):
    measured = mim.measure(tmp_path / "runs", pdk_root=PDK_ROOT)
    assert {corner: section for corner, (section, _) in measured.items()} == \
        {"tt": "cap_typ", "ss_0c": "cap_wcs", "ff_70c": "cap_bcs"}
    # 1.5 fF/um2 scaled by the corner, and 40 aF/um of edge at 27 C
    for corner, scale in (("tt", 1.0), ("ss_0c", 1.1), ("ff_70c", 0.9)):
        for (width, length), value in zip(mim.SIZES, measured[corner][1]):
            by_hand = 1.5e-15 * scale + 2 * 40e-18 * (width + length) / (width * length)
            assert value == pytest.approx(by_hand, rel=1e-3), (corner, width)


def test_mim_without_its_section_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(f'kit = "{KIT}"\n[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n'
                      'cap = "xx"\n')
    with pytest.raises(GmidError):
        mim.measure(tmp_path / "runs", limits, PDK_ROOT)
    assert not (tmp_path / "runs").exists()


def test_mim_without_a_figure_fails():
    with pytest.raises(GmidError):
        mim.per_area({"cap0": 7.9e-12}, "test")
    with pytest.raises(GmidError):
        mim.per_area({"cap0": 7.9e-12, "cap1": -1.5e-13}, "test")


# ------------------------------------------------------------------------------
#  Command
# ------------------------------------------------------------------------------

def parser():
    parser = argparse.ArgumentParser(prog="coldstart")
    verbs = parser.add_subparsers(dest="verb", required=True)
    sweep.register(verbs)
    return parser


def test_command_defaults():
    arguments = parser().parse_args(["capacitor"])
    assert arguments.out == "build/gmid"
    assert arguments.corners is None and arguments.constructions is None
    assert arguments.slice is None and not arguments.check and not arguments.mim
    assert arguments.run is sweep.command


@pytest.mark.parametrize("words", [["--slice", "SLICE", "--constructions", "nmos"],
                                   ["--check", "--corners", "tt"],
                                   ["--mim", "--constructions", "pmos"]])
def test_mode_with_selection_fails(tmp_path, words):
    words = [str(tmp_path) if word == "SLICE" else word for word in words]
    arguments = parser().parse_args(["capacitor", "--out", str(tmp_path), *words])
    with pytest.raises(GmidError):
        arguments.run(arguments)


def test_two_modes_are_refused():
    with pytest.raises(SystemExit):
        parser().parse_args(["capacitor", "--check", "--mim"])


def test_unknown_construction_is_refused():
    with pytest.raises(SystemExit):
        parser().parse_args(["capacitor", "--constructions", "nokit_nmos"])
