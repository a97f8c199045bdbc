# ==============================================================================
#  test_knee.py -- knee reader, stage cells and knee bench
# ==============================================================================

import argparse
import json
import math
import os
from pathlib import Path

import numpy as np
import pytest

from coldstart import proof
from coldstart.gmid import capacitor
from coldstart.sizing import charge, rules
from coldstart.sizing.design import Mim
from coldstart.proof import cells, devices, knee, stage_bench
from coldstart.proof.bias import ProofError
from coldstart.schematic import pump

PDK_ROOT = os.environ["PDK_ROOT"]
KIT      = "ihp-sg13g2"
SIZED    = "tests/cases/pump/sized.json"
BUILT    = "build/startup.sized.json"
LIMITS   = "signoff/startup.limits.toml"
TABLES   = "build/gmid"
SLOPE    = 64e-12           # A/Hz


def curve(frequencies, corner_hz, slope=SLOPE, offset=0.0):
    """RC transfer s f tanh(fk / f), whose asymptotes meet at fk."""
    return [(f, slope * f * math.tanh(corner_hz / f) + offset) for f in frequencies]


def reading(knee_hz):
    return knee.Reading(SLOPE, 0.0, SLOPE * knee_hz, knee_hz)


def command(*words):
    parser = argparse.ArgumentParser(prog="coldstart")
    proof.register(parser.add_subparsers(dest="verb", required=True))
    arguments = parser.parse_args(["proof", *words])
    return arguments.run(arguments)


# ------------------------------------------------------------------------------
#  Reader
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner_hz", [60e3, 430e3, 2.2e6])
def test_known_knee_in_both_orders(corner_hz):
    points = curve(knee.full_sweep(), corner_hz)
    for order in (points, points[::-1]):
        found = knee.read(order)
        assert found.knee == pytest.approx(corner_hz, rel=0.02)
        assert found.slope == pytest.approx(SLOPE, rel=0.01)


def test_leakage_offset_keeps_the_knee():
    points = curve(knee.full_sweep(), 430e3, offset=-0.4e-6)
    found = knee.read(points[::-1])
    assert found.offset == pytest.approx(-0.4e-6, rel=0.01)
    assert found.knee == pytest.approx(430e3, rel=0.02)


def test_short_sweep_reads_a_knee_off_the_prediction():
    for actual in (430e3 / 1.6, 430e3 * 1.6):
        found = knee.read(curve(knee.short_sweep(430e3), actual))
        assert found.knee == pytest.approx(actual, rel=0.02)


def test_plateau_not_reached_fails():
    with pytest.raises(ProofError, match="plateau not reached"):
        knee.read(curve(knee.full_sweep(), 4e6))


def test_slow_line_not_reached_fails():
    with pytest.raises(ProofError, match="line not reached"):
        knee.read(curve(knee.full_sweep(), 15e3))


def test_knee_outside_the_readings_fails():
    # the current drops after the line to a plateau below it
    frequencies = knee.full_sweep()
    points = [(f, SLOPE * f if f < 20e3 else 0.5e-6) for f in frequencies]
    with pytest.raises(ProofError, match="outside"):
        knee.read(points)


def test_falling_line_fails():
    points = [(f, 1e-6 - 1e-12 * f) for f in knee.full_sweep()]
    with pytest.raises(ProofError, match="not positive"):
        knee.read(points)


def test_short_sweep_result_fails():
    points = curve(knee.full_sweep(), 430e3)
    short = points[:knee.LINE_POINTS] + points[-knee.PLATEAU_POINTS:]
    with pytest.raises(ProofError, match="at least"):
        knee.read(short)


@pytest.mark.parametrize("bad", [(float("nan"), 1e-6), (1e5, float("nan")), (0.0, 1e-6),
                                 ("10k", 1e-6), (1e5,)])
def test_garbled_point_fails(bad):
    points = curve(knee.full_sweep(), 430e3) + [bad]
    with pytest.raises(ProofError):
        knee.read(points)


def test_two_points_at_one_frequency_fail():
    points = curve(knee.full_sweep(), 430e3)
    with pytest.raises(ProofError, match="two points"):
        knee.read(points + [points[5]])


# ------------------------------------------------------------------------------
#  Points files
# ------------------------------------------------------------------------------

def points_file(tmp_path, frequencies, corner_hz=430e3, drift=0.0):
    results = {f: {"iout_a": current, "drift_pct": drift, "points": 100, "seconds": 1.0}
               for f, current in curve(frequencies, corner_hz)}
    return knee.write_points(tmp_path / "points.txt", results)


def test_points_file_round_trip(tmp_path):
    frequencies = knee.full_sweep()
    pairs = knee.read_points(points_file(tmp_path, frequencies), frequencies)
    assert [f for f, _ in pairs] == frequencies
    assert knee.read(pairs).knee == pytest.approx(430e3, rel=0.02)


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(ProofError, match="cannot read"):
        knee.read_points(tmp_path / "none.txt", knee.full_sweep())


@pytest.mark.parametrize("old, new", [
    ("frequency_hz iout_a", "frequency iout_a"),
    ("\n10000 ", "\n10 kHz "),
    ("\n10000 6.4e-07", "\n10000 nan"),
    ("\n10000 6.4e-07 0 100 1.0", "\n10000 6.4e-07 0 100"),
])
def test_garbled_points_file_fails(tmp_path, old, new):
    path = points_file(tmp_path, knee.full_sweep())
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ProofError):
        knee.read_points(path, knee.full_sweep())


def test_missing_point_fails(tmp_path):
    frequencies = knee.full_sweep()
    path = points_file(tmp_path, frequencies[:10] + frequencies[11:])
    with pytest.raises(ProofError, match="no point at"):
        knee.read_points(path, frequencies)


def test_point_outside_the_sweep_fails(tmp_path):
    frequencies = knee.full_sweep()
    path = points_file(tmp_path, frequencies + [20e6])
    with pytest.raises(ProofError, match="not in the sweep"):
        knee.read_points(path, frequencies)


def test_unsettled_point_fails(tmp_path):
    frequencies = knee.full_sweep()
    path = points_file(tmp_path, frequencies, drift=knee.DRIFT_LIMIT * 1.1)
    with pytest.raises(ProofError, match="not settled"):
        knee.read_points(path, frequencies)


# ------------------------------------------------------------------------------
#  Ratios and the lowest-knee corner
# ------------------------------------------------------------------------------

def test_ratio_just_past_its_limit_is_a_miss():
    measured = 400e3
    assert not knee.Row(1, "tt", 1.49 * measured, reading(measured)).miss
    assert not knee.Row(1, "tt", measured / 1.49, reading(measured)).miss
    assert knee.Row(1, "tt", 1.51 * measured, reading(measured)).miss
    assert knee.Row(1, "tt", measured / 1.51, reading(measured)).miss
    assert knee.Row(2, "ss_0c", 1e6, reading(measured)).key == "proof:stage2_ss_0c:knee"


def test_lowest_knee_in_both_orders():
    rows = [knee.Row(1, "tt", 430e3, reading(550e3)),
            knee.Row(1, "ss_0c", 133e3, reading(160e3)),
            knee.Row(1, "ff_70c", 534e3, reading(150e3)),
            knee.Row(2, "tt", 1.18e6, reading(1.4e6)),
            knee.Row(2, "ss_0c", 123e3, reading(170e3)),
            knee.Row(2, "ff_70c", 2.2e6, reading(2.5e6))]
    for order in (rows, rows[::-1]):
        assert knee.lowest_picks(order) == [(1, "ss_0c", "ff_70c"), (2, "ss_0c", "ss_0c")]
        assert knee.misses(order)[-1] == "proof:stage1:lowest_knee"
        assert "proof:stage2:lowest_knee" not in knee.misses(order)


def test_lowest_knee_needs_every_corner():
    rows = [knee.Row(1, "tt", 430e3, reading(550e3)),
            knee.Row(1, "ss_0c", 500e3, reading(600e3))]
    assert knee.lowest_picks(rows) == []
    assert knee.misses(rows) == []


def test_tied_lowest_knee_is_no_pick():
    with pytest.raises(ProofError, match="shared"):
        knee.lowest({"tt": 1e5, "ss_0c": 1e5, "ff_70c": 2e5})


# ------------------------------------------------------------------------------
#  Stage cells and bench
# ------------------------------------------------------------------------------

def cp_dbb_lines(stage):
    """cp_dbb devices on the stage's own nets, with the output switch in stage 2."""
    sized = pump.load_sized(SIZED)
    own = {f"{name}{stage}" for name in ("X", "Y", "BX", "BY")}
    lines = {}
    for device in pump.cp_dbb(sized).devices:
        if own & set(device.nets) or (stage == 2 and device.name == "MOUT"):
            lines[device.name] = pump.spice_line(device)
    return lines


@pytest.mark.parametrize("stage", [1, 2])
def test_stage_cell_holds_every_device_of_the_stage_and_no_other(stage):
    cell = cells.stage_cell(pump.load_sized(SIZED), stage)
    text = cells.subcircuit(cell)
    assert text.startswith("* made by: coldstart proof --knee")
    lines = {line.split()[0][1:]: line for line in text.splitlines() if line.startswith("X")}
    expected = cp_dbb_lines(stage)
    assert set(lines) == set(expected)

    # the output switch has its gate on the port VNEG in place of GSW
    for name, line in expected.items():
        assert lines[name] == line.replace(" GSW ", " VNEG "), name
    for line in text.splitlines():
        assert not line.startswith(("V", "I", "R", "E", "G", "B")), line


def test_stage_cell_of_garbled_sizes_fails():
    sized = json.loads(Path(SIZED).read_text())
    del sized["stage2"]["dscc_p"]
    with pytest.raises(ProofError):
        cells.stage_cell(sized, 2)
    with pytest.raises(ProofError):
        cells.stage_cell(sized, 3)


def corner(name="tt"):
    return stage_bench.corners(LIMITS)[1][name]


def test_deck_holds_the_rails_and_clocks():
    cell = cells.stage_cell(pump.load_sized(SIZED), 2)
    text = stage_bench.deck(cell, "/cells/knee_stage2.spice", corner("ss_0c"), 1e6, PDK_ROOT)
    assert text.startswith("* knee bench of stage 2 at ss_0c")
    for line in ("VVD0 VD0 0 0.3", "VVD1 VD1 0 0.45", "VVOUT VOUT 0 0.6", "VNWB NWB 0 0.9",
                 "VVNEG VNEG 0 -0.2", "mos_ss", ".temp 0",
                 "VCLK CLK 0 PULSE(0 0.3 1e-06 1.25e-07 1.25e-07 3.75e-07 1e-06)",
                 "VCLKB CLKB 0 PULSE(0 0.3 1.5e-06 1.25e-07 1.25e-07 3.75e-07 1e-06)",
                 "integ i(VVOUT)",
                 "XDUT VD0 VD1 VOUT CLK CLKB NWB VNEG VSS knee_stage2"):
        assert line in text, line
    cell = cells.stage_cell(pump.load_sized(SIZED), 1)
    text = stage_bench.deck(cell, "/cells/knee_stage1.spice", corner(), 1e6, PDK_ROOT)
    assert "integ i(VVD1)" in text and "VNEG" not in text


@pytest.mark.parametrize("frequency, periods, window", [
    (0.0, 200, 20), (float("nan"), 200, 20), (1e6, 20, 20), (1e6, 200, 1)])
def test_deck_of_bad_lengths_fails(frequency, periods, window):
    cell = cells.stage_cell(pump.load_sized(SIZED), 1)
    with pytest.raises(ProofError):
        stage_bench.deck(cell, "/cells/x.spice", corner(), frequency, PDK_ROOT,
                         periods=periods, window=window)


def test_single_point_run(tmp_path):
    cell = cells.stage_cell(pump.load_sized(SIZED), 1)
    path = cells.write(cell, tmp_path).resolve()
    values = stage_bench.run(cell, path, corner(), 200e3, tmp_path / "run", PDK_ROOT, KIT,
                             periods=8, window=4)
    assert values["iout_a"] > 1e-6 and values["points"] > 0


# ------------------------------------------------------------------------------
#  Command
# ------------------------------------------------------------------------------

def test_missing_sized_file_fails(tmp_path, capsys):
    assert command("--knee", "--short", "--sized", str(tmp_path / "none.json"),
                   "--out", str(tmp_path)) == 2
    error = capsys.readouterr().err
    assert "cannot read sized file" in error and len(error.splitlines()) == 1


def test_missing_predicted_knee_fails(tmp_path, capsys):
    assert command("--knee", "--short", "--sized", SIZED, "--out", str(tmp_path)) == 2
    error = capsys.readouterr().err
    assert "predicted.knee_stage1_tt_hz" in error and len(error.splitlines()) == 1


def test_wrong_kit_fails(tmp_path, capsys):
    sized = json.loads(Path(SIZED).read_text())
    sized["predicted"] = {f"knee_stage{stage}_tt_hz": 4e5 for stage in (1, 2)}
    (tmp_path / "sized.json").write_text(json.dumps(sized))
    limits = tmp_path / "limits.toml"
    limits.write_text(Path(LIMITS).read_text().replace('kit  = "ihp-sg13g2"', 'kit  = "nokit"'))
    assert command("--knee", "--short", "--sized", str(tmp_path / "sized.json"),
                   "--limits", str(limits), "--out", str(tmp_path)) == 2
    error = capsys.readouterr().err
    assert "nokit" in error and len(error.splitlines()) == 1
    assert not (tmp_path / "knee" / knee.TABLE_FILE).exists()


def test_short_without_knee_fails(capsys):
    assert command("--short") == 2
    assert len(capsys.readouterr().err.splitlines()) == 1


def fake_sweep(rows):
    def sweep(*arguments):
        return knee.Sweep("full", rows, 1.0, len(rows), 100)
    return sweep


def test_undecided_reading_is_a_listed_miss(tmp_path, monkeypatch, capsys):
    rows = [knee.Row(1, "tt", 430e3, reading(550e3)),
            knee.Row(2, "tt", 1.18e6, None, "plateau not reached")]
    monkeypatch.setattr(knee, "sweep", fake_sweep(rows))
    assert command("--knee", "--out", str(tmp_path)) == 0
    out = tmp_path / "knee" / "full"
    assert (out / knee.MISS_FILE).read_text() == "proof:stage2_tt:knee\n"
    assert (out / knee.JUDGED_FILE).read_text() == "proof:stage1_tt:knee\nproof:stage2_tt:knee\n"
    assert "undecided: stage 2 at tt: plateau not reached" in (out / knee.TABLE_FILE).read_text()


def test_decided_sweep_lists_its_misses(tmp_path, monkeypatch, capsys):
    rows = [knee.Row(1, "tt", 430e3, reading(550e3)),
            knee.Row(2, "tt", 1.18e6, reading(0.7e6))]
    monkeypatch.setattr(knee, "sweep", fake_sweep(rows))
    assert command("--knee", "--out", str(tmp_path)) == 0
    assert (tmp_path / "knee" / "full" / knee.MISS_FILE).read_text() == "proof:stage2_tt:knee\n"
    lines = capsys.readouterr().out.splitlines()
    assert any(line.split()[:2] == ["2", "tt"] and line.endswith("1.69  miss") for line in lines)


def test_undecided_corner_leaves_the_lowest_knee_undecided():
    rows = [knee.Row(1, "tt", 500e3, reading(550e3)),
            knee.Row(1, "ss_0c", 400e3, reading(460e3)),
            knee.Row(1, "ff_70c", 530e3, None, "line not reached")]
    for order in (rows, rows[::-1]):
        assert knee.lowest_picks(order) == [(1, "ss_0c", None)]
        assert knee.misses(order) == ["proof:stage1_ff_70c:knee", "proof:stage1:lowest_knee"]
        assert "proof:stage1:lowest_knee" in knee.judged(order)


# ------------------------------------------------------------------------------
#  Sweeps of make knee
# ------------------------------------------------------------------------------

FULL = Path("tests/cases/knee/full")


def test_measured_sweep_at_ss():
    found = knee.read(knee.read_points(FULL / "stage1_ss_0c.txt", knee.full_sweep()))
    assert 1.5 * 133.1e3 < found.knee < 10 * 133.1e3
    assert found.slope > 0 and found.plateau > 0


@pytest.mark.parametrize("case, reason", [("stage1_ff_70c", "line not reached"),
                                          ("stage2_ff_70c", "not positive")])
def test_measured_sweep_at_ff_is_undecided(case, reason):
    pairs = knee.read_points(FULL / f"{case}.txt", knee.full_sweep())
    with pytest.raises(ProofError, match=reason):
        knee.read(pairs)


def test_measured_sweep_in_both_orders():
    pairs = knee.read_points(FULL / "stage2_tt.txt", knee.full_sweep())
    assert knee.read(pairs[::-1]) == knee.read(pairs)


@pytest.mark.parametrize("stage, across", [(1, (0.15, 0.30)), (2, (0.30, 0.45))])
def test_slow_line_against_the_capacitor_table(tmp_path, stage, across):
    # Below the knee each of the two nodes moves its charge between its phase
    # voltages once a period, which the capacitor table gives from another sweep.
    sized = pump.load_sized(BUILT)
    cap = sized[f"stage{stage}"]["capacitor"]
    table = capacitor.load(cap["construction"], "tt", TABLES)
    density = rules.mim_density(tmp_path, LIMITS)["tt"]
    units = cap["mim"]
    node = charge.Node(table, cap["l"], cap["count"] * cap["ng"] * cap["finger_w"] * cap["l"],
                       density.capacitance(Mim(units["w"], units["l"], units["count"])))
    found = knee.read(knee.read_points(FULL / f"stage{stage}_tt.txt", knee.full_sweep()))
    assert found.slope == pytest.approx(2 * node.charge(*across), rel=0.10)


def test_points_file_without_its_bench_digest_fails(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("* made by: coldstart proof --knee\nfrequency_hz iout_a drift_pct points "
                    "seconds\n")
    with pytest.raises(ProofError, match="digest"):
        knee.read_stamp(path)


def test_bench_digest_follows_the_cell():
    sized = pump.load_sized(SIZED)
    first = knee.stamp(cells.stage_cell(sized, 1))
    sized["stage1"]["switch_n"]["w"] = sized["stage1"]["switch_n"]["w"] / 2
    assert knee.stamp(cells.stage_cell(sized, 1)) != first
    assert knee.stamp(cells.stage_cell(pump.load_sized(SIZED), 1)) == first


# ------------------------------------------------------------------------------
#  Misses against the list of open items
# ------------------------------------------------------------------------------

PENDING = "signoff/pending"
SHORT   = Path("build/proof/knee/short")


def test_committed_full_sweep_is_of_the_sized_pump_and_its_misses_are_listed():
    # a sizing or bench change leaves the committed points stale: run make knee again
    sized = pump.load_sized(BUILT)
    rows = []
    for stage in knee.STAGES:
        digest = knee.stamp(cells.stage_cell(sized, stage))
        for corner in knee.CORNERS:
            path = FULL / f"stage{stage}_{corner}.txt"
            assert knee.read_stamp(path) == digest, f"{path} is stale; run make knee"
            rows.append(knee.judge(path, knee.full_sweep(),
                                   knee.predicted_knee(sized, stage, corner), stage, corner))
    pending = [key for key in devices.pending_keys(PENDING) if key in knee.judged(rows)]
    assert sorted(knee.misses(rows)) == sorted(pending)


def test_short_sweep_of_ci_matches_its_rows():
    missed = read_keys(SHORT / knee.MISS_FILE)
    scope = read_keys(SHORT / knee.JUDGED_FILE)
    assert scope, "the short sweep judged nothing"
    pending = [key for key in devices.pending_keys(PENDING) if key in scope]
    assert sorted(missed) == sorted(pending)


def read_keys(path):
    assert path.is_file(), f"no {path}; run coldstart proof --knee --short"
    return [line.strip() for line in path.read_text().splitlines() if line.strip()]
