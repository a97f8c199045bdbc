# ==============================================================================
#  test_budget.py -- time step and run length of the bench decks
# ==============================================================================

from pathlib import Path
import shutil

import pytest

from coldstart import budget
from coldstart.files import read_toml

BENCHES = Path("benches")
TABLE   = Path("tests/cases/budget/budget.md")
LIMITS  = Path("signoff/startup.limits.toml")


def copy_benches(tmp_path):
    folder = tmp_path / "benches"
    shutil.copytree(BENCHES, folder)
    return folder


def edit(path, old, new, source=None):
    """Replace the one OLD in PATH, or in SOURCE written to PATH, by NEW."""
    text = (source or path).read_text()
    assert text.count(old) == 1, f"{old!r} in {(source or path).name}"
    path.write_text(text.replace(old, new))
    return path


# ------------------------------------------------------------------------------
#  Today's decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench, steps, periods", [
    ("pump_rl500",   200,  (60, 80, 100)),
    ("pump_rl100",   200,  (60, 80, 100)),
    ("pump_enstep",  200,  (92, 140, 260)),
    ("drv_rl500",    1000, (60, 80, 100)),
    ("drv_rl100",    1000, (60, 80, 100)),
    ("stage",        500,  (40, 40, 40)),
    ("stage_step",   500,  (41, 41, 41)),
])
def test_deck_counts(bench, steps, periods):
    lengths = dict(zip(budget.CORNERS.values(), periods))
    assert budget.read_deck(BENCHES / f"{bench}.spice") == (steps, lengths)


def test_dc_benches_have_no_counts():
    decks = budget.read_benches(BENCHES)
    assert decks["pump_standby"] == (budget.DC, None)
    assert decks["drv_standby"] == (budget.DC, None)


def test_enstep_length_by_hand():
    # 60 settled periods, ceil(200 us x 60 kHz) = 12 EN-low periods and 20 after
    assert budget.read_deck(BENCHES / "pump_enstep.spice")[1][0] == 60 + 12 + 20


def test_corners_are_the_signoff_corners():
    corners = read_toml(LIMITS, budget.BudgetError)["corner"]
    assert {corner["name"]: corner["temp"] for corner in corners} == budget.CORNERS


def test_table_reads_and_matches_decks():
    table = budget.read_table(TABLE)
    assert table["drv_rl500"] == (1000, {0: 60, 27: 80, 70: 100})
    assert table["pump_standby"] == (budget.DC, None)
    assert budget.check(BENCHES, TABLE) == []


def test_rows_read_back(tmp_path):
    decks = budget.read_benches(BENCHES)
    path = tmp_path / "table.md"
    path.write_text("\n".join([budget.HEADER + " points |", "|---|---|---|---|---|---|"]
                              + budget.rows(decks, further=1)) + "\n")
    assert budget.read_table(path) == decks


# ------------------------------------------------------------------------------
#  Decks past their budget
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench, old, new, expected", [
    ("pump_rl500", "let periods = 60", "let periods = 61",
     ["pump_rl500: periods at ss_0c 61 in the deck, 60 in the budget"]),
    ("drv_rl100", "let fclk = 700000\n  let periods = 100", "let fclk = 700000\n  let periods = 101",
     ["drv_rl100: periods at ff_70c 101 in the deck, 100 in the budget"]),
    ("pump_rl500", "let step = period / 200", "let step = period / 201",
     ["pump_rl500: steps a period 201 in the deck, 200 in the budget"]),
    ("drv_rl500", "let step = period / 1000", "let step = period / 1001",
     ["drv_rl500: steps a period 1001 in the deck, 1000 in the budget"]),
    ("pump_enstep", "ceil(200e-6 / period - 1e-6) + 20", "ceil(200e-6 / period - 1e-6) + 21",
     ["pump_enstep: periods at ss_0c 93 in the deck, 92 in the budget",
      "pump_enstep: periods at tt 141 in the deck, 140 in the budget",
      "pump_enstep: periods at ff_70c 261 in the deck, 260 in the budget"]),
    ("stage", ".tran 20n 400u", ".tran 20n 410u",
     ["stage: periods at ss_0c 41 in the deck, 40 in the budget",
      "stage: periods at tt 41 in the deck, 40 in the budget",
      "stage: periods at ff_70c 41 in the deck, 40 in the budget"]),
], ids=["one period at ss_0c", "one period at ff_70c", "pump step", "driver step",
        "EN-low tail", "stage period"])
def test_deck_past_budget_fails(tmp_path, bench, old, new, expected):
    folder = copy_benches(tmp_path)
    edit(folder / f"{bench}.spice", old, new)
    assert budget.check(folder, TABLE) == expected


def test_bench_missing_from_table_fails(tmp_path):
    path = edit(tmp_path / "table.md", "| pump_rl100 | 200 | 60 | 80 | 100 |  |  |  |\n", "",
                TABLE)
    assert budget.check(BENCHES, path) == ["pump_rl100: deck without a row in the budget table"]


def test_row_without_deck_fails(tmp_path):
    folder = copy_benches(tmp_path)
    (folder / "drv_standby.spice").unlink()
    assert budget.check(folder, TABLE) == ["drv_standby: budget row without a deck"]


def test_dc_bench_given_a_step_fails(tmp_path):
    path = edit(tmp_path / "table.md", "| pump_standby | DC | - | - | - |",
                "| pump_standby | 200 | 60 | 80 | 100 |", TABLE)
    assert budget.check(BENCHES, path) == [
        "pump_standby: steps a period DC in the deck, 200 in the budget",
        "pump_standby: periods at ss_0c - in the deck, 60 in the budget",
        "pump_standby: periods at tt - in the deck, 80 in the budget",
        "pump_standby: periods at ff_70c - in the deck, 100 in the budget"]


# ------------------------------------------------------------------------------
#  Garbled decks
# ------------------------------------------------------------------------------

COLD_BLOCK = "if abs(celsius - 0) < 0.01\n  let fclk = 60000\n  let periods = 60\nend\n"
HOT_BLOCK  = "if abs(celsius - 70) < 0.01\n  let fclk = 700000\n  let periods = 100\nend\n"


@pytest.mark.parametrize("bench, old, new", [
    ("pump_rl500",  "let periods = 60", "let periods = sixty"),
    ("pump_rl500",  "let periods = 60", "let periods = 0"),
    ("pump_rl500",  "let periods = 60", "let periods = 60.5"),
    ("pump_rl500",  "  let periods = 60\n", ""),
    ("pump_rl500",  "let fclk = 60000", "let fclk = 60 kHz"),
    ("pump_rl500",  HOT_BLOCK, ""),
    ("pump_rl500",  HOT_BLOCK, HOT_BLOCK + COLD_BLOCK),
    ("pump_rl500",  "abs(celsius - 70)", "abs(celsius - 125)"),
    ("drv_rl500",   "let step = period / 1000", "let step = period / fine"),
    ("drv_rl500",   "let step = period / 1000", "let step = 5n"),
    ("drv_rl500",   "let period = 1 / fclk", "let period = 2 / fclk"),
    ("drv_rl500",   "let stop = periods * period", "let stop = 2 * periods * period"),
    ("drv_rl500",   "tran $&step $&stop uic", "tran 1n $&stop uic"),
    ("drv_rl500",   "tran $&step $&stop uic\n", ""),
    ("drv_rl500",   ".endc", ".endc\n.tran 1n 1m"),
    ("pump_enstep", "ceil(200e-6 / period - 1e-6) + 20", "ceil(200e-6 / period - 1e-6) + twenty"),
    ("pump_enstep", "let settle = periods\n", ""),
    ("stage",       ".tran 20n 400u", ".tran 20n 405u"),
    ("stage",       ".tran 20n 400u", ".tran 30n 400u"),
    ("stage",       ".tran 20n 400u", ".tran 20n 400u 0 10n"),
    ("stage",       ".param period = 10u", ".param period = 10x"),
    ("stage",       ".param period = 10u\n", ""),
], ids=["periods not a number", "zero periods", "part period", "no periods", "fclk with unit",
        "no 70 C block", "0 C given twice", "no corner at 125 C", "step not a number",
        "fixed step", "other period", "other stop", "fixed tran step", "no tran",
        "two analyses", "tail not a number", "no settled length", "part period card",
        "step not a part of the period", "tran with a largest step", "period unit",
        "no period card"])
def test_garbled_deck_fails(tmp_path, bench, old, new):
    path = edit(tmp_path / f"{bench}.spice", old, new, BENCHES / f"{bench}.spice")
    with pytest.raises(budget.BudgetError):
        budget.read_deck(path)


def test_deck_without_analysis_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text("* bare bench\nRLOAD VOUT 0 500k\n.end\n")
    with pytest.raises(budget.BudgetError):
        budget.read_deck(path)


@pytest.mark.parametrize("folder", ["missing", "empty"])
def test_missing_decks_fail(tmp_path, folder):
    (tmp_path / "empty").mkdir()
    with pytest.raises(budget.BudgetError):
        budget.read_benches(tmp_path / folder)


# ------------------------------------------------------------------------------
#  Garbled tables
# ------------------------------------------------------------------------------

STAGE_ROW = "| stage | 500 | 40 | 40 | 40 |  |  |  |\n"


@pytest.mark.parametrize("old, new", [
    (budget.HEADER, "| bench | steps | periods at ss_0c | periods at tt | periods at ff_70c |"),
    (STAGE_ROW, STAGE_ROW + STAGE_ROW),
    (STAGE_ROW, "| stage | 500 | 40 | 40 |  |  |  |\n"),
    (STAGE_ROW, "| stage | 500 | 40 | 40 | 40 |\n"),
    (STAGE_ROW, "| stage |  | 40 | 40 | 40 |  |  |  |\n"),
    (STAGE_ROW, "| stage | five hundred | 40 | 40 | 40 |  |  |  |\n"),
    (STAGE_ROW, "| stage | 500 | 40 | 40 | 40.5 |  |  |  |\n"),
    (STAGE_ROW, "| stage | 0 | 40 | 40 | 40 |  |  |  |\n"),
    (STAGE_ROW, "| stage | 500 | - | 40 | 40 |  |  |  |\n"),
    (STAGE_ROW, "| stage | DC | 40 | 40 | 40 |  |  |  |\n"),
    (STAGE_ROW, "| stage | 500 | 40 | 40 | 40 |  |  | 1.2\n"),
    ("|---|---|---|---|---|---|---|---|\n", ""),
], ids=["no table", "bench twice", "missing cell", "short row", "empty cell", "unparsed steps",
        "part period", "zero steps", "dash periods", "DC with periods", "row without end",
        "no rule"])
def test_garbled_table_fails(tmp_path, old, new):
    path = edit(tmp_path / "table.md", old, new, TABLE)
    with pytest.raises(budget.BudgetError):
        budget.read_table(path)


def test_two_tables_fail(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE.read_text() * 2)
    with pytest.raises(budget.BudgetError):
        budget.read_table(path)


def test_table_without_rows_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(budget.HEADER + "\n|---|---|---|---|---|\n\nText.\n")
    with pytest.raises(budget.BudgetError):
        budget.read_table(path)


def test_missing_table_file_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.check(BENCHES, tmp_path / "README.md")


# ------------------------------------------------------------------------------
#  Budget of record in the README
# ------------------------------------------------------------------------------

def test_readme_budget_holds_every_bench():
    # README, section 3 (Time budget)
    assert budget.check(BENCHES, "README.md") == []
