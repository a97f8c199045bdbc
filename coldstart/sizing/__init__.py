# ==============================================================================
#  __init__.py -- pump sizing from targets: the size verb
# ==============================================================================

import os
import time

from ..gmid import sweep
from . import design, pump, rules, sized
from .design import SizingError

LIMITS = "signoff/startup.limits.toml"


def open_models(folder, corners):
    return pump.Models(folder, corners)


def command(arguments):
    """coldstart size; every failure is a SizingError and leaves the sized file as it was."""
    start = time.monotonic()
    try:
        kit, corners = sweep.corners(arguments.limits)
    except sweep.GmidError as error:
        raise SizingError(str(error))
    chosen = design.load(arguments.design, corners)
    if chosen.kit != kit:
        raise SizingError(f"{arguments.design}: kit {chosen.kit} is not the limits file's {kit}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SizingError("PDK_ROOT is not set")

    mim_rules = rules.mim_rules(pdk_root, kit)
    rules.check_total(chosen.fixed_mim_area(), mim_rules,
                      f"{arguments.design}, bulk-net and auxiliary units alone,")
    density = rules.mim_density(arguments.runs, arguments.limits)
    result = pump.size(chosen, open_models(arguments.tables, corners), density, mim_rules)

    data = sized.content(result, f"coldstart size {arguments.design}")
    print(sized.summary(result, data))
    path = sized.write(arguments.out, data)
    print(f"{path}  {time.monotonic() - start:.1f} s")
    return 0


def register(verbs):
    verb = verbs.add_parser("size", help="size the pump from a design file and the tables")
    verb.add_argument("design", help="design file, e.g. designs/startup.toml")
    verb.add_argument("--out", default="build/startup.sized.json")
    verb.add_argument("--tables", default="build/gmid")
    verb.add_argument("--limits", default=LIMITS, help="kit and corners")
    verb.add_argument("--runs", default="build/size/mim", help="cap_cmim run folder")
    verb.set_defaults(run=command)
