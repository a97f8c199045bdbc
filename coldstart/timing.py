# ==============================================================================
#  timing.py -- seconds per ngspice time point of bench runs
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path
import re


class TimingError(Exception):
    pass


@dataclass
class RunCost:
    corner:  str
    points:  int
    seconds: float

    @property
    def per_point_ms(self):
        return 1000.0 * self.seconds / self.points


# ------------------------------------------------------------------------------
#  Log parsing
# ------------------------------------------------------------------------------

PATTERNS = {
    "seconds": re.compile(r"^Transient analysis time\s*=\s*(\S+)\s*$", re.M),
    "points":  re.compile(r"^Accepted timepoints\s*=\s*(\S+)\s*$", re.M),
}


def read_log(path, corner):
    """Run cost from the rusage lines of one ngspice log."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise TimingError(f"cannot read {path}: {error}")

    values = {}
    for key, pattern in PATTERNS.items():
        found = pattern.findall(text)
        if len(found) != 1:
            raise TimingError(f"{path}: {len(found)} '{key}' lines, expected one")
        try:
            values[key] = float(found[0])
        except ValueError:
            raise TimingError(f"{path}: unparsed {key} '{found[0]}'")

    points = values["points"]
    if points < 1 or points != int(points):
        raise TimingError(f"{path}: {points} accepted time points")
    if values["seconds"] <= 0:
        raise TimingError(f"{path}: analysis time {values['seconds']} s")
    return RunCost(corner, int(points), values["seconds"])


def read_bench(folder, corners):
    """One run cost a corner from FOLDER/CORNER/run.log."""
    if not corners:
        raise TimingError("no corner given")
    return [read_log(Path(folder) / corner / "run.log", corner) for corner in corners]


def slowest(costs):
    """The run with the most seconds per time point."""
    if not costs:
        raise TimingError("no run to compare")
    return max(costs, key=lambda cost: cost.per_point_ms)


# ------------------------------------------------------------------------------
#  Report
# ------------------------------------------------------------------------------

def table(costs):
    lines = [f"{'corner':8s} {'points':>8s} {'seconds':>9s} {'ms/point':>9s}"]
    for cost in costs:
        lines.append(f"{cost.corner:8s} {cost.points:8d} {cost.seconds:9.2f} "
                     f"{cost.per_point_ms:9.3f}")
    worst = slowest(costs)
    lines.append(f"slowest: {worst.corner}, {worst.per_point_ms:.3f} ms a point")
    return "\n".join(lines)
