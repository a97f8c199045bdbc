# ==============================================================================
#  pump.py -- sized pump figures against ngspice benches
# ==============================================================================

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
import copy
import math
import re

from .. import crosscheck, simulate, spice
from ..files import write_text
from ..schematic import pump as generator
from ..schematic.xschem import GeneratorError
from . import bench, devices, stage_bench
from .bias import Bias, ProofError, Switch

MISS_RATIO = 1.5
CORNERS    = ("tt", "ss_0c", "ff_70c")
MAIN       = ("stage1.switch_n", "stage1.switch_p", "stage2.switch_n", "stage2.switch_p")
SUPPLY     = ("input_switch", "output_switch")
DSCC       = ("stage1.dscc_p", "stage1.dscc_n", "stage2.dscc_p", "stage2.dscc_n")
STAGES     = ("stage1", "stage2")
MODELS     = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
GRID       = 0.01       # um, finger width step

# a quarter-width prediction is clearly below the 2 uA row when it clears it
# by a tenth of the row's limit
CLEAR_SHARE = 0.10
VOUT_ROW    = "pump_vout"

TABLE_FILE  = devices.TABLE_FILE
MISS_FILE   = devices.MISS_FILE
JUDGED_FILE = devices.JUDGED_FILE

# capacitor bench: the node steps from its delivery-phase voltage to its
# charge-phase voltage across the capacitor, the clock plate at 0 V
CAP_STEP   = 100e-9     # s, step start
CAP_RAMP   = 10e-9      # s
CAP_WINDOW = 60e-9      # s, from the step start

UNITS = {"ron": "Ohm", "off_share": "", "charge": "pC", "vce": "%", "vout": "mV"}


# ------------------------------------------------------------------------------
#  Rows
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    device:    str
    corner:    str
    figure:    str
    predicted: float
    measured:  float

    @property
    def ratio(self):
        return self.predicted / self.measured

    @property
    def miss(self):
        return not 1.0 / MISS_RATIO <= self.ratio <= MISS_RATIO

    @property
    def key(self):
        return f"proof:{label(self.device)}_{self.corner}:{self.figure}"


def label(device):
    return device.replace(".", "_")


# worst corner of each figure: the greatest RON and off share, the least VCE
WORST = {"ron": ("slowest", max), "off_share": ("leakiest", max), "vce": ("least_vce", min)}


def worst_picks(rows):
    """(device, label, corner by the model, corner by ngspice) where every corner was run."""
    picks = []
    for device in dict.fromkeys(row.device for row in rows):
        for figure, (name, pick) in WORST.items():
            chosen = [row for row in rows if row.device == device and row.figure == figure]
            if {row.corner for row in chosen} != set(CORNERS):
                continue
            by_model = pick(chosen, key=lambda row: row.predicted).corner
            by_spice = pick(chosen, key=lambda row: row.measured).corner
            picks.append((device, name, by_model, by_spice))
    return picks


def quarter_misses(rows, limit):
    """A quarter-width prediction that does not clear the 2 uA row's LIMIT (mV) by its share."""
    return [f"proof:{label(row.device)}_{row.corner}:not_clear_of_{limit:g}mv"
            for row in rows if row.figure == "vout"
            and not row.predicted <= limit * (1.0 - CLEAR_SHARE)]


def misses(rows, limit):
    keys = [row.key for row in rows if row.miss]
    keys += [f"proof:{label(device)}:{name}" for device, name, by_model, by_spice
             in worst_picks(rows) if by_model != by_spice]
    return keys + quarter_misses(rows, limit)


def judged(rows, limit):
    """Every key that the run could have missed."""
    keys = [row.key for row in rows]
    keys += [f"proof:{label(device)}:{name}" for device, name, _, _ in worst_picks(rows)]
    keys += [f"proof:{label(row.device)}_{row.corner}:not_clear_of_{limit:g}mv"
             for row in rows if row.figure == "vout"]
    return keys


# ------------------------------------------------------------------------------
#  Sized file
# ------------------------------------------------------------------------------

def load_sized(path):
    try:
        sized = generator.load_sized(path)
    except GeneratorError as error:
        raise ProofError(str(error))
    proof = sized.get("proof")
    if not isinstance(proof, dict):
        raise ProofError(f"{path}: no proof section; run coldstart size again")
    for key in ("switches", "dscc", "capacitors", "vce_rl500", "quarter_width"):
        if not isinstance(proof.get(key), dict):
            raise ProofError(f"{path}: proof section has no {key}")
    return sized


def figure(table, where, *keys):
    """A number of the sized file; a missing or non-finite one is an error."""
    value = table
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise ProofError(f"sized file: no {where}.{'.'.join(keys)}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ProofError(f"sized file: {where}.{'.'.join(keys)} is not a number")
    return float(value)


def size_of(sized, device):
    table = sized
    for part in device.split("."):
        table = table.get(part) if isinstance(table, dict) else None
    if not isinstance(table, dict) or table.get("model") not in MODELS:
        raise ProofError(f"sized file: no device {device}")
    return table


def terminals(entry, where):
    return Bias(*(figure(entry, where, node) for node in ("gate", "source", "drain", "bulk")),
                reason=where)


def switch(sized, device, on, off=None):
    size = size_of(sized, device)
    return Switch(label(device), MODELS[size["model"]], figure(size, device, "w"),
                  figure(size, device, "l"), int(figure(size, device, "ng")), on, off or on)


# ------------------------------------------------------------------------------
#  Quarter-width netlist
# ------------------------------------------------------------------------------

def quartered(sized):
    """The sized file with the main-stage switches at a quarter width, fingers kept."""
    cut = copy.deepcopy(sized)
    for name in MAIN:
        stage, role = name.split(".")
        size = cut[stage][role]
        finger = round(size["w"] / 4.0 / size["ng"] / GRID) * GRID
        if finger < GRID:
            raise ProofError(f"{name}: a quarter of {size['w']:g} um leaves no finger")
        size["w"] = round(finger * size["ng"], 2)
    return cut


def netlist_text(sized, title):
    """Plain subcircuit of cp_dbb from a sized file, as the schematic holds it."""
    try:
        cell = generator.cp_dbb(sized)
    except GeneratorError as error:
        raise ProofError(str(error))
    lines = [f"* {title}", f".subckt {cell.name} {' '.join(cell.ports)}"]
    lines += [generator.spice_line(device) for device in cell.devices]
    return "\n".join(lines + [f".ends {cell.name}", ""])


def with_swing(deck, swing, folder):
    """The deck with its clock swing parameter set to SWING, in FOLDER."""
    text = Path(deck).read_text()
    pattern = re.compile(r"^\.param swing = 1$", re.M)
    if len(pattern.findall(text)) != 1:
        raise ProofError(f"{deck}: no single '.param swing = 1' line")
    path = Path(folder) / Path(deck).name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(pattern.sub(f".param swing = {swing:g}", text))
    return path


# ------------------------------------------------------------------------------
#  Capacitor bench
# ------------------------------------------------------------------------------

def capacitor_deck(sized, stage, v_high, v_low, header):
    """One flying node's MOS capacitors and cmim units stepped from V_HIGH to V_LOW."""
    cap = sized[stage]["capacitor"]
    construction = cap.get("construction")
    if construction == "nmos":
        nets = "clk n clk clk"
    elif construction == "pmos":
        nets = "n clk n n"
    else:
        raise ProofError(f"{stage}: no capacitor bench for construction {construction}")
    model = "sg13_lv_nmos" if construction == "nmos" else "sg13_lv_pmos"
    width = figure(cap, f"{stage}.capacitor", "finger_w") * figure(cap, f"{stage}.capacitor", "ng")
    lines = [f"* flying capacitor of {stage}, charge between its phase voltages",
             header.rstrip("\n"), "",
             f"VN n 0 pwl(0 {v_high:g} {CAP_STEP:g} {v_high:g} {CAP_STEP + CAP_RAMP:g} {v_low:g})",
             "VCLK clk 0 0"]
    for unit in range(1, int(figure(cap, f"{stage}.capacitor", "count")) + 1):
        lines.append(f"XM{unit} {nets} {model} w={width:g}u l={cap['l']:g}u "
                     f"ng={int(cap['ng'])} m=1")
    mim = cap.get("mim")
    if mim:
        for unit in range(1, int(figure(mim, f"{stage}.capacitor.mim", "count")) + 1):
            lines.append(f"XC{unit} n clk cap_cmim w={mim['w']:g}u l={mim['l']:g}u m=1")
    end = CAP_STEP + CAP_WINDOW
    lines += ["", ".control",
              f"tran {CAP_RAMP / 100:g} {end + CAP_RAMP:g} 0 {CAP_RAMP / 10:g}",
              f"meas tran q_step integ i(VN) from={CAP_STEP:g} to={end:g}",
              f"meas tran i_before find i(VN) at={CAP_STEP:g}",
              f"meas tran i_after find i(VN) at={end:g}",
              # gate current taken out as the mean of its two ends
              f"let charge_pc = -(q_step - 0.5 * (i_before + i_after) * {CAP_WINDOW:g}) * 1e12",
              "print charge_pc", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
#  Benches
# ------------------------------------------------------------------------------

class Runner:
    """Corners, kit and folders of one proof run."""

    def __init__(self, config, limits, out, pdk_root):
        try:
            _, specs, decks = crosscheck.load_config(config)
        except crosscheck.CrosscheckError as error:
            raise ProofError(str(error))
        self.kit, self.corners = stage_bench.corners(limits)
        self.decks    = decks
        self.out      = Path(out)
        self.pdk_root = pdk_root
        rows = [spec for spec in specs if spec.get("name") == VOUT_ROW]
        if len(rows) != 1 or "min" not in rows[0]:
            raise ProofError(f"{config}: no row {VOUT_ROW} with a min")
        self.vout_limit = float(rows[0]["min"])

    def corner(self, name):
        if name not in self.corners:
            raise ProofError(f"no corner {name} in the limits file")
        return self.corners[name]

    def device(self, switch, state, corner):
        where = self.corner(corner)
        return bench.run(switch, state, corner, where["process"], where["temp"],
                         self.out / "devices" / f"{switch.name}_{corner}_{state}",
                         self.pdk_root, self.kit)["id_a"]

    def capacitor(self, sized, stage, corner, v_high, v_low):
        try:
            header = simulate.header(self.corner(corner), self.pdk_root)
            values = spice.run(capacitor_deck(sized, stage, v_high, v_low, header),
                               self.out / "capacitors" / f"{stage}_{corner}", self.pdk_root,
                               self.kit)
        except (simulate.SimulateError, spice.SpiceError) as error:
            raise ProofError(str(error))
        if "charge_pc" not in values or not math.isfinite(values["charge_pc"]):
            raise ProofError(f"capacitor bench of {stage} at {corner} printed no charge_pc")
        return values["charge_pc"]

    def bench(self, name, netlist, corner, folder, figure_name, swing=None):
        if name not in self.decks:
            raise ProofError(f"no bench {name} in the configuration")
        deck = self.decks[name]
        if swing is not None:
            deck = with_swing(deck, swing, self.out / "decks" / f"swing_{swing:g}")
        try:
            values = simulate.run(deck, netlist, self.out / folder, self.corner(corner),
                                  self.pdk_root)
        except simulate.SimulateError as error:
            raise ProofError(str(error))
        if figure_name not in values:
            raise ProofError(f"{name} at {corner} printed no {figure_name}")
        return values[figure_name]


def cases(sized, corners):
    """(kind, device, corner, job arguments) of every bench of the proof."""
    proof = sized["proof"]
    found = []
    for corner in corners:
        for device in MAIN + SUPPLY:
            entry = proof["switches"].get(device, {}).get(corner)
            if not isinstance(entry, dict):
                raise ProofError(f"sized file: no proof bias of {device} at {corner}")
            found.append(("ron", device, corner, entry))
        for device in DSCC:
            entry = proof["dscc"].get(device, {}).get(corner)
            if not isinstance(entry, dict):
                raise ProofError(f"sized file: no proof bias of {device} at {corner}")
            found.append(("off_share", device, corner, entry))
        for stage in STAGES:
            entry = proof["capacitors"].get(stage, {}).get(corner)
            if not isinstance(entry, dict):
                raise ProofError(f"sized file: no capacitor voltages of {stage} at {corner}")
            found.append(("charge", f"{stage}.capacitor", corner, entry))
        entry = proof["vce_rl500"].get(corner)
        if not isinstance(entry, dict):
            raise ProofError(f"sized file: no rl500 VCE at {corner}")
        found.append(("vce", "cp_dbb", corner, entry))
    return found


def measure(runner, sized, kind, device, corner, entry, netlist):
    """(predicted, measured) of one case."""
    if kind == "ron":
        on = terminals(entry.get("on"), f"{device}.{corner}.on")
        current = runner.device(switch(sized, device, on), "on", corner)
        return figure(entry, device, "ron_ohm"), abs(on.drain - on.source) / current
    if kind == "off_share":
        on = terminals(entry.get("on"), f"{device}.{corner}.on")
        off = terminals(entry.get("off"), f"{device}.{corner}.off")
        part = switch(sized, device, on, off)
        share = runner.device(part, "off", corner) / runner.device(part, "on", corner)
        return figure(entry, device, "off_share"), share
    if kind == "charge":
        stage = device.split(".")[0]
        charge = runner.capacitor(sized, stage, corner, figure(entry, stage, "v_high"),
                                  figure(entry, stage, "v_low"))
        return figure(entry, stage, "charge_pc"), charge
    if kind == "vce":
        return (figure(entry, "vce_rl500", "vce_pct"),
                runner.bench("pump_rl500", netlist, corner, f"rl500_{corner}", "vce_pct"))
    raise ProofError(f"unknown proof case {kind}")


def quarter_rows(runner, sized, out):
    """VOUT at the slowest corner with quarter-width main switches, at both swings."""
    rows = []
    path = Path(out) / "cp_dbb_quarter.spice"
    write_text(path, netlist_text(quartered(sized),
                                  "cp_dbb with quarter-width main switches, for the proof"))
    for corner, entry in sized["proof"]["quarter_width"].items():
        swings = entry.get("swing", {})
        for name, key in (("bench", "vout_bench_swing_v"), ("sizing", "vout_sizing_swing_v")):
            swing = figure(swings, "quarter_width.swing", name)
            predicted = figure(entry, "quarter_width", key) * 1000.0
            measured = runner.bench("pump_load2u", path, corner, f"quarter_{name}", "vout_mv",
                                    swing=swing)
            rows.append(Row(f"cp_dbb_quarter_swing{round(swing * 100):d}", corner, "vout",
                            predicted, measured))
    return rows


def prove(sized_path, config, limits, out, pdk_root, corners=CORNERS, jobs=4,
          netlist="build/netlist/cp_dbb.spice"):
    """Rows of every figure of the pump proof, and the 2 uA row's limit in mV."""
    sized = load_sized(sized_path)
    runner = Runner(config, limits, out, pdk_root)
    for corner in corners:
        runner.corner(corner)
    if not Path(netlist).is_file():
        raise ProofError(f"no netlist {netlist}")

    jobs_list = cases(sized, corners)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(measure, runner, sized, kind, device, corner, entry, netlist)
                   for kind, device, corner, entry in jobs_list]
        futures.append(pool.submit(quarter_rows, runner, sized, out))
        results = [future.result() for future in futures]

    rows = [Row(device, corner, kind, *values)
            for (kind, device, corner, _), values in zip(jobs_list, results[:-1])]
    return rows + results[-1], runner.vout_limit


# ------------------------------------------------------------------------------
#  Report
# ------------------------------------------------------------------------------

def number(value, unit):
    if unit == "Ohm":
        return f"{value:.4g} Ohm"
    if unit == "":
        return f"{value:.3g}"
    return f"{value:.4g} {unit}"


def render(rows, limit):
    lines = [f"{'device':26s} {'corner':7s} {'figure':10s} {'predicted':>13s} "
             f"{'ngspice':>13s} {'ratio':>6s}"]
    for row in rows:
        unit = UNITS[row.figure]
        flag = "  miss" if row.miss else ""
        lines.append(f"{row.device:26s} {row.corner:7s} {row.figure:10s} "
                     f"{number(row.predicted, unit):>13s} {number(row.measured, unit):>13s} "
                     f"{row.ratio:6.2f}{flag}")
    lines.append("")
    for device, name, by_model, by_spice in worst_picks(rows):
        note = "" if by_model == by_spice else " (differ)"
        lines.append(f"{device}: {name} {by_model} by the model, {by_spice} by ngspice{note}")
    for row in rows:
        if row.figure == "vout":
            clear = limit * (1.0 - CLEAR_SHARE)
            verdict = "clearly below" if row.predicted <= clear else "not clearly below"
            lines.append(f"{row.device} at {row.corner}: predicted {row.predicted:.1f} mV is "
                         f"{verdict} the {limit:g} mV row (at most {clear:g} mV)")
    lines += ["", "ratio: predicted over ngspice; miss beyond "
              f"{MISS_RATIO:g} either way"]
    return "\n".join(lines)


def read_keys(out, name):
    path = Path(out) / name
    if not path.is_file():
        raise ProofError(f"no {path}; run coldstart proof --pump")
    keys = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    for key in keys:
        if not key.startswith("proof:") or len(key.split(":")) != 3:
            raise ProofError(f"{path}: unparsed line {key}")
    return keys


def compare(missed, scope, pending):
    """Misses with no pending row, and pending rows in SCOPE that are no miss."""
    inside = set(pending) & set(scope)
    return sorted(set(missed) - set(pending)), sorted(inside - set(missed))
