# ==============================================================================
#  test_timing.py -- seconds per time point from ngspice logs
# ==============================================================================

import pytest

from coldstart import timing

GOOD    = "tests/cases/timing/good"
CORNERS = ["tt", "ss_0c", "ff_70c"]


def write_log(folder, corner, text):
    (folder / corner).mkdir(parents=True)
    (folder / corner / "run.log").write_text(text)


# ------------------------------------------------------------------------------
#  Normal logs
# ------------------------------------------------------------------------------

def test_hand_calculation():
    cost = timing.read_log(f"{GOOD}/tt/run.log", "tt")
    assert cost.points == 20890
    # 1.52 s over 20,890 points, worked by hand
    assert cost.per_point_ms == pytest.approx(0.07276, rel=1e-3)


def test_slowest_corner_is_picked():
    costs = timing.read_bench(GOOD, CORNERS)
    assert timing.slowest(costs).corner == "ff_70c"
    assert timing.slowest(list(reversed(costs))).corner == "ff_70c"


def test_slowest_in_both_orders():
    fast = timing.RunCost("a", 1000, 1.0)
    slow = timing.RunCost("b", 1000, 1.001)
    assert timing.slowest([fast, slow]).corner == "b"
    assert timing.slowest([slow, fast]).corner == "b"


def test_table_names_slowest():
    text = timing.table(timing.read_bench(GOOD, CORNERS))
    assert "slowest: ff_70c" in text
    assert len(text.splitlines()) == 5


# ------------------------------------------------------------------------------
#  Faulty input
# ------------------------------------------------------------------------------

def test_missing_log_fails(tmp_path):
    with pytest.raises(timing.TimingError):
        timing.read_bench(tmp_path, ["tt"])


@pytest.mark.parametrize("text", [
    "Accepted timepoints = 100\n",
    "Transient analysis time = 1.2s\nAccepted timepoints = 100\n",
    "Transient analysis time = 1.0\nAccepted timepoints = 100\n" * 2,
    "Transient analysis time = 1.0\nAccepted timepoints = 0\n",
    "Transient analysis time = 0\nAccepted timepoints = 10\n",
], ids=["missing line", "garbled value", "two runs", "zero points", "zero time"])
def test_faulty_log_fails(tmp_path, text):
    write_log(tmp_path, "tt", text)
    with pytest.raises(timing.TimingError):
        timing.read_bench(tmp_path, ["tt"])


def test_no_corner_fails():
    with pytest.raises(timing.TimingError):
        timing.read_bench(GOOD, [])


def test_cli_exits_non_zero(tmp_path):
    from coldstart import cli
    assert cli.main(["timing", str(tmp_path), "tt"]) == 2
