# ==============================================================================
#  capacitor_check.py -- table charge against a one-capacitor transient
# ==============================================================================

from pathlib import Path
import math
import os
import time

from .. import spice
from . import capacitor
from .capacitor import MODELS
from .sweep import LIMITS, corners, model_file
from .table import GmidError

CORNER        = "ss_0c"
CONSTRUCTIONS = ("nmos", "pmos")

# W unequal to L, and L on the table's axis, so that a per-um slip shows
WIDTH  = 10.0
LENGTH = 5.0

V_FROM = 0.26
V_TO   = 0.30
V_LEAK = 0.6

# step of the gate and the two ends of the charge integral
STEP_AT   = 20e-9
RAMP      = 5e-9
HALF_TIME = 0.5e-6
END_TIME  = 1e-6

LIMIT  = 0.10
SETTLE = 0.01

FIGURES = ("charge_half", "charge_end", "leak")

# +1 where the gate is the higher plate
GATE_SENSE = {"nmos": 1.0, "pmos": -1.0}


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

def deck(construction, corner, process, temp, models):
    """Gate stepped from V_FROM to V_TO across, tied plate at 0 V; a second device at V_LEAK."""
    if construction not in GATE_SENSE:
        raise GmidError(f"no charge check of construction {construction}")
    sense = GATE_SENSE[construction]
    model = MODELS[construction]
    size = f"w={WIDTH:g}u l={LENGTH:g}u ng=1 m=1"
    start = f"{sense * V_FROM:g}"
    end = f"{sense * V_TO:g}"
    return "\n".join([
        f"* MOS capacitor charge check, {construction} at {corner}",
        f".lib {models} mos_{process}",
        f".temp {temp:g}",
        "",
        f"VG g 0 pwl(0 {start} {STEP_AT:g} {start} {STEP_AT + RAMP:g} {end})",
        f"XM0 0 g 0 0 {model} {size}",
        f"VL l 0 {sense * V_LEAK:g}",
        f"XM1 0 l 0 0 {model} {size}",
        "",
        ".control",
        "op",
        # current from the higher plate to the lower
        f"let leak = {-sense:g} * i(VL)",
        "print leak",
        f"tran {RAMP / 100:g} {END_TIME:g} 0 {RAMP / 10:g}",
        f"meas tran q_half integ i(VG) from=0 to={HALF_TIME:g}",
        f"meas tran q_end integ i(VG) from=0 to={END_TIME:g}",
        # the source current leaves the gate, so the higher plate takes -sense times it
        f"let charge_half = {-sense:g} * q_half",
        f"let charge_end = {-sense:g} * q_end",
        "print charge_half",
        "print charge_end",
        ".endc",
        ".end",
        ""])


# ------------------------------------------------------------------------------
#  Results
# ------------------------------------------------------------------------------

def figures_of(output, where):
    """The check's figures from a run's printout; a missing or garbled one is an error."""
    try:
        values = spice.figures(output)
    except (spice.SpiceError, ValueError) as error:
        raise GmidError(f"{where}: {error}")
    return checked(values, where)


def checked(values, where):
    """VALUES, once every figure of the check is there and finite."""
    for name in FIGURES:
        if name not in values:
            raise GmidError(f"{where}: ngspice printed no {name}")
        if not math.isfinite(values[name]):
            raise GmidError(f"{where}: {name} is {values[name]}")
    return values


def agree(measured, predicted):
    """Ratio of MEASURED to PREDICTED and whether it lies within LIMIT of 1."""
    if not (math.isfinite(measured) and math.isfinite(predicted)) or predicted == 0:
        raise GmidError(f"cannot compare {measured:g} with {predicted:g}")
    ratio = measured / predicted
    return ratio, abs(ratio - 1.0) <= LIMIT


def run(construction, folder, limits=LIMITS, pdk_root=None):
    """The check's figures of CONSTRUCTION at CORNER from ngspice."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise GmidError("PDK_ROOT is not set")
    kit, known = corners(limits)
    if CORNER not in known:
        raise GmidError(f"{limits}: no corner {CORNER}")
    process, temp = known[CORNER]
    text = deck(construction, CORNER, process, temp, model_file(kit, pdk_root, process))
    try:
        values = spice.run(text, folder, pdk_root, kit)
    except (spice.SpiceError, ValueError) as error:
        raise GmidError(str(error))
    return checked(values, folder)


def compare(construction, values, table):
    """Rows of (figure, ngspice, table, ratio, within) for one construction."""
    area = WIDTH * LENGTH
    charge = table.charge(V_FROM, V_TO, LENGTH) * area
    leak = table.lookup("ig_a", V_LEAK, LENGTH) * area
    rows = []
    for figure, measured, predicted in (
            (f"charge {V_FROM:g} V to {V_TO:g} V", values["charge_end"], charge),
            (f"gate current at {V_LEAK:g} V", values["leak"], leak)):
        ratio, within = agree(measured, predicted)
        rows.append((figure, measured, predicted, ratio, within))
    return rows


def settled(values):
    end = values["charge_end"]
    return end != 0 and abs(end - values["charge_half"]) <= SETTLE * abs(end)


# ------------------------------------------------------------------------------
#  Command
# ------------------------------------------------------------------------------

def command(tables, runs):
    start = time.monotonic()
    failures = []
    lines = []
    for construction in CONSTRUCTIONS:
        table = capacitor.load(construction, CORNER, tables)
        values = run(construction, Path(runs) / construction)
        for figure, measured, predicted, ratio, within in compare(construction, values, table):
            unit, scale = ("fC", 1e15) if figure.startswith("charge") else ("pA", 1e12)
            lines.append(f"{construction:<13} {figure:<24} {measured * scale:>10.3f} {unit}  "
                         f"{predicted * scale:>10.3f} {unit}  {ratio:>6.3f}")
            if not within:
                failures.append(f"{construction}: {figure} {ratio:.3f} of the table")
        share = values["charge_half"] / values["charge_end"] if values["charge_end"] else 0.0
        lines.append(f"{construction:<13} {'charge at half time':<24} {share:>13.5f} of the end")
        if not settled(values):
            failures.append(f"{construction}: charge {values['charge_half']:g} C at "
                            f"{HALF_TIME:g} s and {values['charge_end']:g} C at {END_TIME:g} s")

    print(f"capacitor check at {CORNER}, W = {WIDTH:g} um, L = {LENGTH:g} um, "
          f"limit {LIMIT:.0%}")
    print(f"{'construction':<13} {'figure':<24} {'ngspice':>13}  {'table':>13}  {'ratio':>6}")
    print("\n".join(lines))
    print(f"{len(CONSTRUCTIONS)} runs, {time.monotonic() - start:.1f} s")
    for failure in failures:
        print(f"FAIL {failure}")
    return 1 if failures else 0
