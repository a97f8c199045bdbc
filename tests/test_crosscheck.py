# ==============================================================================
#  test_crosscheck.py -- stage rows on the isolbox netlist
# ==============================================================================

from pathlib import Path
import os

import pytest

from coldstart import cli, crosscheck, simulate, spice
from coldstart.files import read_toml

CORNERS = [{"name": "tt"}, {"name": "ss_0c"}]
FWD     = crosscheck.Row("stage_fwd", "stage", "fwd_mv", maximum=350)
MARGIN  = crosscheck.Row("stage_nw_margin", "stage", "nw_margin_mv", minimum=0)


def values(row, tt, ss):
    return {row.name: {"tt": tt, "ss_0c": ss}}


# ------------------------------------------------------------------------------
#  Rows and limits
# ------------------------------------------------------------------------------

def test_limits_just_past():
    assert FWD.holds(350.0)
    assert not FWD.holds(350.001)
    assert MARGIN.holds(0.0)
    assert not MARGIN.holds(-0.001)


def test_worst_in_both_orders():
    assert FWD.worst({"tt": 340.0, "ss_0c": 345.0}) == ("ss_0c", 345.0)
    assert FWD.worst({"ss_0c": 345.0, "tt": 340.0}) == ("ss_0c", 345.0)
    assert MARGIN.worst({"tt": -1.0, "ss_0c": 2.0}) == ("tt", -1.0)
    assert MARGIN.worst({"ss_0c": 2.0, "tt": -1.0}) == ("tt", -1.0)


def test_rows_of_the_configuration():
    corners, specs, decks = crosscheck.load_config("signoff/startup.toml")
    assert [corner["name"] for corner in corners] == ["tt", "ss_0c", "ff_70c"]
    rows = crosscheck.rows_of(specs, ["stage"])
    assert {row.name for row in rows} == {"stage_vout", "stage_fwd", "stage_nw_margin"}
    assert decks["stage"] == "benches/stage.spice"


def test_no_row_fails():
    with pytest.raises(crosscheck.CrosscheckError):
        crosscheck.rows_of([{"name": "a", "figure": "other.x", "max": 1}], ["stage"])


def test_stretch_row_fails():
    with pytest.raises(crosscheck.CrosscheckError):
        crosscheck.rows_of([{"name": "a", "figure": "stage.x", "max": 1, "stretch": True}], ["stage"])


# ------------------------------------------------------------------------------
#  Judgement
# ------------------------------------------------------------------------------

def test_met_on_both():
    _, failures = crosscheck.judge([FWD], CORNERS, values(FWD, 300, 340), values(FWD, 300, 345), set())
    assert failures == []


def test_missed_with_junctions_fails():
    lines, failures = crosscheck.judge([FWD], CORNERS, values(FWD, 300, 350.5), values(FWD, 300, 345),
                                       set())
    assert len(failures) == 1 and "stage_fwd" in failures[0]
    assert lines[-1].endswith("missed with the junctions")


def test_missed_with_junctions_listed():
    pending = {"test:isolbox:stage_fwd"}
    lines, failures = crosscheck.judge([FWD], CORNERS, values(FWD, 300, 350.5), values(FWD, 300, 345),
                                       pending)
    assert failures == []
    assert lines[-1].endswith("(listed)")


def test_listed_row_that_passes_fails():
    pending = {"test:isolbox:stage_fwd"}
    _, failures = crosscheck.judge([FWD], CORNERS, values(FWD, 300, 340), values(FWD, 300, 345), pending)
    assert len(failures) == 1 and "remove the row" in failures[0]


def test_listed_row_of_another_run_is_left_to_it():
    # the pump's row is judged by the run over its own bench, not by the stage run
    pending = {"test:isolbox:pump_nwb_ready"}
    _, failures = crosscheck.judge([FWD], CORNERS, values(FWD, 300, 340), values(FWD, 300, 345),
                                   pending)
    assert failures == []


def test_missed_on_both_is_signoffs_item():
    lines, failures = crosscheck.judge([MARGIN], CORNERS, values(MARGIN, -5, 1), values(MARGIN, -7, 1), set())
    assert failures == []
    assert "missed on both" in lines[-1]


def test_missing_corner_fails():
    with pytest.raises(crosscheck.CrosscheckError):
        crosscheck.judge([FWD], CORNERS, {"stage_fwd": {"tt": 300}}, values(FWD, 300, 345), set())


# ------------------------------------------------------------------------------
#  Inputs
# ------------------------------------------------------------------------------

HEAD = "row,where,value,unit,netlist\n"


def test_signoff_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nstage_fwd,tt,355.7,mV,layout\n")
    assert crosscheck.signoff_values(path) == {"stage_fwd": {"tt": 355.7}}


def test_values_of_other_conditions_kept_apart(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEAD + "pump_vout,tt,612.5,mV,schematic\n"
                           "pump_vout_swing90,tt swing=0.9,598.1,mV,schematic\n")
    assert crosscheck.signoff_values(path) == {"pump_vout": {"tt": 612.5},
                                               "pump_vout_swing90": {"tt swing=0.9": 598.1}}


def test_values_lacking_a_figure_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEAD + "stage_fwd,tt,300,mV,layout\n")
    reference = crosscheck.signoff_values(path)
    with pytest.raises(crosscheck.CrosscheckError, match="no value at ss_0c"):
        crosscheck.judge([FWD], CORNERS, values(FWD, 300, 340), reference, set())


def test_row_on_two_netlists_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEAD + "stage_fwd,tt,289.6,mV,schematic\nstage_fwd,tt,290.1,mV,layout\n")
    with pytest.raises(crosscheck.CrosscheckError, match="twice .schematic and layout"):
        crosscheck.signoff_values(path)


def test_row_given_twice_on_one_netlist_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEAD + "stage_fwd,tt,289.6,mV,layout\nstage_fwd,tt,289.6,mV,layout\n")
    with pytest.raises(crosscheck.CrosscheckError, match="twice"):
        crosscheck.signoff_values(path)


def test_short_values_line_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEAD + "stage_fwd,tt\n")
    with pytest.raises(crosscheck.CrosscheckError):
        crosscheck.signoff_values(path)


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nstage_fwd,tt,35x,mV,layout\n")
    with pytest.raises(crosscheck.CrosscheckError):
        crosscheck.signoff_values(path)


def test_values_without_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name;value\n")
    with pytest.raises(crosscheck.CrosscheckError):
        crosscheck.signoff_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(crosscheck.CrosscheckError):
        crosscheck.signoff_values(tmp_path / "values.csv")


def test_pending_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\n\nstartup:spec:vce   not met\n")
    assert crosscheck.pending_keys(path) == {"startup:spec:vce"}


def test_missing_pending_fails(tmp_path):
    with pytest.raises(crosscheck.CrosscheckError):
        crosscheck.pending_keys(tmp_path / "pending")


# ------------------------------------------------------------------------------
#  Rows held at some corners
# ------------------------------------------------------------------------------

DROP = crosscheck.Row("drv_load2u_drop", "drv_load2u", "drop_mv", maximum=30, corners=("ss_0c",))


def test_row_of_one_corner_is_judged_there_alone():
    ours, theirs = {DROP.name: {"ss_0c": 30.1}}, {DROP.name: {"ss_0c": 29.9}}
    _, failures = crosscheck.judge([DROP], CORNERS, ours, theirs, set())
    assert len(failures) == 1 and "30.1" in failures[0]


def test_row_of_an_unknown_corner_fails():
    row = crosscheck.Row("a", "drv_load2u", "drop_mv", maximum=30, corners=("no_corner",))
    with pytest.raises(crosscheck.CrosscheckError):
        row.at(CORNERS)


def test_driver_rows_keep_their_corners():
    _, specs, _ = crosscheck.load_config("signoff/startup.toml")
    rows = {row.name: row for row in crosscheck.rows_of(specs, ["drv_load2u"])}
    assert rows["drv_load2u_drop"].corners == ("ss_0c",)
    assert rows["drv_vout"].corners is None


# ------------------------------------------------------------------------------
#  Order of the runs
# ------------------------------------------------------------------------------

HOT  = {"name": "ff_70c", "temp": 70}
COLD = {"name": "ss_0c", "temp": 0}


def bench_deck(path, cold, hot, steps=200):
    path.write_text("* test bench\n.control\n"
                    f"if abs(celsius - 0) < 0.01\n  let fclk = 60000\n  let periods = {cold}\nend\n"
                    f"if abs(celsius - 27) < 0.01\n  let fclk = 200000\n  let periods = {cold}\nend\n"
                    f"if abs(celsius - 70) < 0.01\n  let fclk = 700000\n  let periods = {hot}\nend\n"
                    f"let period = 1 / fclk\nlet step = period / {steps}\n"
                    "let stop = periods * period\ntran $&step $&stop uic\n.endc\n.end\n")
    return str(path)


def test_longest_run_first_in_both_orders(tmp_path):
    decks = {"short": bench_deck(tmp_path / "short.spice", 40, 50),
             "long": bench_deck(tmp_path / "long.spice", 60, 100)}
    jobs = [("short", COLD), ("short", HOT), ("long", COLD), ("long", HOT)]
    expected = [("long", "ff_70c"), ("long", "ss_0c"), ("short", "ff_70c"), ("short", "ss_0c")]
    for order in (jobs, jobs[::-1]):
        ordered = crosscheck.largest_first(order, decks)
        assert [(bench, corner["name"]) for bench, corner in ordered] == expected


def test_finer_step_counts_as_longer(tmp_path):
    decks = {"coarse": bench_deck(tmp_path / "coarse.spice", 60, 100),
             "fine": bench_deck(tmp_path / "fine.spice", 60, 100, steps=201)}
    ordered = crosscheck.largest_first([("coarse", HOT), ("fine", HOT)], decks)
    assert [bench for bench, _ in ordered] == ["fine", "coarse"]


def test_unread_deck_stops_the_order(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text("* test bench\n.control\nlet periods = many\n.endc\n.end\n")
    with pytest.raises(crosscheck.CrosscheckError):
        crosscheck.largest_first([("garbled", HOT)], {"garbled": str(path)})


def test_corner_without_a_length_stops_the_order(tmp_path):
    decks = {"bench": bench_deck(tmp_path / "bench.spice", 60, 100)}
    with pytest.raises(crosscheck.CrosscheckError):
        crosscheck.largest_first([("bench", {"name": "hot", "temp": 125})], decks)


# ------------------------------------------------------------------------------
#  Command
# ------------------------------------------------------------------------------

NAMES = ("tt", "ss_0c", "ff_70c")
STAGE = {"stage_vout": 520.0, "stage_fwd": 300.0, "stage_nw_margin": 5.0}


def records(figures, left_out=()):
    return "".join(f"{row},{corner},{value},mV,layout\n" for row, value in figures.items()
                   for corner in NAMES if (row, corner) not in left_out)


def command(tmp_path, monkeypatch, text, isolbox=STAGE):
    calls = []

    def measure(rows, corners, decks, netlist, folder, pdk_root):
        calls.append(netlist)
        return {row.name: {corner["name"]: isolbox[row.name] for corner in corners} for row in rows}

    monkeypatch.setattr(crosscheck, "measure", measure)
    values, pending = tmp_path / "values.csv", tmp_path / "pending"
    values.write_text(text)
    pending.write_text("# open items\n")
    status = cli.main(["crosscheck", "--config", "signoff/startup.toml", "--benches", "stage",
                       "--netlist", "build/kpex/cp_stage1.spice", "--values", str(values),
                       "--pending", str(pending), "--out", str(tmp_path / "out")])
    return status, calls


def test_command_clean(tmp_path, monkeypatch, capsys):
    status, calls = command(tmp_path, monkeypatch, HEAD + records(STAGE))
    assert status == 0
    assert calls == [["build/kpex/cp_stage1.spice"]]
    assert "FAIL" not in capsys.readouterr().out


def test_command_missed_with_junctions(tmp_path, monkeypatch, capsys):
    status, _ = command(tmp_path, monkeypatch, HEAD + records(STAGE), dict(STAGE, stage_fwd=350.5))
    assert status == 1
    assert "FAIL stage_fwd" in capsys.readouterr().out


def test_command_values_lacking_a_figure(tmp_path, monkeypatch, capsys):
    text = HEAD + records(STAGE, left_out={("stage_nw_margin", "ff_70c")})
    status, calls = command(tmp_path, monkeypatch, text)
    assert status == 2
    assert calls == []
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert error.startswith("coldstart: row stage_nw_margin: signoff gave no value at ff_70c")


def test_command_garbled_values(tmp_path, monkeypatch, capsys):
    status, calls = command(tmp_path, monkeypatch, HEAD + records(STAGE).replace("300.0", "30x"))
    assert status == 2 and calls == []
    assert capsys.readouterr().err.startswith("coldstart: ")


def test_command_takes_no_signoff_netlist():
    with pytest.raises(SystemExit):
        cli.main(["crosscheck", "--config", "signoff/startup.toml", "--benches", "stage",
                  "--netlist", "a.spice", "--signoff-netlist", "b.spice", "--values", "v.csv",
                  "--pending", "p", "--out", "o"])


# ------------------------------------------------------------------------------
#  Decks as signoff runs them
# ------------------------------------------------------------------------------

CASES    = Path("tests/cases/crosscheck")
FIXTURES = Path("tests/fixtures/crosscheck")
ABSOLUTE = {"idd_mid_pa": 0.01, "vmid_mv": 0.01, "tphl_ns": 0.01, "tplh_ns": 0.01}


def fixture_corners():
    corners, _, _ = crosscheck.load_config(CASES / "fixture.toml")
    return corners


def signoff_figures(corner):
    """Figures of signoff's run at CORNER, whose title names its process and temperature."""
    text = (FIXTURES / f"inverter_{corner['name']}_run.txt").read_text()
    assert text.startswith("# made by: signoff sim tests/cases/crosscheck/fixture.toml inverter")
    title = f"circuit: * run at {corner['process']}, {corner['vdd']:g} v, {corner['temp']} c"
    circuits = [line.lower() for line in text.splitlines() if line.startswith("Circuit:")]
    assert len(circuits) == 1 and circuits[0] in (title, title + f", res {corner.get('res')}, "
                                                           f"cap {corner.get('cap')}")
    return spice.figures(text)


def agree(ours, theirs):
    return ours.keys() == theirs.keys() == ABSOLUTE.keys() and all(
        abs(ours[name] - theirs[name]) <= 1e-3 * abs(theirs[name]) + ABSOLUTE[name] for name in theirs)


def test_agreement_just_past_tolerance():
    theirs = {"idd_mid_pa": 557.615, "vmid_mv": 282.859, "tphl_ns": 230.956, "tplh_ns": 89.8388}
    edge = 1e-3 * 282.859 + 0.01
    assert agree(dict(theirs, vmid_mv=282.859 + edge - 1e-6), theirs)
    assert not agree(dict(theirs, vmid_mv=282.859 + edge + 1e-6), theirs)
    assert not agree(dict(theirs, vmid_mv=282.859 - edge - 1e-6), theirs)
    assert not agree({name: theirs[name] for name in ("vmid_mv", "tphl_ns", "tplh_ns")}, theirs)


def test_signoff_printed_the_logged_figures():
    for corner in fixture_corners():
        lines = (FIXTURES / f"inverter_{corner['name']}_stdout.txt").read_text().splitlines()
        assert lines[0].startswith("# made by: signoff sim")
        summary = [line for line in lines if line.startswith(f"inverter {corner['name']}: ")]
        assert len(summary) == 1
        printed = dict(item.split("=") for item in summary[0].split(": ", 1)[1].split(", "))
        logged = signoff_figures(corner)
        assert logged.keys() == ABSOLUTE.keys()
        for name, value in logged.items():
            assert float(printed[name]) == pytest.approx(value, rel=1e-4)


def test_signoff_kept_the_cell():
    def devices(path):
        return [line.split()[0] if line.startswith(".ends") else line
                for line in Path(path).read_text().splitlines()
                if line.strip() and not line.startswith("*")]

    config = read_toml(CASES / "fixture.toml", crosscheck.CrosscheckError)
    assert devices(FIXTURES / "cells.spice") == devices(config["cell"][0]["schematic"])


def test_decks_give_signoffs_figures(tmp_path):
    config = read_toml(CASES / "fixture.toml", crosscheck.CrosscheckError)
    corners, _, decks = crosscheck.load_config(CASES / "fixture.toml")
    assert [corner["name"] for corner in corners] == list(NAMES)

    # one ngspice at a time
    theirs = {corner["name"]: signoff_figures(corner) for corner in corners}
    ours = {corner["name"]: simulate.run(decks["inverter"], config["cell"][0]["schematic"],
                                         tmp_path / corner["name"], corner, os.environ["PDK_ROOT"])
            for corner in corners}

    for corner in NAMES:
        assert agree(ours[corner], theirs[corner]), f"{corner}: {ours[corner]} against {theirs[corner]}"

    # a run set against another corner's figures must not pass
    for corner in NAMES:
        for other in NAMES:
            if other != corner:
                assert not agree(ours[corner], theirs[other]), f"{corner} passes as {other}"
