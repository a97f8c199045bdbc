# ==============================================================================
#  test_crosscheck.py -- stage rows on the isolbox netlist
# ==============================================================================

import pytest

from coldstart import crosscheck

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
    _, failures = crosscheck.judge([FWD], CORNERS, values(FWD, 300, 350.5), values(FWD, 300, 345), set())
    assert len(failures) == 1 and "stage_fwd" in failures[0]


def test_missed_with_junctions_listed():
    pending = {"test:isolbox:stage_fwd"}
    _, failures = crosscheck.judge([FWD], CORNERS, values(FWD, 300, 350.5), values(FWD, 300, 345), pending)
    assert failures == []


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


def test_agreement_tight():
    same = values(FWD, 355.772, 353.39)
    assert crosscheck.agree([FWD], CORNERS, same, same) == []
    off = values(FWD, 355.772, 353.39 * 1.002)
    assert len(crosscheck.agree([FWD], CORNERS, off, same)) == 1
    swapped = values(FWD, 353.39, 355.772)
    assert len(crosscheck.agree([FWD], CORNERS, swapped, same)) == 2


# ------------------------------------------------------------------------------
#  Inputs
# ------------------------------------------------------------------------------

def test_signoff_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nstage_fwd,tt,355.7,mV,layout\n")
    assert crosscheck.signoff_values(path) == {"stage_fwd": {"tt": 355.7}}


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
    assert crosscheck.agree([DROP], CORNERS, theirs, theirs) == []


def test_row_of_an_unknown_corner_fails():
    row = crosscheck.Row("a", "drv_load2u", "drop_mv", maximum=30, corners=("no_corner",))
    with pytest.raises(crosscheck.CrosscheckError):
        row.at(CORNERS)


def test_driver_rows_keep_their_corners():
    _, specs, _ = crosscheck.load_config("signoff/startup.toml")
    rows = {row.name: row for row in crosscheck.rows_of(specs, ["drv_load2u"])}
    assert rows["drv_load2u_drop"].corners == ("ss_0c",)
    assert rows["drv_vout"].corners is None
