# ==============================================================================
#  __init__.py -- predicted against measured figures, miss list
# ==============================================================================

from pathlib import Path
import os
import sys

from .. import gmid, models
from . import devices, knee, pump
from .bias import ProofError, load

CORNERS = ("tt", "ss_0c", "ff_70c")


def command(arguments):
    """coldstart proof; misses are printed, a fault is a one-line error and status 2."""
    if arguments.short and not arguments.knee:
        print("coldstart proof: --short is a form of --knee", file=sys.stderr)
        return 2
    if not (arguments.models or arguments.pump or arguments.knee):
        print("coldstart proof: nothing to prove; give --models, --pump or --knee",
              file=sys.stderr)
        return 2
    for wanted, run in ((arguments.models, models_command), (arguments.pump, pump_command),
                        (arguments.knee, knee_command)):
        if wanted:
            status = run(arguments)
            if status:
                return status
    return 0


def pump_command(arguments):
    """The sized pump's figures against ngspice benches."""
    out = Path(arguments.out) / "pump"
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise ProofError("PDK_ROOT is not set")
        for name in (pump.MISS_FILE, pump.JUDGED_FILE):
            (out / name).unlink(missing_ok=True)
        rows, limit = pump.prove(arguments.sized, arguments.config, arguments.limits, out,
                                 pdk_root, arguments.corners, arguments.jobs, arguments.netlist)
    except ProofError as error:
        print(f"coldstart proof: {error}", file=sys.stderr)
        return 2

    text = pump.render(rows, limit)
    keys = pump.misses(rows, limit)
    devices.write(out, text, keys, pump.judged(rows, limit))
    report(text, keys, f"a ratio beyond {pump.MISS_RATIO:g}, a worst corner placed elsewhere, "
                        f"or a quarter-width VOUT not clearly below the 2 uA row")
    return 0


def models_command(arguments):
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise ProofError("PDK_ROOT is not set")

        # a failed run must not leave an earlier miss list behind
        (Path(arguments.out) / devices.MISS_FILE).unlink(missing_ok=True)

        switches = load(arguments.bias)
        fitted, rows = devices.prove(switches, arguments.corners, arguments.limits,
                                     arguments.tables, arguments.out, pdk_root, arguments.jobs)
    except (ProofError, models.ModelError, gmid.GmidError) as error:
        print(f"coldstart proof: {error}", file=sys.stderr)
        return 2

    text = "\n".join([devices.render(fitted, rows), "", *devices.worst_lines(rows)])
    keys = devices.misses(rows)
    devices.write(arguments.out, text, keys)
    report(text, keys, f"a ratio beyond {devices.MISS_RATIO:g}, or a worst corner placed "
                        f"elsewhere")
    return 0


def knee_command(arguments):
    form = "short" if arguments.short else "full"
    out = Path(arguments.out) / "knee"
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise ProofError("PDK_ROOT is not set")
        for name in (knee.TABLE_FILE, knee.MISS_FILE, knee.JUDGED_FILE):
            (out / form / name).unlink(missing_ok=True)
        sweep = knee.sweep(arguments.sized, arguments.limits, out, pdk_root, arguments.short,
                           arguments.jobs)
    except ProofError as error:
        print(f"coldstart proof: {error}", file=sys.stderr)
        return 2

    title = (f"knee frequency, {sweep.form} sweep: {sweep.runs} ngspice runs, "
             f"{sweep.points} time points, {sweep.wall:.0f} s wall on "
             f"{max(1, arguments.jobs)} jobs")
    text = knee.render(sweep.rows, title)
    keys = knee.misses(sweep.rows)
    devices.write(out / form, text, keys, knee.judged(sweep.rows))
    report(text, keys, f"a ratio beyond {knee.MISS_RATIO:g}, an undecided reading, or a "
                        f"lowest-knee corner placed elsewhere")
    return 0


def report(text, keys, meaning):
    print(text)
    print(f"\n{len(keys)} misses ({meaning})" + (":" if keys else ""))
    for key in keys:
        print(f"  {key}")


def register(verbs):
    verb = verbs.add_parser("proof", help="model figures against single-device ngspice benches")
    verb.add_argument("--models", action="store_true",
                      help="VTH, RON and off current of each switch at its on and off bias")
    verb.add_argument("--knee", action="store_true",
                      help="knee frequency of each pump stage from a clock sweep")
    verb.add_argument("--short", action="store_true",
                      help="with --knee: a few points around the predicted knee at tt")
    verb.add_argument("--pump", action="store_true",
                      help="RON, DSCC off share, capacitor charge, VCE and quarter-width VOUT "
                           "of the sized pump")
    verb.add_argument("--sized", default="build/startup.sized.json")
    verb.add_argument("--config", default="signoff/startup.toml",
                      help="corners and bench decks of the pump")
    verb.add_argument("--netlist", default="build/netlist/cp_dbb.spice")
    verb.add_argument("--bias", default="designs/cp_stage1_bias.toml")
    verb.add_argument("--limits", default="signoff/startup.limits.toml",
                      help="kit and corners")
    verb.add_argument("--tables", default="build/gmid")
    verb.add_argument("--corners", nargs="+", default=list(CORNERS))
    verb.add_argument("--out", default="build/proof")
    verb.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, one thread each")
    verb.set_defaults(run=command)
