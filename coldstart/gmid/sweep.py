# ==============================================================================
#  sweep.py -- ngspice DC sweeps that fill the gm/ID tables
# ==============================================================================

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
import os
import re
import time

import numpy as np

from .. import spice
from ..files import read_toml
from . import grid_file
from .table import AXES, DEVICES, MODELS, QUANTITIES, GmidError, Table, path_of, save

LIMITS    = "signoff/startup.limits.toml"
MODEL_LIB = "libs.tech/ngspice/models/cornerMOSlv.lib"
COMMAND   = "coldstart gmid"

# operating-point values read from each device, in the order written
READS = ("ids", "gm", "gds", "gmb", "cgg", "cgsol", "cgdol", "vth", "ige", "vgs", "vds", "vsb")
SENSE = {"nmos": 1.0, "pmos": -1.0}


def volts(value):
    return f"{value + 0.0:g}"


def volt_axis(step):
    """0 V to 1.2 V in equal STEPs."""
    count = int(round(1.2 / step))
    return np.round(np.arange(count + 1) * step, 9)


def sweep_step(values, name):
    """The step of an axis that a DC sweep can take; it must rise in equal steps."""
    values = np.asarray(values, dtype=float)
    steps = np.diff(values)
    if len(values) < 2 or not np.allclose(steps, steps[0], rtol=0, atol=1e-9) or steps[0] <= 0:
        raise GmidError(f"the {name} axis must rise in equal steps")
    return values, float(steps[0])


# ------------------------------------------------------------------------------
#  Grids
# ------------------------------------------------------------------------------

# Finger widths run to 10 um, the top of the model's valid range. Narrow
# fingers raise VTH by up to 23 mV, so 4 um and 5 um fingers of cp_stage1 are
# grid points rather than interpolated.
GRID = {
    "wf":  (1.0, 2.0, 4.0, 5.0, 10.0),
    "l":   (0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0),
    "vsb": (-0.35, -0.3, -0.25, -0.2, -0.15, -0.1, -0.05, 0.0, 0.1, 0.2, 0.3, 0.6, 0.9),
    "vds": (0.01, 0.02, 0.03, 0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2),
    "vgs": volt_axis(0.01),
}

SLICE = {
    "wf":  (2.0, 10.0),
    "l":   (0.5, 1.0),
    "vsb": (-0.3, 0.0, 0.3),
    "vds": (0.03, 0.3),
    "vgs": volt_axis(0.05),
}
SLICE_CORNERS = ("tt",)


# ------------------------------------------------------------------------------
#  Kit and corners
# ------------------------------------------------------------------------------

def corners(limits=LIMITS):
    """Kit name and {corner: (process, temp)} from the project's limits file."""
    data = read_toml(limits, GmidError)
    if "kit" not in data:
        raise GmidError(f"{limits}: no kit")
    found = {}
    for corner in data.get("corner", []):
        for key in ("name", "process", "temp"):
            if key not in corner:
                raise GmidError(f"{limits}: corner {corner.get('name', '?')} has no {key}")
        found[corner["name"]] = (corner["process"], float(corner["temp"]))
    if not found:
        raise GmidError(f"{limits}: no corner")
    return data["kit"], found


def kit_library(kit, pdk_root, relative, section):
    """A corner library of the kit, checked for SECTION."""
    path = Path(pdk_root) / kit / relative
    if not path.is_file():
        raise GmidError(f"no model file {path}")
    pattern = re.compile(rf"^\s*\.lib\s+{re.escape(section)}\s*$", re.I | re.M)
    if not pattern.search(path.read_text(errors="replace")):
        raise GmidError(f"{path}: no section {section}")
    return path


def model_file(kit, pdk_root, process):
    """The kit's MOS corner library, checked for the section of PROCESS."""
    return kit_library(kit, pdk_root, MODEL_LIB, f"mos_{process}")


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

def probe(device, index, name):
    # Op-point values live on the PSP instance inside the kit's subcircuit,
    # which ngspice names by its own letter first (n.xm0.nsg13_lv_nmos).
    return f"@n.xm{index}.n{MODELS[device]}[{name}]"


def probes(device, count):
    return [probe(device, index, name) for index in range(count) for name in READS]


def device_count(grid):
    return len(grid["wf"]) * len(grid["vsb"])


def deck(device, corner, process, temp, l, grid, models):
    """One run: a device per finger width and VSB on shared gate and drain, VGS swept per VDS."""
    if device not in DEVICES:
        raise GmidError(f"unknown device {device}")
    sense = SENSE[device]
    vgs, step = sweep_step(grid["vgs"], "VGS")
    vectors = " ".join(probes(device, device_count(grid)))

    lines = [f"* gm/ID sweep of {MODELS[device]} at {corner}, L = {l:g} um",
             f".lib {models} mos_{process}",
             f".temp {temp:g}",
             "",
             "VG g 0 0",
             "VD d 0 0",
             "VS s 0 0"]
    # bulk above the source forward-biases an nmos, below it a pmos
    for index, vsb in enumerate(grid["vsb"]):
        lines.append(f"VB{index} b{index} 0 {volts(-sense * vsb)}")
    for finger, width in enumerate(grid["wf"]):
        for index in range(len(grid["vsb"])):
            number = finger * len(grid["vsb"]) + index
            lines.append(f"XM{number} d g s b{index} {MODELS[device]} "
                         f"w={width:g}u l={l:g}u ng=1 m=1")

    lines += ["",
              ".control",
              f"save {vectors}",
              "set wr_vecnames",
              "set wr_singlescale"]
    for index, vds in enumerate(grid["vds"]):
        lines += [f"alter VD dc={volts(sense * vds)}",
                  f"dc VG {volts(sense * vgs[0])} {volts(sense * vgs[-1])} "
                  f"{volts(sense * step)}",
                  f"wrdata vds{index}.txt {vectors}",
                  "destroy all"]
    lines += [".endc",
              ".end",
              ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
#  Results
# ------------------------------------------------------------------------------

def read_block(path, names, rows):
    """The columns of one wrdata file as an array of ROWS by NAMES."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise GmidError(f"{path}: no result file")
    if not lines:
        raise GmidError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise GmidError(f"{path}: no quantity {missing[0]}")
    if header != ["v-sweep"] + list(names):
        raise GmidError(f"{path}: columns are not in the order of the deck")
    body = [line for line in lines[1:] if line.strip()]
    if len(body) != rows:
        raise GmidError(f"{path}: {len(body)} points, the grid has {rows}")
    try:
        data = np.array([[float(text) for text in line.split()] for line in body])
    except ValueError as error:
        raise GmidError(f"{path}: unparsed value ({error})")
    if data.shape != (rows, len(header)):
        raise GmidError(f"{path}: a row does not have {len(header)} columns")
    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        row, column = bad[0]
        raise GmidError(f"{path}: {header[column]} is {data[row, column]} at point {row}")
    return data[:, 1:]


def quantities(device, raw, grid, where):
    """Table quantities from the raw reads, shaped WF by VSB by VDS by VGS."""
    read = {name: raw[..., index] for index, name in enumerate(READS)}

    # the model's own terminal voltages must be the grid point
    expected = np.meshgrid(grid["vsb"], grid["vds"], grid["vgs"], indexing="ij")
    expected = [np.broadcast_to(value, read["vgs"].shape) for value in expected]
    for name, value in zip(("vsb", "vds", "vgs"), expected):
        error = np.abs(read[name] - value)
        if np.max(error) > 1e-6:
            point = np.unravel_index(np.argmax(error), error.shape)
            raise GmidError(f"{where}: model {name} {read[name][point]:g} at grid point "
                            f"{value[point]:g}")
    if np.any(read["ids"] <= 0):
        raise GmidError(f"{where}: channel current is not positive at "
                        f"{int(np.sum(read['ids'] <= 0))} points")

    # The PSP cgg leaves out the gate overlap charge, so cgsol and cgdol are
    # added to give the gate capacitance an AC run sees. PSP gives ids and ige
    # of a pmos in the conducting sense already (ige = i(VG) at a gate below
    # the channel), so neither takes SENSE.
    width = np.asarray(grid["wf"], dtype=float).reshape(-1, 1, 1, 1)
    return {"id_w":  read["ids"] / width,
            "gm_id": read["gm"] / read["ids"],
            "gds":   read["gds"] / width,
            "gmb":   read["gmb"] / width,
            "cgg":   (read["cgg"] + read["cgsol"] + read["cgdol"]) / width,
            "vth":   read["vth"],
            "ig_w":  read["ige"] / width}


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

def run(job):
    """Run one deck in its own folder; the values of its devices."""
    device, corner, l, grid, text, folder, kit, pdk_root = job
    try:
        spice.run(text, folder, pdk_root, kit, figures_needed=False)
    except spice.SpiceError as error:
        raise GmidError(str(error))
    folder = Path(folder)

    rows = len(grid["vgs"])
    shape = (rows, len(grid["wf"]), len(grid["vsb"]), len(READS))
    blocks = []
    for index in range(len(grid["vds"])):
        data = read_block(folder / f"vds{index}.txt", probes(device, device_count(grid)), rows)
        blocks.append(data.reshape(shape))
    raw = np.stack(blocks).transpose(2, 3, 0, 1, 4)
    return quantities(device, raw, grid, folder)


def workers():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def prepare(names, kinds, known_kinds, grid, axes, limits, pdk_root):
    """Kit root, kit and corners of a sweep, its corners, kinds and grid checked."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise GmidError("PDK_ROOT is not set")
    kit, known = corners(limits)
    for name in names:
        if name not in known:
            raise GmidError(f"{limits}: no corner {name}")
    for kind in kinds:
        if kind not in known_kinds:
            raise GmidError(f"unknown kind {kind}, not one of {' '.join(known_kinds)}")
    for axis in axes:
        values = np.asarray(grid[axis], dtype=float)
        if len(values) < 2 or np.any(np.diff(values) <= 0):
            raise GmidError(f"grid axis {axis} is not rising")
    return pdk_root, kit, known


def sweep(devices, names, grid, runs, limits=LIMITS, pdk_root=None):
    """Tables of DEVICES at the corners NAMES, one run a device, corner and L."""
    pdk_root, kit, known = prepare(names, devices, DEVICES, grid, AXES, limits, pdk_root)

    jobs = []
    for device in devices:
        for name in names:
            process, temp = known[name]
            models = model_file(kit, pdk_root, process)
            for l in grid["l"]:
                text = deck(device, name, process, temp, l, grid, models)
                folder = Path(runs) / f"{device}_{name}_l{l:g}"
                jobs.append((device, name, l, grid, text, folder, kit, pdk_root))

    with ThreadPoolExecutor(max_workers=workers()) as pool:
        results = list(pool.map(run, jobs))

    tables = {}
    for device in devices:
        for name in names:
            parts = [result for job, result in zip(jobs, results)
                     if job[0] == device and job[1] == name]
            # runs are per L, the table puts finger width first
            values = {quantity: np.stack([part[quantity] for part in parts], axis=1)
                      for quantity in QUANTITIES}
            tables[device, name] = Table(device, name, known[name][1], grid, values)
    return tables


# ------------------------------------------------------------------------------
#  Slice files
# ------------------------------------------------------------------------------

def slice_path(device, corner, folder):
    return Path(folder) / f"{device}_{corner}.txt"


def write_slice(table, folder, command):
    title = (f"{table.device} {table.corner} {table.temp:g} C, per um of width, "
             f"one finger of each width wf")
    return grid_file.write(slice_path(table.device, table.corner, folder), command, title,
                           table.axes, table.values)


def read_slice(device, corner, folder):
    """A committed slice file back as a Table; a garbled file is an error."""
    path = slice_path(device, corner, folder)
    title, axes, values = grid_file.read(path, COMMAND, AXES, QUANTITIES)
    words = title.split()
    if len(words) < 3 or words[:2] != [device, corner]:
        raise GmidError(f"{path}: holds no {device} at {corner}")
    try:
        temp = float(words[2])
    except ValueError as error:
        raise GmidError(f"{path}: unparsed value ({error})")
    return Table(device, corner, temp, axes, values)


# ------------------------------------------------------------------------------
#  Command
# ------------------------------------------------------------------------------

def command(arguments):
    start = time.monotonic()
    if arguments.slice:
        if arguments.corners or arguments.devices:
            raise GmidError("--slice covers both devices at tt and takes no "
                            "--corners or --devices")
        tables = sweep(DEVICES, SLICE_CORNERS, SLICE, Path(arguments.out) / "runs" / "slice")
        for table in tables.values():
            path = write_slice(table, arguments.slice, f"{COMMAND} --slice {arguments.slice}")
            print(f"{path}  {path.stat().st_size / 1e3:.1f} kB")
        return 0

    _, known = corners()
    devices = arguments.devices or DEVICES
    names = arguments.corners or list(known)
    tables = sweep(devices, names, GRID, Path(arguments.out) / "runs")
    for (device, name), table in tables.items():
        path = path_of(device, name, arguments.out)
        save(table, path)
        points = table.values["id_w"].size
        print(f"{path}  {points} points  {path.stat().st_size / 1e6:.1f} MB")
    runs = len(devices) * len(names) * len(GRID["l"])
    print(f"{runs} runs, {workers()} at once, {time.monotonic() - start:.1f} s")
    return 0


def register(verbs):
    verb = verbs.add_parser("gmid", help="gm/ID tables of the lv devices from ngspice sweeps")
    verb.add_argument("--out", default="build/gmid", help="table folder; runs go in OUT/runs")
    verb.add_argument("--corners", nargs="+", help="corners of the limits file (all)")
    verb.add_argument("--devices", nargs="+", choices=DEVICES, help="devices (both)")
    verb.add_argument("--slice", metavar="FOLDER",
                      help="write the small test slice at tt to FOLDER instead")
    verb.set_defaults(run=command)
