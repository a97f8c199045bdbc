# ==============================================================================
#  stage_bench.py -- output current of one pump stage at one clock
# ==============================================================================

import math

from .. import simulate, spice
from ..files import read_toml
from .bias import ProofError

EDGE     = 8            # clock edges take the period over this
STEPS    = 200          # largest time step is the period over this
PERIODS  = 200          # clock periods of a run
WINDOW   = 20           # last whole periods of the mean
VNEG     = -0.2         # V, output switch gate
FIGURES  = ("iout_a", "drift_pct")

# rails as shares of VIN, with VOUT = 2 VIN shared evenly between the stages
# and NWB at the unloaded VD3 of the auxiliary stage
RAILS = {
    1: {"VD0": 1.0, "VD1": 1.5, "NWB": 3.0},
    2: {"VD0": 1.0, "VD1": 1.5, "VOUT": 2.0, "NWB": 3.0},
}


# ------------------------------------------------------------------------------
#  Corners
# ------------------------------------------------------------------------------

def corners(limits):
    """Kit and {name: corner table} of the limits file, each corner with its vdd."""
    data = read_toml(limits, ProofError)
    kit = data.get("kit")
    if not isinstance(kit, str):
        raise ProofError(f"{limits}: no kit")
    found = {}
    for corner in data.get("corner", []):
        if not isinstance(corner, dict) or "name" not in corner:
            raise ProofError(f"{limits}: a corner has no name")
        vdd = corner.get("vdd")
        if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not vdd > 0:
            raise ProofError(f"{limits}: corner {corner['name']} has no vdd")
        found[corner["name"]] = corner
    if not found:
        raise ProofError(f"{limits}: no corner")
    return kit, found


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

def clock(name, node, vdd, period, delay):
    # flat top of half a period less one edge, as in the pump benches
    edge = period / EDGE
    width = period / 2 - edge
    return (f"{name} {node} 0 PULSE(0 {vdd!r} {delay!r} {edge!r} {edge!r} {width!r} "
            f"{period!r})")


def deck(cell, cell_path, corner, frequency, pdk_root, periods=PERIODS, window=WINDOW):
    """Deck of CELL at one clock FREQUENCY in Hz, rails held by sources."""
    if not (isinstance(frequency, (int, float)) and math.isfinite(frequency) and frequency > 0):
        raise ProofError(f"clock frequency {frequency!r} Hz")
    if (not isinstance(periods, int) or not isinstance(window, int)
            or not 2 <= window < periods or window % 2):
        raise ProofError(f"{window!r} periods of window in a run of {periods!r}; the window "
                         f"must be even and shorter than the run")
    try:
        header = simulate.header(corner, pdk_root)
    except simulate.SimulateError as error:
        raise ProofError(str(error))

    vdd = float(corner["vdd"])
    period = 1.0 / frequency
    shares = RAILS[cell.number]
    high = f"V{cell.high}"
    sources = [f"V{net} {net} 0 {share * vdd:.6g}" for net, share in shares.items()]
    if "VNEG" in cell.ports:
        sources.append(f"VVNEG VNEG 0 {VNEG:g}")
    half = window // 2
    return "\n".join([
        f"* knee bench of stage {cell.number} at {corner['name']}, "
        f"{frequency:.6g} Hz -- made by: coldstart proof --knee",
        header.rstrip("\n"),
        f".include {cell_path}",
        "",
        "* rails",
        *sources,
        "VVSS VSS 0 0",
        "",
        "* clocks, first edge one period after the start",
        clock("VCLK", "CLK", vdd, period, period),
        clock("VCLKB", "CLKB", vdd, period, 1.5 * period),
        "",
        f"XDUT {' '.join(cell.ports)} {cell.name}",
        "",
        "* With the default abstol of 1 pA, Newton did not converge on the pA",
        "* current of NWB once the nodes had settled (stage 2 at tt, 31.6 kHz), and",
        "* the time step collapsed. 10 pA is far below every IOUT that is read.",
        ".options method=gear abstol=1e-11",
        "",
        ".control",
        f"let period = {period!r}",
        f"tran {period / STEPS!r} {periods * period!r}",
        "",
        "* Current into the high rail, mean over the last whole periods and its halves.",
        "* The drift is taken against the mean magnitude, because the leakage can",
        "* bring the mean itself near zero at slow clocks.",
        "let finish = vecmax(time)",
        f"if finish < {periods * period * (1 - 1e-9)!r}",
        '  echo "Error: the run stopped before its last period"',
        "  quit 1",
        "end",
        f"let start = finish - {window} * period",
        f"let middle = finish - {half} * period",
        f"meas tran charge integ i({high}) from=start to=finish",
        f"meas tran early integ i({high}) from=start to=middle",
        f"meas tran late integ i({high}) from=middle to=finish",
        f"let magnitude = abs(i({high}))",
        "meas tran gross integ magnitude from=start to=finish",
        f"let iout_a = charge / ({window} * period)",
        "let drift_pct = 100 * abs(late - early) / gross * 2",
        'echo "iout_a = $&iout_a"',
        'echo "drift_pct = $&drift_pct"',
        "let points = length(time)",
        'echo "points = $&points"',
        "rusage trantime accept",
        ".endc",
        ".end",
        ""])


# ------------------------------------------------------------------------------
#  Run
# ------------------------------------------------------------------------------

def run(cell, cell_path, corner, frequency, folder, pdk_root, kit, timeout=1800, **lengths):
    """{figure: value} of one run in its own FOLDER."""
    text = deck(cell, cell_path, corner, frequency, pdk_root, **lengths)
    try:
        values = spice.run(text, folder, pdk_root, kit, timeout=timeout)
    except spice.SpiceError as error:
        raise ProofError(str(error))
    for name in FIGURES:
        value = values.get(name)
        if value is None or not math.isfinite(value):
            raise ProofError(f"{folder}: ngspice printed no {name}")
    return values
