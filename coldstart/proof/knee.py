# ==============================================================================
#  knee.py -- knee frequency of each pump stage against ngspice
# ==============================================================================

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
import hashlib
import math
import time

import numpy as np

from ..schematic import pump
from ..schematic.xschem import GeneratorError
from . import cells, devices, stage_bench
from .bias import ProofError

MISS_RATIO  = 1.5
CORNERS     = ("tt", "ss_0c", "ff_70c")
STAGES      = (1, 2)
TABLE_FILE  = devices.TABLE_FILE
MISS_FILE   = devices.MISS_FILE
JUDGED_FILE = devices.JUDGED_FILE
GENERATOR   = "coldstart proof --knee"
JOBS        = 4                 # ngspice runs at once, one thread each

# ------------------------------------------------------------------------------
#  Sweeps
# ------------------------------------------------------------------------------

FULL_SPAN     = (10e3, 10e6)    # Hz
PER_DECADE    = 12
# short form: half-octave steps from the predicted knee, 1/16 to 1/5.7 for the
# line, 1/2 to 2 between, 8 to 16 for the plateau
SHORT_STEPS   = (-8, -7, -6, -5, -2, 0, 2, 6, 7, 8)
SHORT_CORNERS = ("tt",)


def full_sweep():
    low, high = FULL_SPAN
    count = round(PER_DECADE * math.log10(high / low))
    return [float(f"{low * 10 ** (step / PER_DECADE):.4g}") for step in range(count + 1)]


def short_sweep(predicted):
    return [float(f"{predicted * 2 ** (step / 2):.4g}") for step in SHORT_STEPS]


# ------------------------------------------------------------------------------
#  Reader
# ------------------------------------------------------------------------------
# The slow-clock line is fitted over the lowest points with an offset, which
# holds the stage's reverse leakage; the offset lies on both asymptotes, so
# the knee is where the line reaches the plateau, (plateau - offset) / slope.
# The plateau is the current at the highest frequency.

LINE_POINTS    = 4
LINE_SPREAD    = 0.01           # residual over the line's pumped current at its top point
PLATEAU_POINTS = 3
PLATEAU_SPREAD = 0.05           # of the highest-frequency current
MIN_POINTS     = LINE_POINTS + PLATEAU_POINTS + 1
DRIFT_LIMIT    = 0.1            # %, between the halves of the settled window


@dataclass(frozen=True)
class Reading:
    slope:   float              # A/Hz, charge per period
    offset:  float              # A
    plateau: float              # A
    knee:    float              # Hz


def checked_points(points):
    """Points as (frequency, current) pairs in ascending frequency."""
    pairs = []
    for point in points:
        try:
            frequency, current = (float(value) for value in point)
        except (TypeError, ValueError):
            raise ProofError(f"unparsed point {point!r}")
        if not (math.isfinite(frequency) and math.isfinite(current)) or frequency <= 0:
            raise ProofError(f"point {frequency:g} Hz, {current:g} A is not a measurement")
        pairs.append((frequency, current))
    pairs.sort()
    for (low, _), (high, _) in zip(pairs, pairs[1:]):
        if high <= low * (1 + 1e-9):
            raise ProofError(f"two points at {low:g} Hz")
    if len(pairs) < MIN_POINTS:
        raise ProofError(f"{len(pairs)} points, at least {MIN_POINTS} needed")
    return pairs


def read(points):
    """Reading of a sweep; a sweep that does not show both asymptotes fails."""
    pairs = checked_points(points)
    frequency = np.array([pair[0] for pair in pairs])
    current = np.array([pair[1] for pair in pairs])

    # slow-clock line
    low_f, low_i = frequency[:LINE_POINTS], current[:LINE_POINTS]
    slope, offset = np.polyfit(low_f, low_i, 1)
    if not slope > 0:
        raise ProofError(f"slow-clock line: slope {slope:g} A/Hz is not positive")
    residual = np.max(np.abs(low_i - (slope * low_f + offset))) / (slope * low_f[-1])
    if residual > LINE_SPREAD:
        raise ProofError(f"slow-clock line not reached: the lowest {LINE_POINTS} points lie "
                         f"{100 * residual:.2g}% off one line, above {100 * LINE_SPREAD:g}%")

    # fast-clock plateau
    top = current[-PLATEAU_POINTS:]
    plateau = float(current[-1])
    if not plateau > 0:
        raise ProofError(f"plateau: {plateau:g} A at {frequency[-1]:g} Hz")
    spread = (np.max(top) - np.min(top)) / plateau
    if spread > PLATEAU_SPREAD:
        raise ProofError(f"plateau not reached: the highest {PLATEAU_POINTS} points differ "
                         f"by {100 * spread:.2g}%, above {100 * PLATEAU_SPREAD:g}%")

    # the line must be read below the knee and the plateau above it
    knee = (plateau - offset) / slope
    if not low_f[-1] < knee < frequency[-PLATEAU_POINTS]:
        raise ProofError(f"knee {knee:.4g} Hz lies outside {low_f[-1]:.4g} to "
                         f"{frequency[-PLATEAU_POINTS]:.4g} Hz, between the line and the "
                         f"plateau points")
    return Reading(float(slope), float(offset), plateau, float(knee))


# ------------------------------------------------------------------------------
#  Points files
# ------------------------------------------------------------------------------

POINT_COLUMNS = ("frequency_hz", "iout_a", "drift_pct", "points", "seconds")


STAMP = "* bench: "


def stamp(cell):
    """Short digest of a stage cell and the bench constants that its points depend on."""
    text = cells.subcircuit(cell, "") + repr((stage_bench.RAILS[cell.number],
                                              stage_bench.PERIODS, stage_bench.WINDOW,
                                              stage_bench.EDGE, stage_bench.STEPS,
                                              stage_bench.VNEG))
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def read_stamp(path):
    """The bench digest of a points file; a file without one fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ProofError(f"cannot read {path}: {error.strerror}")
    found = [line[len(STAMP):].strip() for line in lines if line.startswith(STAMP)]
    if len(found) != 1:
        raise ProofError(f"{path}: no single bench digest line")
    return found[0]


def write_points(path, results, generator=GENERATOR, digest=None):
    lines = [f"* made by: {generator}"]
    if digest:
        lines.append(f"{STAMP}{digest}")
    lines.append(" ".join(POINT_COLUMNS))
    for frequency, values in sorted(results.items()):
        lines.append(f"{frequency:.6g} {values['iout_a']:.6g} {values['drift_pct']:.4g} "
                     f"{values.get('points', 0):.0f} {values.get('seconds', 0):.1f}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def read_points(path, frequencies):
    """(frequency, current) pairs of a points file; each of FREQUENCIES exactly once."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ProofError(f"cannot read {path}: {error.strerror}")
    rows = [line for line in lines if line.strip() and not line.startswith("*")]
    if not rows or rows[0].split() != list(POINT_COLUMNS):
        raise ProofError(f"{path}: no column line")

    found = {}
    for line in rows[1:]:
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(POINT_COLUMNS) or not all(map(math.isfinite, values)):
            raise ProofError(f"{path}: unparsed line '{line.strip()}'")
        frequency, current, drift = values[:3]
        if drift > DRIFT_LIMIT:
            raise ProofError(f"{path}: not settled at {frequency:g} Hz (drift {drift:g}%, "
                             f"above {DRIFT_LIMIT:g}%)")
        match = [planned for planned in frequencies
                 if math.isclose(planned, frequency, rel_tol=1e-5)]
        if not match:
            raise ProofError(f"{path}: {frequency:g} Hz is not in the sweep")
        if match[0] in found:
            raise ProofError(f"{path}: {frequency:g} Hz twice")
        found[match[0]] = current
    missing = [planned for planned in frequencies if planned not in found]
    if missing:
        raise ProofError(f"{path}: no point at {missing[0]:g} Hz")
    return sorted(found.items())


# ------------------------------------------------------------------------------
#  Rows and misses
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    stage:     int
    corner:    str
    predicted: float            # Hz, sized file
    reading:   Reading          # None where the reader refused the sweep
    reason:    str = ""

    @property
    def decided(self):
        return self.reading is not None

    @property
    def measured(self):
        return self.reading.knee if self.decided else None

    @property
    def ratio(self):
        return self.predicted / self.measured if self.decided else None

    @property
    def miss(self):
        """A ratio beyond MISS_RATIO, or no reading at all."""
        return not self.decided or not 1.0 / MISS_RATIO <= self.ratio <= MISS_RATIO

    @property
    def key(self):
        return f"proof:stage{self.stage}_{self.corner}:knee"


def lowest(knees):
    """Corner of the least knee, from {corner: knee}; a tie is no pick."""
    if not knees:
        raise ProofError("no corner to pick the lowest knee from")
    least = min(knees.values())
    corners = [corner for corner, knee in knees.items() if knee == least]
    if len(corners) > 1:
        raise ProofError(f"lowest knee shared by {' and '.join(sorted(corners))}")
    return corners[0]


def lowest_picks(rows):
    """(stage, corner by the model, corner by ngspice) where all corners were run; the
    ngspice corner is None while a corner is undecided."""
    picks = []
    for stage in sorted({row.stage for row in rows}):
        chosen = [row for row in rows if row.stage == stage]
        if {row.corner for row in chosen} >= set(CORNERS):
            chosen = [row for row in chosen if row.corner in CORNERS]
            measured = (lowest({row.corner: row.measured for row in chosen})
                        if all(row.decided for row in chosen) else None)
            picks.append((stage, lowest({row.corner: row.predicted for row in chosen}),
                          measured))
    return picks


def misses(rows):
    """Ratio misses and undecided readings, then lowest-knee misses."""
    keys = [row.key for row in rows if row.miss]
    keys += [f"proof:stage{stage}:lowest_knee" for stage, model, measured in lowest_picks(rows)
             if model != measured]
    return keys


def judged(rows):
    """Every key that the sweep could have missed."""
    return [row.key for row in rows] + [f"proof:stage{stage}:lowest_knee"
                                        for stage, _, _ in lowest_picks(rows)]


# ------------------------------------------------------------------------------
#  Report
# ------------------------------------------------------------------------------

def render(rows, title):
    lines = [title, "",
             f"{'stage':5s} {'corner':7s} {'predicted':>10s} {'slope':>9s} {'offset':>9s} "
             f"{'plateau':>9s} {'measured':>10s} {'ratio':>6s}"]
    for row in rows:
        reading = row.reading
        if not row.decided:
            lines.append(f"{row.stage:<5d} {row.corner:7s} {row.predicted / 1e3:6.1f} kHz "
                         f"{'undecided':>41s}  miss")
            continue
        flag = "  miss" if row.miss else ""
        lines.append(f"{row.stage:<5d} {row.corner:7s} {row.predicted / 1e3:6.1f} kHz "
                     f"{reading.slope * 1e12:5.2f} pC {reading.offset * 1e6:6.3f} uA "
                     f"{reading.plateau * 1e6:6.2f} uA {row.measured / 1e3:6.1f} kHz "
                     f"{row.ratio:6.2f}{flag}")
    lines += [f"undecided: stage {row.stage} at {row.corner}: {row.reason}"
              for row in rows if not row.decided]
    lines += ["", "slope: IOUT / f of the slow-clock line (charge per period); offset: its IOUT "
              "at 0 Hz",
              "measured: (plateau - offset) / slope; ratio: predicted over measured"]
    for stage, model, measured in lowest_picks(rows):
        note = "" if model == measured else " (differ)"
        lines.append(f"stage {stage}: lowest knee at {model} by the model, "
                     f"{measured or 'undecided'} by ngspice{note}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
#  Sweep
# ------------------------------------------------------------------------------

def predicted_knee(sized, stage, corner):
    predicted = sized.get("predicted")
    key = f"knee_stage{stage}_{corner}_hz"
    value = predicted.get(key) if isinstance(predicted, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise ProofError(f"sized file: no figure predicted.{key}")
    return float(value)


def plan(sized, short):
    """{(stage, corner): frequencies} of the full or the short sweep."""
    corners = SHORT_CORNERS if short else CORNERS
    cases = {}
    for corner in corners:
        for stage in STAGES:
            predicted = predicted_knee(sized, stage, corner)
            cases[stage, corner] = short_sweep(predicted) if short else full_sweep()
    return cases


@dataclass(frozen=True)
class Sweep:
    form:      str              # full or short
    rows:      list
    wall:      float            # s
    runs:      int
    points:    int              # accepted time points of every run


def run_point(job):
    cell, cell_path, corner, frequency, folder, pdk_root, kit = job
    start = time.monotonic()
    values = stage_bench.run(cell, cell_path, corner, frequency, folder, pdk_root, kit)
    values["seconds"] = time.monotonic() - start
    return values


def sweep(sized_path, limits, out, pdk_root, short=False, jobs=JOBS):
    """Sweep of every stage and corner; a failed run fails the sweep."""
    try:
        sized = pump.load_sized(sized_path)
    except GeneratorError as error:
        raise ProofError(str(error))
    cases = plan(sized, short)
    kit, corners = stage_bench.corners(limits)
    for _, corner in cases:
        if corner not in corners:
            raise ProofError(f"corner {corner} is not in {limits}")

    # cells
    out = Path(out)
    form = "short" if short else "full"
    stage_cells = {stage: cells.stage_cell(sized, stage) for stage in STAGES}
    paths = {stage: cells.write(cell, out / "cells").resolve()
             for stage, cell in stage_cells.items()}

    # one run a point
    runs = [(stage, corner, frequency)
            for (stage, corner), frequencies in cases.items() for frequency in frequencies]
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(run_point, (stage_cells[stage], paths[stage], corners[corner],
                                           frequency, out / "runs" / form
                                           / f"stage{stage}_{corner}" / f"{frequency:.6g}",
                                           pdk_root, kit))
                   for stage, corner, frequency in runs]
        try:
            results = [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    wall = time.monotonic() - start

    # points files, read back as any other sweep result
    by_case = {}
    for (stage, corner, frequency), values in zip(runs, results):
        by_case.setdefault((stage, corner), {})[frequency] = values
    paths = {case: write_points(out / "points" / form / f"stage{case[0]}_{case[1]}.txt",
                                by_case[case], digest=stamp(stage_cells[case[0]]))
             for case in cases}
    rows = [judge(paths[case], frequencies, predicted_knee(sized, *case), *case)
            for case, frequencies in cases.items()]
    points = int(sum(values.get("points", 0) for values in results))
    return Sweep(form, rows, wall, len(results), points)


def judge(path, frequencies, predicted, stage, corner):
    """Row of one points file; a sweep that the reader refuses is an undecided row."""
    try:
        reading = read(read_points(path, frequencies))
    except ProofError as error:
        return Row(stage, corner, predicted, None, str(error))
    return Row(stage, corner, predicted, reading)
