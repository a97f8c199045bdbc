# ==============================================================================
#  __init__.py -- pump sizing from targets: the size verb
# ==============================================================================

import os
import time

from ..gmid import sweep
from ..gmid import table as gmid_table
from . import design, drivers, pump, rules, sized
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

    # drivers from the pump's own edge current on its isolbox netlist
    config = drivers.load(arguments.design, chosen.finger_max)
    tables = driver_tables(arguments.tables, corners)
    slow = pump.slowest_clock(chosen.targets.clock)
    leaky = greatest_leak(tables, corners, chosen.targets.vin, config.l)
    edges = drivers.edge_runs(data, arguments.limits, list(chosen.targets.clock), config.edge,
                              arguments.edge_run, pdk_root)
    sizes, predicted = drivers.size(config, tables, edges, chosen.targets.vin,
                                    chosen.targets.vneg, slow, leaky)
    data["drivers"] = drivers.section(config, sizes, predicted, edges, slow, leaky)
    data["from_design_file"].update(config.reasons)
    print()
    print(drivers.summary(data["drivers"], slow, leaky))
    path = sized.write(arguments.out, data)
    print(f"{path}  {time.monotonic() - start:.1f} s")
    return 0


def driver_tables(folder, corners):
    """(device, corner) -> gm/ID table of FOLDER, each loaded once and checked."""
    loaded = {}

    def table(device, corner):
        if (device, corner) not in loaded:
            try:
                found = gmid_table.load(device, corner, folder)
            except sweep.GmidError as error:
                raise SizingError(str(error))
            if abs(found.temp - corners[corner][1]) > 1e-6:
                raise SizingError(f"{device} table at {corner} was swept at {found.temp:g} C")
            loaded[(device, corner)] = found
        return loaded[(device, corner)]
    return table


def greatest_leak(tables, corners, vin, length):
    """Corner where a PMOS with VGS = 0 and VIN across leaks most."""
    leak = {corner: drivers.per_um(tables("pmos", corner), 0.0, vin, 0.0, length, 10.0)
            for corner in corners}
    return pump.greatest(leak)


def register(verbs):
    verb = verbs.add_parser("size", help="size the pump from a design file and the tables")
    verb.add_argument("design", help="design file, e.g. designs/startup.toml")
    verb.add_argument("--out", default="build/startup.sized.json")
    verb.add_argument("--tables", default="build/gmid")
    verb.add_argument("--limits", default=LIMITS, help="kit and corners")
    verb.add_argument("--runs", default="build/size/mim", help="cap_cmim run folder")
    verb.add_argument("--edge-run", default="build/size/edge", help="drivers' edge run folder")
    verb.set_defaults(run=command)
