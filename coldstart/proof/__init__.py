# ==============================================================================
#  __init__.py -- predicted against measured figures, miss list
# ==============================================================================

from pathlib import Path
import os
import sys

from .. import gmid, models
from . import devices, pump
from .bias import ProofError, load

CORNERS = ("tt", "ss_0c", "ff_70c")


def pump_command(arguments):
    """coldstart proof --pump: the sized pump's figures against ngspice benches."""
    out = Path(arguments.out) / "pump"
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise ProofError("PDK_ROOT is not set")
        for name in (pump.MISS_FILE, pump.JUDGED_FILE):
            (out / name).unlink(missing_ok=True)
        rows, limit = pump.prove(arguments.sized, arguments.config, out, pdk_root,
                                 arguments.corners, arguments.jobs, arguments.netlist)
    except ProofError as error:
        print(f"coldstart proof: {error}", file=sys.stderr)
        return 2

    text = pump.render(rows, limit)
    keys = pump.misses(rows, limit)
    pump.write(out, text, keys, pump.judged(rows, limit))
    print(text)
    print(f"\n{len(keys)} misses" + (":" if keys else ""))
    for key in keys:
        print(f"  {key}")
    return 0


def command(arguments):
    """coldstart proof; misses are printed, a fault is a one-line error and status 2."""
    if arguments.pump:
        if arguments.models:
            print("coldstart proof: give --models or --pump, not both", file=sys.stderr)
            return 2
        return pump_command(arguments)
    try:
        if not arguments.models:
            raise ProofError("nothing to prove; give --models or --pump")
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
    print(text)
    print(f"\n{len(keys)} misses (a ratio beyond {devices.MISS_RATIO:g}, or a worst corner "
          f"placed elsewhere)" + (":" if keys else ""))
    for key in keys:
        print(f"  {key}")
    return 0


def register(verbs):
    verb = verbs.add_parser("proof", help="model figures against single-device ngspice benches")
    verb.add_argument("--models", action="store_true",
                      help="VTH, RON and off current of each switch at its on and off bias")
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
