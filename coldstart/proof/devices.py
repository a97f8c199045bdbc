# ==============================================================================
#  devices.py -- model figures of each switch against ngspice
# ==============================================================================

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
import math

from .. import crosscheck, gmid, models
from ..gmid import sweep
from . import bench
from .bias import ProofError

MISS_RATIO  = 1.5
FIGURES     = ("vth_on", "ron", "vth_off", "ioff")
UNITS       = {"vth_on": "V", "ron": "Ohm", "vth_off": "V", "ioff": "A"}
MISS_FILE   = "misses.txt"
TABLE_FILE  = "table.txt"
JUDGED_FILE = "judged.txt"


@dataclass(frozen=True)
class Row:
    switch:   str
    corner:   str
    figure:   str
    model:    float             # continuous form, or (1) for a threshold
    measured: float             # ngspice
    paper:    float = None      # (2) or (3)
    form:     str = ""          # "(2)" or "(3)"
    table:    float = None      # gm/ID table lookup

    @property
    def ratio(self):
        return self.model / self.measured

    @property
    def miss(self):
        return not 1.0 / MISS_RATIO <= self.ratio <= MISS_RATIO

    @property
    def key(self):
        return f"proof:{self.switch}_{self.corner}:{self.figure}"


# ------------------------------------------------------------------------------
#  Prediction and measurement
# ------------------------------------------------------------------------------

PAPER_FORMS = {"strong": "(2)", "weak": "(3)"}


def table_on_resistance(table, switch):
    """VDS / (id_w W) of the table at the switch's on bias, length and finger width."""
    vgs, vds, vsb = switch.sense("on")
    try:
        current = table.lookup("id_w", vgs, vds, vsb, switch.length, switch.finger)
    except gmid.GmidError as error:
        raise ProofError(f"{switch.name}: {error}")
    if not current > 0:
        raise ProofError(f"{switch.name}: table current {current:g} A/um at the on bias")
    return vds / (current * switch.width)


def predict(switch, device, table):
    """Row fields of each figure, the measurement aside, from the fitted DEVICE in SI units."""
    width = switch.width * 1e-6
    vgs, vds, vsb = switch.sense("on")
    paper = device.on_resistance(vgs, vsb, width)
    vgs_off, vds_off, vsb_off = switch.sense("off")

    # The bench reads RON as VDS / ID at its 10 mV drop, which in weak
    # inversion is up to 1.2 times the small-signal value, so the continuous
    # form is read the same way.
    return {
        "vth_on":  {"model": device.threshold(vsb)},
        "ron":     {"model": vds / device.continuous_current(vgs, vds, vsb, width),
                    "paper": paper.value, "form": PAPER_FORMS[paper.form],
                    "table": table_on_resistance(table, switch)},
        "vth_off": {"model": device.threshold(vsb_off)},
        "ioff":    {"model": device.continuous_current(vgs_off, vds_off, vsb_off, width),
                    "paper": device.off_current(vgs_off, vds_off, vsb_off, width),
                    "form": "(3)"},
    }


def measure(switch, corner, process, temp, out, pdk_root, kit):
    """{figure: value} from the on and off benches of SWITCH at CORNER."""
    values = {}
    for state in ("on", "off"):
        values[state] = bench.run(switch, state, corner, process, temp,
                                  Path(out) / f"{switch.name}_{corner}_{state}", pdk_root, kit)
    return {
        "vth_on":  values["on"]["vth_v"],
        "ron":     switch.sense("on")[1] / values["on"]["id_a"],
        "vth_off": values["off"]["vth_v"],
        "ioff":    values["off"]["id_a"],
    }


def load_tables(switches, corners, kit_corners, folder):
    """{(model, corner): table}; a table swept at another temperature fails."""
    tables = {}
    for corner in corners:
        for model in sorted({switch.model for switch in switches}):
            try:
                table = gmid.load(model, corner, folder)
            except gmid.GmidError as error:
                raise ProofError(str(error))
            if not math.isclose(table.temp, kit_corners[corner][1], abs_tol=1e-6):
                raise ProofError(f"{model} table at {corner} was swept at {table.temp:g} C, "
                                 f"not {kit_corners[corner][1]:g} C")
            tables[model, corner] = table
    return tables


def fitted(switches, tables, report):
    """Fitted device per (model, corner, length, finger width)."""
    devices = {}
    for (model, corner), table in tables.items():
        sizes = sorted({(switch.length, switch.finger) for switch in switches
                        if switch.model == model})
        for length, finger in sizes:
            devices[model, corner, length, finger] = models.fit_device(table, length, finger,
                                                                       report)
    return devices


def prove(switches, corners, limits, tables, out, pdk_root, jobs=4, report=print):
    """Fitted devices, and rows of every figure of every switch at every corner."""
    kit, kit_corners = sweep.corners(limits)
    for corner in corners:
        if corner not in kit_corners:
            raise ProofError(f"corner {corner} is not in {limits}")
    loaded = load_tables(switches, corners, kit_corners, tables)
    devices = fitted(switches, loaded, report)

    cases = [(switch, corner) for corner in corners for switch in switches]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(measure, switch, corner, *kit_corners[corner], out, pdk_root, kit)
                   for switch, corner in cases]
        measured = [future.result() for future in futures]

    rows = []
    for (switch, corner), values in zip(cases, measured):
        device = devices[switch.model, corner, switch.length, switch.finger]
        predicted = predict(switch, device, loaded[switch.model, corner])
        for figure in FIGURES:
            rows.append(Row(switch.name, corner, figure, measured=values[figure],
                            **predicted[figure]))
    return devices, rows


# ------------------------------------------------------------------------------
#  Report
# ------------------------------------------------------------------------------

PREFIXES = ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"),
            (1e-9, "n"), (1e-12, "p"), (1e-15, "f"))


def engineering(value, unit):
    if unit == "V":
        return f"{value:.4f} V"
    for scale, prefix in PREFIXES:
        if abs(value) >= scale:
            return f"{value / scale:.3g} {prefix}{unit}"
    return f"{value:.3g} {unit}"


def worst_picks(rows):
    """(switch, label, corner by the model, corner by ngspice) for drive and leakage."""
    picks = []
    for switch in dict.fromkeys(row.switch for row in rows):
        for figure, pick, label in (("ron", models.slowest, "slowest"),
                                    ("ioff", models.leakiest, "leakiest")):
            chosen = [row for row in rows if row.switch == switch and row.figure == figure]
            picks.append((switch, label, pick({row.corner: row.model for row in chosen}),
                          pick({row.corner: row.measured for row in chosen})))
    return picks


def worst_lines(rows):
    """Slowest and leakiest corner of each switch, by the model and by ngspice."""
    lines = {}
    for switch, label, model, measured in worst_picks(rows):
        note = "" if model == measured else " (differ)"
        lines.setdefault(switch, []).append(
            f"{label} {model} by the model, {measured} by ngspice{note}")
    return [f"{switch}: " + ", ".join(picks) for switch, picks in lines.items()]


def render(devices, rows):
    lines = [device.line() for device in devices.values()] + [""]
    lines += [f"{'device':7s} {'corner':7s} {'figure':8s} {'continuous':>11s} {'paper':>11s} "
              f"{'form':4s} {'table':>11s} {'ngspice':>11s} {'ratio':>6s}"]
    for row in rows:
        unit = UNITS[row.figure]

        def column(value):
            return engineering(value, unit) if value is not None else ""

        flag = "  miss" if row.miss else ""
        lines.append(f"{row.switch:7s} {row.corner:7s} {row.figure:8s} "
                     f"{column(row.model):>11s} {column(row.paper):>11s} {row.form:4s} "
                     f"{column(row.table):>11s} {column(row.measured):>11s} "
                     f"{row.ratio:6.2f}{flag}")
    lines += ["", "ratio: continuous form, or (1) for VTH, over ngspice"]
    return "\n".join(lines)


def worst_misses(rows):
    """A switch whose slowest or leakiest corner the model places elsewhere."""
    return [f"proof:{switch}:{label}" for switch, label, model, measured in worst_picks(rows)
            if model != measured]


def misses(rows):
    """Ratio misses, then worst-corner misses."""
    return [row.key for row in rows if row.miss] + worst_misses(rows)


def judged(rows):
    """Every key that the run could have missed."""
    return [row.key for row in rows] + [f"proof:{switch}:{label}"
                                        for switch, label, _, _ in worst_picks(rows)]


def compare(keys, pending, scope=None):
    """Misses with no pending row, and pending proof rows that are no miss; with
    SCOPE, only the pending rows among its keys count."""
    pending = set(pending) if scope is None else set(pending) & set(scope)
    return sorted(set(keys) - pending), sorted(pending - set(keys))


def write(out, text, keys, scope=None):
    """Table, miss list and, with SCOPE, the judged keys under OUT, each through a
    temporary name."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    files = [(TABLE_FILE, text + "\n"), (MISS_FILE, "".join(f"{key}\n" for key in keys))]
    if scope is not None:
        files.append((JUDGED_FILE, "".join(f"{key}\n" for key in scope)))
    for name, content in files:
        partial = out / f"{name}.partial"
        partial.write_text(content)
        partial.replace(out / name)


def read_misses(out):
    path = Path(out) / MISS_FILE
    if not path.is_file():
        raise ProofError(f"no miss list {path}; run coldstart proof --models")
    keys = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    for key in keys:
        if not key.startswith("proof:"):
            raise ProofError(f"{path}: unparsed line {key}")
    return keys


def pending_keys(path):
    """The proof: rows of the project's list of open items."""
    try:
        keys = crosscheck.pending_keys(path)
    except crosscheck.CrosscheckError as error:
        raise ProofError(str(error))
    return sorted(key for key in keys if key.startswith("proof:"))
