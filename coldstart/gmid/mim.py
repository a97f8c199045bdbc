# ==============================================================================
#  mim.py -- cap_cmim capacitance per um2 at each corner
# ==============================================================================

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
import math
import os
import time
import tomllib

from .. import spice
from .sweep import LIMITS, corners, kit_library, workers
from .table import GmidError

CAP_LIB   = "libs.tech/ngspice/models/cornerCAP.lib"
SIZES     = ((72.5, 72.5), (10.0, 10.0))
FREQUENCY = 1e6
MAX_RUNS  = 4


# ------------------------------------------------------------------------------
#  Kit and corners
# ------------------------------------------------------------------------------

def sections(limits=LIMITS):
    """{corner: (capacitor section, temp)}; a corner without a cap key is typical."""
    kit, known = corners(limits)
    with open(limits, "rb") as stream:
        data = tomllib.load(stream)
    found = {}
    for corner in data["corner"]:
        found[corner["name"]] = (f"cap_{corner.get('cap', 'typ')}", known[corner["name"]][1])
    return kit, found


def library(kit, pdk_root, section):
    """The kit's capacitor corner library, checked for SECTION."""
    return kit_library(kit, pdk_root, CAP_LIB, section)


# ------------------------------------------------------------------------------
#  Deck and run
# ------------------------------------------------------------------------------

def deck(corner, section, temp, models):
    """One MIM unit per size, each on its own AC source."""
    lines = [f"* cap_cmim per um2 at {corner}",
             f".lib {models} {section}",
             f".temp {temp:g}",
             ""]
    for index, (width, length) in enumerate(SIZES):
        lines += [f"VC{index} p{index} 0 dc 0 ac 1",
                  f"XC{index} p{index} 0 cap_cmim w={width:g}u l={length:g}u"]
    lines += ["",
              ".control",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    # the source current leads its voltage, so -imag(i) / w is the capacitance
    for index in range(len(SIZES)):
        lines += [f"let cap{index} = -imag(i(VC{index})) / (2 * pi * {FREQUENCY:g})",
                  f"print cap{index}"]
    lines += [".endc",
              ".end",
              ""]
    return "\n".join(lines)


def per_area(values, where):
    """Capacitance per um2 of each size from the figures of one run."""
    found = []
    for index, (width, length) in enumerate(SIZES):
        name = f"cap{index}"
        if name not in values:
            raise GmidError(f"{where}: ngspice printed no {name}")
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise GmidError(f"{where}: {name} is {values[name]:g} F")
        found.append(values[name] / (width * length))
    return found


def run(job):
    corner, section, temp, folder, kit, pdk_root = job
    text = deck(corner, section, temp, library(kit, pdk_root, section))
    try:
        values = spice.run(text, folder, pdk_root, kit)
    except (spice.SpiceError, ValueError) as error:
        raise GmidError(f"{folder}: {error}")
    return per_area(values, folder)


def measure(runs, limits=LIMITS, pdk_root=None):
    """{corner: (section, [F/um2 of each size])} from one AC run a corner."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise GmidError("PDK_ROOT is not set")
    kit, found = sections(limits)
    jobs = [(corner, section, temp, Path(runs) / corner, kit, pdk_root)
            for corner, (section, temp) in found.items()]
    for job in jobs:
        library(kit, pdk_root, job[1])
    with ThreadPoolExecutor(max_workers=min(workers(), MAX_RUNS)) as pool:
        results = list(pool.map(run, jobs))
    return {job[0]: (job[1], result) for job, result in zip(jobs, results)}


# ------------------------------------------------------------------------------
#  Command
# ------------------------------------------------------------------------------

def command(runs):
    start = time.monotonic()
    measured = measure(runs)
    heads = [f"{width:g} x {length:g} um" for width, length in SIZES]
    print("cap_cmim, fF/um2 (ngspice AC at 1 MHz)")
    print(f"{'corner':<8} {'section':<9} " + " ".join(f"{head:>15}" for head in heads))
    for corner, (section, values) in measured.items():
        print(f"{corner:<8} {section:<9} " + " ".join(f"{value * 1e15:>15.4f}"
                                                        for value in values))
    print(f"{len(measured)} runs, {time.monotonic() - start:.2f} s")
    return 0
