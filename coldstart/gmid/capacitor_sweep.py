# ==============================================================================
#  capacitor_sweep.py -- ngspice DC sweeps of the MOS capacitors
# ==============================================================================

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
import os
import re
import time

import numpy as np

from .. import spice
from . import capacitor_check, grid_file, mim
from .capacitor import AXES, CONSTRUCTIONS, MODELS, QUANTITIES, CapacitorTable, path_of, save
from .sweep import (LIMITS, corners, model_file, prepare, read_block, sweep_step,
                    volt_axis, volts, workers)
from .table import GmidError

COMMAND = "coldstart capacitor"

# one finger at the top of the model's valid width range
WIDTH = 10.0

# bulk of nmos_bulk below the tied source and drain
BULK_OFFSET = 0.3

# ngspice runs at once, whatever the core count
MAX_RUNS = 4

# operating-point values read from each device, after its gate current
READS = ("cgg", "cgsol", "cgdol", "ige", "vgs", "vds", "vsb")

# The ammeter current checks the sense of the model's ige where it is well
# above ngspice's abstol (1 pA); below that it is not converged, so ige is
# the figure kept.
CURRENT_RTOL     = 0.05
CURRENT_RESOLVED = 1e-11


# ------------------------------------------------------------------------------
#  Grids
# ------------------------------------------------------------------------------

GRID = {
    "l": (1.0, 2.0, 5.0, 10.0),
    "v": volt_axis(0.01),
}

SLICE = {
    "l": (2.0, 10.0),
    "v": volt_axis(0.05),
}
SLICE_CORNERS = ("tt",)


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

def probe(construction, index, name):
    return f"@n.xm{index}.n{MODELS[construction]}[{name}]"


def columns(construction, count):
    names = []
    for index in range(count):
        names.append(f"i(VI{index})")
        names += [probe(construction, index, name) for name in READS]
    return names


def device_lines(construction, index, l):
    """Ammeter and device of one length; i(VI) is positive from the higher plate to the lower."""
    model = MODELS[construction]
    size = f"w={WIDTH:g}u l={l:g}u ng=1 m=1"
    if construction == "pmos":
        return [f"VI{index} g{index} 0 0",
                f"XM{index} p g{index} p p {model} {size}"]
    bulk = "b" if construction == "nmos_bulk" else "0"
    return [f"VI{index} p g{index} 0",
            f"XM{index} 0 g{index} 0 {bulk} {model} {size}"]


def deck(construction, corner, process, temp, grid, models):
    """One run: a device per length on the swept plate VP, the other plate at 0 V."""
    if construction not in CONSTRUCTIONS:
        raise GmidError(f"unknown capacitor construction {construction}")
    v, step = sweep_step(grid["v"], "voltage")
    vectors = " ".join(columns(construction, len(grid["l"])))

    lines = [f"* MOS capacitor sweep, {construction} at {corner}",
             f".lib {models} mos_{process}",
             f".temp {temp:g}",
             "",
             "VP p 0 0"]
    if construction == "nmos_bulk":
        lines.append(f"VB b 0 {volts(-BULK_OFFSET)}")
    for index, l in enumerate(grid["l"]):
        lines += device_lines(construction, index, l)

    lines += ["",
              ".control",
              f"save {vectors}",
              "set wr_vecnames",
              "set wr_singlescale",
              f"dc VP {volts(v[0])} {volts(v[-1])} {volts(step)}",
              f"wrdata cap.txt {vectors}",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
#  Results
# ------------------------------------------------------------------------------

def quantities(construction, raw, grid, where):
    """Table values from the raw reads, shaped L by V, per um2 of gate area."""
    read = {name: raw[..., index + 1].T for index, name in enumerate(READS)}
    current = raw[..., 0].T

    # the model's own terminal voltages must be the grid point; PSP gives the
    # pmos its voltages in the conducting sense, so vgs is V for every construction
    bulk = BULK_OFFSET if construction == "nmos_bulk" else 0.0
    v = np.broadcast_to(np.asarray(grid["v"], dtype=float), current.shape)
    for name, value in (("vgs", v), ("vds", np.zeros_like(v)), ("vsb", np.full_like(v, bulk))):
        error = np.abs(read[name] - value)
        if np.max(error) > 1e-6:
            point = np.unravel_index(np.argmax(error), error.shape)
            raise GmidError(f"{where}: model {name} {read[name][point]:g} at grid point "
                            f"{value[point]:g}")

    # PSP's ige is positive from the higher plate to the lower in both senses,
    # as the ammeters are wired
    resolved = np.abs(read["ige"]) >= CURRENT_RESOLVED
    if not np.any(resolved):
        raise GmidError(f"{where}: no gate current above {CURRENT_RESOLVED:g} A to check "
                        f"the sense of ige")
    miss = resolved & (np.abs(current - read["ige"]) > CURRENT_RTOL * np.abs(read["ige"]))
    if np.any(miss):
        row, column = np.argwhere(miss)[0]
        raise GmidError(f"{where}: gate current {current[row, column]:g} A against model ige "
                        f"{read['ige'][row, column]:g} A at L = {grid['l'][row]:g} um, "
                        f"V = {grid['v'][column]:g} V")
    if np.any(read["ige"] < 0):
        raise GmidError(f"{where}: gate current flows from the lower plate to the higher")

    # cgg leaves out the overlap charge, which the plates see as well
    capacitance = read["cgg"] + read["cgsol"] + read["cgdol"]
    if np.any(capacitance <= 0):
        raise GmidError(f"{where}: capacitance is not positive at "
                        f"{int(np.sum(capacitance <= 0))} points")

    area = WIDTH * np.asarray(grid["l"], dtype=float)[:, None]
    return {"c_a": capacitance / area, "ig_a": np.abs(read["ige"]) / area}


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

def run(job):
    """Run one deck in its own folder; the values of its devices."""
    construction, corner, grid, text, folder, kit, pdk_root = job
    try:
        spice.run(text, folder, pdk_root, kit, figures_needed=False)
    except spice.SpiceError as error:
        raise GmidError(str(error))
    folder = Path(folder)
    count = len(grid["l"])
    data = read_block(folder / "cap.txt", columns(construction, count), len(grid["v"]))
    raw = data.reshape(len(grid["v"]), count, len(READS) + 1)
    return quantities(construction, raw, grid, folder)


def sweep(constructions, names, grid, runs, limits=LIMITS, pdk_root=None):
    """Tables of CONSTRUCTIONS at the corners NAMES, one run a construction and corner."""
    pdk_root, kit, known = prepare(names, constructions, CONSTRUCTIONS, grid, AXES, limits,
                                   pdk_root)

    jobs = []
    for construction in constructions:
        for name in names:
            process, temp = known[name]
            models = model_file(kit, pdk_root, process)
            text = deck(construction, name, process, temp, grid, models)
            folder = Path(runs) / f"cap_{construction}_{name}"
            jobs.append((construction, name, grid, text, folder, kit, pdk_root))

    with ThreadPoolExecutor(max_workers=min(workers(), MAX_RUNS)) as pool:
        results = list(pool.map(run, jobs))

    tables = {}
    for job, values in zip(jobs, results):
        construction, name = job[:2]
        tables[construction, name] = CapacitorTable(construction, name, known[name][1],
                                                    WIDTH, grid, values)
    return tables


# ------------------------------------------------------------------------------
#  Slice files
# ------------------------------------------------------------------------------

TITLE = re.compile(r"^(\S+) (\S+) (\S+) C, swept at W = (\S+) um, per um2 of gate area$")


def slice_path(construction, corner, folder):
    return Path(folder) / f"cap_{construction}_{corner}.txt"


def write_slice(table, folder, command):
    title = (f"{table.construction} {table.corner} {table.temp:g} C, swept at "
             f"W = {table.width:g} um, per um2 of gate area")
    return grid_file.write(slice_path(table.construction, table.corner, folder), command,
                           title, table.axes, table.values)


def read_slice(construction, corner, folder):
    """A committed slice file back as a table; a garbled file is an error."""
    path = slice_path(construction, corner, folder)
    title, axes, values = grid_file.read(path, COMMAND, AXES, QUANTITIES)
    match = TITLE.match(title)
    if not match or match.group(1, 2) != (construction, corner):
        raise GmidError(f"{path}: holds no {construction} at {corner}")
    try:
        temp, width = float(match.group(3)), float(match.group(4))
    except ValueError as error:
        raise GmidError(f"{path}: unparsed value ({error})")
    return CapacitorTable(construction, corner, temp, width, axes, values)


# ------------------------------------------------------------------------------
#  Command
# ------------------------------------------------------------------------------

def command(arguments):
    start = time.monotonic()
    runs = Path(arguments.out) / "runs"
    if (arguments.check or arguments.mim) and (arguments.corners or arguments.constructions):
        raise GmidError("--check and --mim take no --corners or --constructions")
    if arguments.check:
        return capacitor_check.command(arguments.out, runs / "check")
    if arguments.mim:
        return mim.command(runs / "mim")

    if arguments.slice:
        if arguments.corners or arguments.constructions:
            raise GmidError("--slice covers every construction at tt and takes no "
                            "--corners or --constructions")
        tables = sweep(CONSTRUCTIONS, SLICE_CORNERS, SLICE, runs / "slice")
        for table in tables.values():
            path = write_slice(table, arguments.slice, f"{COMMAND} --slice {arguments.slice}")
            print(f"{path}  {path.stat().st_size / 1e3:.1f} kB")
        return 0

    _, known = corners()
    constructions = arguments.constructions or CONSTRUCTIONS
    names = arguments.corners or list(known)
    tables = sweep(constructions, names, GRID, runs)
    for (construction, name), table in tables.items():
        path = path_of(construction, name, arguments.out)
        save(table, path)
        points = table.values["c_a"].size
        print(f"{path}  {points} points  {path.stat().st_size / 1e3:.1f} kB")
    print(f"{len(tables)} runs, {min(workers(), MAX_RUNS)} at once, "
          f"{time.monotonic() - start:.1f} s")
    return 0


def register(verbs):
    verb = verbs.add_parser("capacitor", help="MOS capacitor tables from ngspice sweeps")
    verb.add_argument("--out", default="build/gmid", help="table folder; runs go in OUT/runs")
    verb.add_argument("--corners", nargs="+", help="corners of the limits file (all)")
    verb.add_argument("--constructions", nargs="+", choices=CONSTRUCTIONS,
                      help="constructions (all)")
    mode = verb.add_mutually_exclusive_group()
    mode.add_argument("--slice", metavar="FOLDER",
                      help="write the small test slice at tt to FOLDER instead")
    mode.add_argument("--check", action="store_true",
                      help="compare the tables' charge with a transient of one capacitor")
    mode.add_argument("--mim", action="store_true",
                      help="capacitance per um2 of cap_cmim at every corner")
    verb.set_defaults(run=command)
