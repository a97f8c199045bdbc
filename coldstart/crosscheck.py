# ==============================================================================
#  crosscheck.py -- stage rows on the netlist with isolbox junctions
# ==============================================================================

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
import csv
import os

from . import budget, simulate
from .files import read_toml

PENDING_PREFIX = "test:isolbox:"


class CrosscheckError(Exception):
    pass


@dataclass
class Row:
    name:    str
    bench:   str
    figure:  str
    minimum: float = None
    maximum: float = None
    corners: tuple = None      # names of the corners the row holds at, None for all

    def at(self, corners):
        """Names of CORNERS that the row holds at."""
        names = [corner["name"] for corner in corners]
        if self.corners is None:
            return names
        missing = [name for name in self.corners if name not in names]
        if missing:
            raise CrosscheckError(f"row {self.name} names corners {' '.join(missing)} that "
                                  f"the configuration does not hold")
        return [name for name in names if name in self.corners]

    def holds(self, value):
        if self.minimum is not None and value < self.minimum:
            return False
        if self.maximum is not None and value > self.maximum:
            return False
        return True

    def worst(self, values):
        """Corner and value furthest on the failing side."""
        if not values:
            raise CrosscheckError(f"row {self.name} has no value")
        if self.maximum is not None:
            return max(values.items(), key=lambda item: item[1])
        return min(values.items(), key=lambda item: item[1])

    def limit(self):
        parts = []
        if self.minimum is not None:
            parts.append(f">= {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"<= {self.maximum:g}")
        return " ".join(parts)


# ------------------------------------------------------------------------------
#  Inputs
# ------------------------------------------------------------------------------

def load_config(path):
    """Corners, rows and decks of a signoff configuration and its includes."""
    config = read_toml(path, CrosscheckError)
    corners, specs = [], list(config.get("spec", []))
    decks = {bench["name"]: bench["deck"] for bench in config.get("bench", []) if "deck" in bench}
    includes = config.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        part = read_toml(included, CrosscheckError)
        corners += part.get("corner", [])
        specs += part.get("spec", [])
    corners += config.get("corner", [])
    if not corners:
        raise CrosscheckError(f"{path}: no corner")
    return corners, specs, decks


def rows_of(specs, benches):
    """Rows whose figure one of BENCHES prints, at every corner."""
    rows = []
    for spec in specs:
        bench, _, figure = spec.get("figure", "").partition(".")
        if bench not in benches:
            continue
        if spec.get("samples") or spec.get("at") or spec.get("stretch"):
            raise CrosscheckError(f"row {spec['name']}: only plain corner rows are cross-checked")
        if "min" not in spec and "max" not in spec:
            raise CrosscheckError(f"row {spec['name']} has no limit")
        corners = spec.get("corners")
        if corners is not None and (not isinstance(corners, list) or not corners):
            raise CrosscheckError(f"row {spec['name']}: corners must be a list of names")
        rows.append(Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"),
                        None if corners is None else tuple(corners)))
    if not rows:
        raise CrosscheckError(f"no row on the benches {' '.join(benches)}")
    return rows


def signoff_values(path):
    """Row -> corner -> value from signoff's values.csv."""
    values, netlists = {}, {}
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise CrosscheckError(f"{path}: no row, where and value columns")
            for record in reader:
                row, where = record["row"], record["where"]
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise CrosscheckError(f"{path}: unparsed value '{record['value']}' of {row}")

                # refuse a row given twice (on the schematic and the layout, say), so that
                # neither value silently hides the other
                netlist = record.get("netlist") or "no netlist"
                if where in values.get(row, {}):
                    raise CrosscheckError(f"{path}: row {row} at {where} appears twice "
                                          f"({netlists[(row, where)]} and {netlist})")
                values.setdefault(row, {})[where] = value
                netlists[(row, where)] = netlist
    except OSError as error:
        raise CrosscheckError(f"cannot read {path}: {error}")
    return values


def check_reference(rows, corners, reference):
    """Fail before any run when signoff's values lack a figure of ROWS."""
    for row in rows:
        for corner in row.at(corners):
            if corner not in reference.get(row.name, {}):
                raise CrosscheckError(f"row {row.name}: signoff gave no value at {corner}")


def pending_keys(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CrosscheckError(f"cannot read {path}: {error}")
    return {line.split()[0] for line in lines if line.strip() and not line.lstrip().startswith("#")}


# ------------------------------------------------------------------------------
#  Judgement
# ------------------------------------------------------------------------------

def judge(rows, corners, measured, reference, pending):
    """Table lines and failures. measured and reference: row -> corner -> value."""
    check_reference(rows, corners, reference)
    lines, failures = [], []
    lines.append(f"{'row':28s} {'limit':>10s} {'signoff':>20s} {'isolbox':>20s}  status")
    listed = set()
    for row in rows:
        names = row.at(corners)
        ours = measured.get(row.name, {})
        theirs = reference.get(row.name, {})
        for corner in names:
            if corner not in ours:
                raise CrosscheckError(f"row {row.name}: no value at {corner} on the isolbox netlist")
        met_ours = all(row.holds(ours[corner]) for corner in names)
        met_theirs = all(row.holds(theirs[corner]) for corner in names)
        where_ours, worst_ours = row.worst({corner: ours[corner] for corner in names})
        where_theirs, worst_theirs = row.worst({corner: theirs[corner] for corner in names})

        key = PENDING_PREFIX + row.name
        if met_theirs and not met_ours:
            if key in pending:
                status = "missed with the junctions (listed)"
                listed.add(key)
            else:
                status = "missed with the junctions"
                failures.append(f"{row.name}: met on signoff's netlist, missed with the "
                                f"isolbox junctions ({worst_ours:g} at {where_ours})")
        else:
            status = "met" if met_ours else "missed on both"
        lines.append(f"{row.name:28s} {row.limit():>10s} "
                     f"{worst_theirs:>11.4g} {where_theirs:>8s} "
                     f"{worst_ours:>11.4g} {where_ours:>8s}  {status}")

    # a row of benches that this run does not cover is judged by its own run
    names = {PENDING_PREFIX + row.name for row in rows}
    for key in sorted(pending):
        if key in names and key not in listed:
            failures.append(f"nothing fails under the pending row {key}: remove the row")
    return lines, failures


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

def largest_first(jobs, decks):
    """JOBS (bench, corner) with the most time steps first, so no long run starts last."""
    def steps(job):
        bench, corner = job
        try:
            count, periods = budget.read_deck(decks[bench])
        except budget.BudgetError as error:
            raise CrosscheckError(f"deck of {bench}: {error}")
        if count == budget.DC:
            return 0
        temperature = round(float(corner["temp"]))
        if temperature not in periods:
            raise CrosscheckError(f"deck of {bench} has no length at {corner['temp']} C")
        return count * periods[temperature]

    return sorted(jobs, key=steps, reverse=True)


def measure(rows, corners, decks, netlist, folder, pdk_root):
    """Run every bench at every corner, one ngspice thread each."""
    jobs = [(bench, corner) for bench in sorted({row.bench for row in rows}) for corner in corners]
    for bench, _ in jobs:
        if bench not in decks:
            raise CrosscheckError(f"no deck for bench {bench}")
    jobs = largest_first(jobs, decks)

    def one(job):
        bench, corner = job
        return simulate.run(decks[bench], netlist, Path(folder) / bench / corner["name"],
                            corner, pdk_root)

    # the affinity mask, not cpu_count, holds the cores that taskset or CI leave to the run
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        results = dict(zip([(bench, corner["name"]) for bench, corner in jobs],
                           pool.map(one, jobs)))

    measured = {}
    for row in rows:
        for corner in (corner for corner in corners if corner["name"] in row.at(corners)):
            values = results[(row.bench, corner["name"])]
            if row.figure not in values:
                raise CrosscheckError(f"bench {row.bench} printed no {row.figure} at {corner['name']}")
            measured.setdefault(row.name, {})[corner["name"]] = values[row.figure]
    return measured
