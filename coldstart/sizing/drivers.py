# ==============================================================================
#  drivers.py -- clk_drv sized from the pump's own edge current
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path
import math
import re

from ..files import read_toml
from .design import GRID, KIT, SizingError, _Reader

NMOS, PMOS = "nmos", "pmos"
MODELS     = {NMOS: "sg13_lv_nmos", PMOS: "sg13_lv_pmos"}
SIZED      = {"switch": PMOS, "pull_up": PMOS, "pull_down": NMOS, "pre_p": PMOS, "pre_n": NMOS}
FIXED      = {"en_p": PMOS, "en_n": NMOS, "gate_p": PMOS, "gate_n": NMOS, "feed": PMOS,
              "hold_p": PMOS, "hold_n": NMOS, "nor_p": PMOS, "nor_n": NMOS, "inv_p": PMOS,
              "inv_n": NMOS, "sense_p": PMOS, "sense_n": NMOS, "nand_p": PMOS, "nand_n": NMOS,
              "shift_p": PMOS, "shift_n": NMOS, "buf1_p": PMOS, "buf1_n": NMOS,
              "buf2_p": PMOS, "buf2_n": NMOS, "clamp": NMOS, "footer": NMOS}
W_MIN      = 0.15     # um, narrowest device of the kit
PRE_SHARE  = 4        # the pre-driver moves the last stage's gates in a quarter of the edge
RON_VDS    = 0.010    # V, where the last stage's resistance is read

# Devices that hold VIN across them while EN is low (clocks parked at 0 V, ENI
# low, VDRV discharged): role, how many, and the depth of a series stack, which
# is taken as one device of that many times the length.
# The supply switch and the two pull-ups are in series through the floating
# driver rail, so that path passes no more than the less leaky of the two.
# The first buffers and the pre-drivers pull down through the footer, which is
# off then, so they count as the footer alone.
EN_LOW_OFF = (("en_n", 1, 2), ("gate_n", 1, 2), ("hold_p", 1, 1),
              ("nor_p", 1, 2), ("inv_n", 1, 2), ("sense_p", 2, 2), ("nand_n", 2, 2),
              ("shift_p", 2, 1), ("buf2_p", 2, 1), ("footer", 1, 2))
RAIL_PATH  = (("switch", 1, 1), ("pull_up", 2, 1))

EDGE_FIGURES = ("peak_ua", "edge_pc", "cycle_pc", "fclk_khz")

# The edge run keeps the clock periods that the drivers were sized with. At
# 100 periods at ff_70c its edge charge read 0.12% higher and moved the
# pull-up from 60.2 um to 60.27 um.
EDGE_PERIODS = {0: 60, 27: 120, 70: 200}


@dataclass(frozen=True)
class Config:
    l:             float    # um, sized devices
    finger_max:    float    # um
    edge:          float    # the clock edge is the period over this at the slowest clock
    switch_drop:   float    # V, supply switch at the edge peak
    switch_nwell:  float    # V, switch n-well under its source while EN is high
    share:         float    # A, EN-low current of the drivers at the leakiest corner
    fixed:         dict     # role -> Size
    start_cap:     object   # Mim
    reasons:       dict


@dataclass(frozen=True)
class Edge:
    """CLK source current of the pump with bench clocks at the slowest clock."""
    peak:      float    # A
    edge:      float    # C, during one rising edge
    cycle:     float    # C, drawn over one period
    frequency: float    # Hz


# ------------------------------------------------------------------------------
#  Design file
# ------------------------------------------------------------------------------

def load(path, finger_max):
    """The [drivers] table of a design file."""
    data = read_toml(path, SizingError, "design file ")
    read = _Reader(path)
    if data.get("kit") != KIT:
        read.fail(f"kit is {data.get('kit')!r}, not {KIT}")
    table = read.table(data, "drivers")
    fixed_table = read.table(table, "drivers.fixed")
    fixed = {role: read.size(fixed_table, f"drivers.fixed.{role}", finger_max) for role in FIXED}
    config = Config(
        l=read.on_grid("drivers.l", read.number(table, "drivers", "l")),
        finger_max=finger_max,
        edge=read.number(table, "drivers", "edge"),
        switch_drop=read.number(table, "drivers", "switch_drop"),
        switch_nwell=read.number(table, "drivers", "switch_nwell", positive=False),
        share=read.number(table, "drivers", "share"),
        fixed=fixed,
        start_cap=read.mim(table, "drivers.start_cap"),
        reasons={**{f"drivers.{role}": size.reason for role, size in fixed.items()},
                 "drivers.start_cap": table["start_cap"]["reason"],
                 "drivers": read.text(table, "drivers", "reason")})
    if config.edge < 2:
        read.fail(f"drivers.edge = {config.edge:g}: an edge longer than half a period")
    return config


# ------------------------------------------------------------------------------
#  Edge run
# ------------------------------------------------------------------------------

def edge_lines(edge_share):
    """Control lines that print the CLK source's peak, edge and cycle charge."""
    return [
        "* CLK source current into the pump over the last period of the window;",
        "* CLK rises at each whole period, so the last rising edge starts one",
        "* period before the end",
        "let iclk = -i(vclk)",
        "meas tran peak max iclk from=window to=finish",
        "let rise_at = finish - period",
        f"let rise_end = rise_at + period / {edge_share:g}",
        "meas tran edge_q integ iclk from=rise_at to=rise_end",
        "let drawn = iclk * (iclk gt 0)",
        "meas tran cycle_q integ drawn from=rise_at to=finish",
        "let peak_ua = 1e6 * peak",
        "let edge_pc = 1e12 * edge_q",
        "let cycle_pc = 1e12 * cycle_q",
        *[f'echo "{name} = $&{name}"' for name in EDGE_FIGURES[:3]],
        ""]


def edge_deck(deck, edge_share):
    """The bench-clock 2 uA deck with the edge figures before its run cost."""
    marker = "* run cost, read by coldstart timing"
    if deck.count(marker) != 1:
        raise SizingError("edge run: the 2 uA deck has no run-cost line")
    return deck.replace(marker, "\n".join(edge_lines(edge_share)) + marker)


def read_edge(values):
    """Edge figures of one run; a missing or unphysical one is an error."""
    for name in EDGE_FIGURES:
        if name not in values:
            raise SizingError(f"edge run printed no {name}")
        if not math.isfinite(values[name]):
            raise SizingError(f"edge run: {name} is not finite")
    edge = Edge(values["peak_ua"] * 1e-6, values["edge_pc"] * 1e-12, values["cycle_pc"] * 1e-12,
                values["fclk_khz"] * 1e3)
    if not (edge.peak > 0 and edge.edge > 0 and edge.cycle >= edge.edge and edge.frequency > 0):
        raise SizingError(f"edge run: peak {values['peak_ua']:g} uA, edge {values['edge_pc']:g} pC "
                          f"and cycle {values['cycle_pc']:g} pC are no clock load")
    return edge


def edge_run(data, limits, corner, edge_share, folder, pdk_root):
    """Run cp_dbb with bench clocks and 2 uA at CORNER on its isolbox netlist."""
    from .. import simulate
    from ..benches import pump as benches
    from ..schematic import pump as schematic

    corners = {item["name"]: item for item in read_toml(limits, SizingError).get("corner", [])}
    if corner not in corners:
        raise SizingError(f"{limits}: no corner {corner}")
    cell = schematic.cp_dbb(data)
    folder = Path(folder) / corner
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cp_dbb_isolbox.spice"
    schematic.isolbox_netlist(cell, netlist, "coldstart size (edge run)")
    temp = float(corners[corner]["temp"])
    text = benches.deck("pump_load2u", {temp: data["clock_hz"][corner]},
                        schematic.junctions(cell), schematic.margins(cell),
                        periods=EDGE_PERIODS,
                        generator="coldstart size (edge run)")
    deck = folder / "edge.spice"
    deck.write_text(edge_deck(text, edge_share))
    try:
        values = simulate.run(deck, netlist, folder / "run", corners[corner], pdk_root)
    except simulate.SimulateError as error:
        raise SizingError(f"edge run at {corner}: {error}")
    return read_edge(values)


def edge_runs(data, limits, corners, edge_share, folder, pdk_root):
    """{corner: Edge}, one ngspice thread a corner."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        found = pool.map(lambda corner: edge_run(data, limits, corner, edge_share, folder,
                                                 pdk_root), corners)
        return dict(zip(corners, found))


# ------------------------------------------------------------------------------
#  Sizing
# ------------------------------------------------------------------------------

def up_to_grid(width, finger_max):
    """Width rounded up to the grid in whole fingers of at most FINGER_MAX."""
    width = max(width, W_MIN)
    ng = max(1, math.ceil(width / finger_max - 1e-9))
    finger = math.ceil(width / ng / GRID - 1e-9) * GRID
    return round(finger * ng, 4), ng


def per_um(table, vgs, vds, vsb, l, finger):
    """Drain current per um of width from a gm/ID table, fingers held in its range."""
    wf = min(max(finger, table.axes["wf"][0]), table.axes["wf"][-1])
    try:
        return table.lookup("id_w", vgs, vds, vsb, l, wf)
    except Exception as error:          # GmidError from the table
        raise SizingError(f"{table.device} {table.corner}: {error}")


def gate_per_um(table, vgs, vds, l, finger):
    wf = min(max(finger, table.axes["wf"][0]), table.axes["wf"][-1])
    try:
        return table.lookup("cgg", vgs, vds, 0.0, l, wf)
    except Exception as error:
        raise SizingError(f"{table.device} {table.corner}: {error}")


def drop_at(table, current, width, ng, vgs, vsb, l, vin):
    """VDS at which WIDTH passes CURRENT; linear below the table's 10 mV, beyond VIN an error."""
    finger = width / ng
    lowest = per_um(table, vgs, 0.01, vsb, l, finger) * width
    if lowest >= current:
        return 0.01 * current / lowest
    if per_um(table, vgs, vin, vsb, l, finger) * width < current:
        raise SizingError(f"a {width:g} um switch cannot pass {current * 1e6:.1f} uA below "
                          f"{vin:g} V")
    low, high = 0.01, vin
    for _ in range(50):
        middle = (low + high) / 2
        if per_um(table, vgs, middle, vsb, l, finger) * width >= current:
            high = middle
        else:
            low = middle
    return high


def last_stage(config, tables, edges, vin, vneg):
    """Widths that move each corner's edge charge in its edge time at mid swing.

    {corner: (pull-up um, pull-down um)}; the last stage takes the widest,
    because the clock must reach its high level at the fastest clock too.
    """
    widths = {}
    for corner, edge in edges.items():
        mean = edge.edge / (1 / edge.frequency / config.edge)
        up = per_um(tables(PMOS, corner), vin - vneg, vin / 2, 0.0, config.l, config.finger_max)
        down = per_um(tables(NMOS, corner), vin, vin / 2, 0.0, config.l, config.finger_max)
        widths[corner] = (mean / up, mean / down)
    return widths


def size(config, tables, edges, vin, vneg, slow, leaky):
    """Sizes and predictions of the drivers; TABLES is (model, corner) -> gm/ID table.

    EDGES holds the edge run of every corner; the supply switch and the
    predictions are taken at SLOW, the EN-low current at LEAKY.
    """
    if slow not in edges:
        raise SizingError(f"drivers: no edge run at {slow}")
    edge = edges[slow]
    l, finger_max = config.l, config.finger_max
    period = 1 / edge.frequency
    t_edge = period / config.edge
    boost = vin - vneg
    mean = edge.edge / t_edge

    p_slow, n_slow = tables(PMOS, slow), tables(NMOS, slow)

    # last stage: the widest over the corners
    widths = last_stage(config, tables, edges, vin, vneg)
    up_corner = max(widths, key=lambda corner: widths[corner][0])
    down_corner = max(widths, key=lambda corner: widths[corner][1])
    pull_up = up_to_grid(widths[up_corner][0], finger_max)
    pull_down = up_to_grid(widths[down_corner][1], finger_max)
    up_um = per_um(p_slow, boost, vin / 2, 0.0, l, finger_max)
    down_um = per_um(n_slow, vin, vin / 2, 0.0, l, finger_max)

    # supply switch: the edge peak within its drop, n-well under its source
    switch_um = per_um(p_slow, boost, config.switch_drop, -config.switch_nwell, l, finger_max)
    switch = up_to_grid(edge.peak / switch_um, finger_max)

    # Pre-driver: both last-stage gates over VIN - VNEG in a quarter of the edge.
    # Its PMOS also lifts them by VIN within half a period before VNEG has built
    # up, when its gate drive is VIN alone; with 0.19 um the gates stood at mid
    # swing until the boost and the pump's wells lost 72 mV (design notes, section 14).
    gates = (pull_up[0] * gate_per_um(p_slow, boost / 2, vin / 2, l, pull_up[0] / pull_up[1])
             + pull_down[0] * gate_per_um(n_slow, vin / 2, vin / 2, l,
                                          pull_down[0] / pull_down[1]))
    pre_current = gates * boost / (t_edge / PRE_SHARE)
    unboosted = gates * vin / (period / 2)
    pre_p = up_to_grid(max(pre_current / per_um(p_slow, boost, boost / 2, 0.0, l, 1.0),
                           unboosted / per_um(p_slow, vin, vin / 2, 0.0, l, 1.0)), finger_max)
    pre_n = up_to_grid(pre_current / per_um(n_slow, boost, boost / 2, 0.0, l, 1.0), finger_max)

    sizes = {"switch": switch, "pull_up": pull_up, "pull_down": pull_down,
             "pre_p": pre_p, "pre_n": pre_n}

    # predictions at the slowest clock
    rise = edge.edge / (pull_up[0] * up_um)
    fall = edge.edge / (pull_down[0] * down_um)
    drop = drop_at(p_slow, edge.peak, switch[0], switch[1], boost, -config.switch_nwell, l, vin)
    held = (edge.cycle - edge.edge) / (period / 2 - t_edge)
    r_up = RON_VDS / (per_um(p_slow, boost, RON_VDS, 0.0, l, finger_max) * pull_up[0])
    r_switch = RON_VDS / (per_um(p_slow, boost, RON_VDS, -config.switch_nwell, l, finger_max)
                          * switch[0])
    high_pct = 100 * (1 - held * (r_up + r_switch) / vin)

    # EN-low current at the leakiest corner: every device that holds VIN while off
    def leak(role, count, depth):
        if role in sizes:
            width, ng = sizes[role]
            length, model = l, SIZED[role]
        else:
            fixed = config.fixed[role]
            width, ng, length, model = fixed.w, fixed.ng, fixed.l, FIXED[role]
        # lengths beyond the table's 2 um are read at 2 um, which reads high
        length = min(max(length * depth, 0.13), 2.0)
        return count * width * per_um(tables(model, leaky), 0.0, vin, 0.0, length, width / ng)

    en_low = (sum(leak(*entry) for entry in EN_LOW_OFF)
              + min(leak(*entry) for entry in RAIL_PATH))
    if not en_low <= config.share:
        raise SizingError(f"drivers: EN-low current {en_low * 1e9:.2f} nA at {leaky} is above "
                          f"the {config.share * 1e9:g} nA share of the standby row "
                          f"(supply switch {switch[0]:g} um)")

    predicted = {"edge_time_s":      t_edge,
                 "pull_up_corner":   up_corner,
                 "pull_down_corner": down_corner,
                 "rise_s":           rise,
                 "fall_s":           fall,
                 "clock_high_pct":   high_pct,
                 "switch_drop_v":    drop,
                 "en_low_a":         en_low,
                 "gate_load_f":      gates,
                 "edge_current_a":   mean}
    return sizes, predicted


# ------------------------------------------------------------------------------
#  Sized file
# ------------------------------------------------------------------------------

def _round(value):
    return float(f"{value:.6g}")


def section(config, sizes, predicted, edges, slow, leaky):
    """The drivers section of the sized file."""
    result = {}
    for role, (width, ng) in sizes.items():
        result[role] = {"model": MODELS[SIZED[role]], "w": width, "l": config.l, "ng": ng,
                        "source": "sized"}
    for role, fixed in config.fixed.items():
        result[role] = {"model": MODELS[FIXED[role]], "w": fixed.w, "l": fixed.l,
                        "ng": fixed.ng, "source": "design file"}
    result["start_cap"] = {"w": config.start_cap.w, "l": config.start_cap.l}
    result["edge_run"] = {corner: {"peak_ua": _round(edge.peak * 1e6),
                                   "edge_pc": _round(edge.edge * 1e12),
                                   "cycle_pc": _round(edge.cycle * 1e12),
                                   "clock_hz": _round(edge.frequency)}
                          for corner, edge in edges.items()}
    result["sized_at"] = {"pull_up": predicted["pull_up_corner"],
                          "pull_down": predicted["pull_down_corner"], "switch": slow}
    result["predicted"] = {
        f"edge_{slow}_us":        _round(predicted["edge_time_s"] * 1e6),
        f"rise_{slow}_us":        _round(predicted["rise_s"] * 1e6),
        f"fall_{slow}_us":        _round(predicted["fall_s"] * 1e6),
        f"clock_high_{slow}_pct": _round(predicted["clock_high_pct"]),
        f"switch_drop_{slow}_mv": _round(predicted["switch_drop_v"] * 1e3),
        f"en_low_{leaky}_na":     _round(predicted["en_low_a"] * 1e9),
        f"gate_load_{slow}_pf":   _round(predicted["gate_load_f"] * 1e12),
        f"edge_current_{slow}_ua": _round(predicted["edge_current_a"] * 1e6)}
    return result


def summary(drivers, slow, leaky):
    rows = [f"{'driver':10s} {'model':13s} {'W um':>7s} {'L um':>5s} {'ng':>4s}"]
    for role in SIZED:
        part = drivers[role]
        rows.append(f"{role:10s} {part['model']:13s} {part['w']:7.2f} {part['l']:5g} "
                    f"{part['ng']:4d}")
    figures = drivers["predicted"]
    rows.append("")
    for corner, run in drivers["edge_run"].items():
        rows.append(f"edge run at {corner}: {run['peak_ua']:g} uA peak, {run['edge_pc']:g} pC a "
                    f"rising edge, {run['cycle_pc']:g} pC a cycle (isolbox netlist, bench "
                    f"clocks, 2 uA)")
    at = drivers["sized_at"]
    rows += [f"last stage sized at {at['pull_up']} (pull-up) and {at['pull_down']} (pull-down), "
             f"the supply switch at {at['switch']}",
             f"predicted at {slow}: edge {figures[f'edge_{slow}_us']:g} us (rise "
             f"{figures[f'rise_{slow}_us']:g} us, fall {figures[f'fall_{slow}_us']:g} us), "
             f"clock high {figures[f'clock_high_{slow}_pct']:.1f}% of VIN, switch drop "
             f"{figures[f'switch_drop_{slow}_mv']:.1f} mV at the peak",
             f"drivers with EN low at {leaky}: {figures[f'en_low_{leaky}_na']:.2f} nA"]
    return "\n".join(rows)
