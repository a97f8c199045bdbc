# ==============================================================================
#  pump.py -- ngspice benches of the pump cell cp_dbb
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path
import math
import re

from ..files import write_text

CELL      = "cp_dbb"
PORTS     = ("VIN", "VOUT", "CLK", "CLKB", "EN", "VNEG", "NWC", "VSS")
TIED      = {"NWC": "VIN"}    # ports that a bench with bench clocks ties to another net
PHASES    = ("PHI", "PHIB")   # bench nets of the driver benches
GENERATOR = "coldstart generate"
NET       = re.compile(r"^[A-Za-z_][A-Za-z0-9_.]*$")

COUT      = "168p"
WINDOW    = 20       # clock periods of a settled figure
STEPS     = 200      # largest time step is the clock period over this
EDGE      = 8        # clock edges take the period over this
CROSSING  = 0.5      # V, cold-start threshold on VOUT
READY     = 0.97     # share of VIN that the selector output must reach
SELECTOR  = "NWB"    # the cell's NWell selector output
VNEG      = -0.2     # V, level of VNEG while running
TOLERANCE = 0.01     # C, for matching the simulation temperature


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Descriptions
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Bench:
    name:    str
    about:   str
    load:    str         # load element on VOUT beside COUT
    ohms:    float       # resistive load, 0 for the current sink
    stepped: bool        # starts on RSTART, then steps to its own load
    figures: tuple
    periods: dict        # clock periods of a run by temperature in C
    driven:  bool = False   # clocks from clk_drv, not from bench sources


SETTLED = ("vout_mv", "drift_pct", "fwd_mv", "nw_margin_mv", "nw_pump_mv", "nw_clock_mv",
           "fclk_khz")
CLOCKS  = ("CLK", "CLKB")   # p-wells of the capacitor isolboxes, the clock-top term

RSTART = 500e3       # Ohm, load of a stepped bench before its step

# Bench lengths are counts of clock periods at 0 C (ss_0c), 27 C (tt) and
# 70 C (ff_70c). At tt and ff_70c the pump has settled well before 80 and 100
# periods, and longer runs gave every figure to its printed digits (design
# notes, section 15). A stepped bench changes its load halfway to the settled
# window.
BENCHES = {bench.name: bench for bench in (
    Bench("pump_rl500", "cp_dbb from cold start into 500 kOhm and 168 pF",
          "RLOAD VOUT 0 500k", 500e3, False,
          ("t_cross_us", "vce_pct", "nwb_ready_periods") + SETTLED,
          {0: 60, 27: 80, 70: 100}),
    Bench("pump_load2u", "cp_dbb into a 2 uA sink and 168 pF",
          f"BLOAD VOUT 0 I = (1 - v(step)) * v(vout) / {RSTART:g} + v(step) * 2u", 0.0, True,
          SETTLED,
          {0: 60, 27: 80, 70: 100}),
    Bench("pump_rl100", "cp_dbb into 100 kOhm and 168 pF, with its input power",
          f"BLOAD VOUT 0 I = v(vout) * ((1 - v(step)) / {RSTART:g} + v(step) / 100k)", 100e3, True,
          ("pce_pct", "pin_nw", "pout_nw", "pen_nw", "pneg_nw") + SETTLED,
          {0: 60, 27: 80, 70: 100}),
)}


# ------------------------------------------------------------------------------
#  Input checks
# ------------------------------------------------------------------------------

def bench_of(name):
    if name not in BENCHES:
        raise BenchError(f"unknown bench {name!r}, known: {', '.join(BENCHES)}")
    return BENCHES[name]


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_frequencies(frequencies):
    """Clock frequency in Hz by temperature in C; temperatures must be distinct."""
    if not isinstance(frequencies, dict) or not frequencies:
        raise BenchError("no clock frequency table (temperature in C -> Hz)")
    for temperature, hertz in frequencies.items():
        if not _number(temperature):
            raise BenchError(f"clock table: temperature {temperature!r} is not a number")
        if not _number(hertz) or hertz <= 0:
            raise BenchError(f"clock table: {hertz!r} Hz at {temperature} C is not a frequency")
    temperatures = sorted(frequencies)
    for low, high in zip(temperatures, temperatures[1:]):
        if high - low < 2 * TOLERANCE:
            raise BenchError(f"clock table: {low} C and {high} C cannot be told apart")
    return frequencies


def check_pairs(pairs, kind):
    """A list of (net, net) pairs with distinct net names."""
    if not isinstance(pairs, (list, tuple)) or not pairs:
        raise BenchError(f"no {kind} pairs given")
    for index, pair in enumerate(pairs, start=1):
        if (not isinstance(pair, (list, tuple)) or len(pair) != 2
                or not all(isinstance(net, str) and NET.match(net) for net in pair)):
            raise BenchError(f"{kind} {index}: {pair!r} is not a pair of two net names")
        if pair[0].upper() == pair[1].upper():
            raise BenchError(f"{kind} {index}: {pair!r} names one net twice")
    return [tuple(pair) for pair in pairs]


def periods_at(bench, frequencies, periods):
    """Clock periods of a run at each temperature of the clock table."""
    table = bench.periods if periods is None else periods
    if not isinstance(table, dict):
        raise BenchError(f"{bench.name}: bench lengths must be a table by temperature")
    counts = {}
    for temperature in frequencies:
        found = [count for key, count in table.items()
                 if _number(key) and abs(key - temperature) < TOLERANCE]
        if not found:
            raise BenchError(f"{bench.name} has no length at {temperature} C")
        count = found[0]
        if not isinstance(count, int) or isinstance(count, bool) or count < WINDOW + 2:
            raise BenchError(f"{bench.name}: {count!r} periods at {temperature} C, "
                             f"at least {WINDOW + 2} needed")
        counts[temperature] = count
    return counts


def checked(bench, frequencies, junctions, margins, periods, steps):
    """Checked clock table, junction and margin pairs and run lengths of a transient bench."""
    frequencies = check_frequencies(frequencies)
    junctions = check_pairs(junctions, "junction")
    margins = check_pairs(margins, "margin")
    counts = periods_at(bench, frequencies, periods)
    if not isinstance(steps, int) or isinstance(steps, bool) or steps < 10:
        raise BenchError(f"{steps!r} time steps a period, at least 10 needed")
    return frequencies, junctions, margins, counts


# ------------------------------------------------------------------------------
#  Deck parts
# ------------------------------------------------------------------------------

def probe(net):
    """The bench's vector of a cell net: a port, an inner net of XDUT, or INSTANCE.NET."""
    if net.upper() in PORTS or net.upper() in PHASES or "." in net:
        return f"v({net.lower()})"
    return f"v(xdut.{net.lower()})"


def tie(pairs):
    """Pairs with each tied port on its bench net; repeats and self pairs left out."""
    result = []
    for pair in pairs:
        pair = tuple(TIED.get(net.upper(), net) for net in pair)
        if pair[0].upper() != pair[1].upper() and pair not in result:
            result.append(pair)
    return result


def instance(cell, ports, tied):
    """The instance line of CELL with its ports, tied ports on their bench nets."""
    nets = [TIED.get(port, port) if tied else port for port in ports]
    return f"XDUT  {' '.join(nets)} {cell}"


def ruled(title):
    rule = "* " + "-" * 78
    return [rule, f"*  {title}", rule, ""]


def banner(bench, generator):
    rule = "* " + "=" * 78
    return [f"* {bench.name} -- made by: {generator}",
            rule, f"*  {bench.name}.spice -- {bench.about}", rule]


def start_note(bench):
    lines = ["* VIN, EN and VNEG step from 0 V with every node at 0 V (uic). VNEG",
             "* reaches its target at 51 us, an allowance for its own pump."]
    if bench.stepped:
        lines += ["* The load is 500 kOhm until it steps to the bench's own load halfway to",
                  "* the settled window, because a sink from 0 V drove VOUT below VSS and",
                  "* VNEG at its target from t = 0 lifted the stage-1 bulk nets over NWB."]
    return lines


def sources(bench):
    vin  = "PWL(0 0 1u {vdd})"
    vneg = f"PWL(0 0 50u 0 51u {VNEG:g})"
    return [
        *ruled("Supplies and clocks"),
        "* the clock swing over VIN; a row may ask for less with at = {swing = 0.9}",
        ".param swing = 1",
        ".csparam vdd = {vdd}",
        ".csparam clock_swing = {swing}",
        "",
        f"VVIN  VIN  0 {vin}",
        f"VEN   EN   0 {vin}",
        f"VVNEG VNEG 0 {vneg}",
        "VVSS  VSS  0 0",
        "",
        "* timing is set in the control block from the temperature",
        "VCLK  CLK  0 PULSE(0 {vdd} 10u 1u 1u 3u 10u)",
        "VCLKB CLKB 0 PULSE(0 {vdd} 15u 1u 1u 3u 10u)",
        ""]


def load(bench):
    step = ["* load step, timed in the control block",
            "VSTEP STEP 0 PULSE(0 1 1 1u 1u 1 2)"] if bench.stepped else []
    return [*ruled("Load and device under test"),
            *step,
            bench.load,
            f"CLOAD VOUT 0 {COUT}",
            instance(CELL, PORTS, tied=True),
            ""]


def clock(bench, frequencies, counts, steps, edge=EDGE, sources=("vclk", "vclkb")):
    """Control lines that time the two phase sources, the load step and the run."""
    lines = ["* clock frequency and run length from the simulation temperature",
             "let celsius = $temp",
             "let fclk = 0",
             "let periods = 0"]
    for temperature in sorted(frequencies):
        offset = f"celsius + {-temperature:g}" if temperature < 0 else f"celsius - {temperature:g}"
        lines += [f"if abs({offset}) < {TOLERANCE:g}",
                  f"  let fclk = {frequencies[temperature]:.9g}",
                  f"  let periods = {counts[temperature]}",
                  "end"]
    return lines + [
        "if fclk = 0",
        f'  echo "Error: {bench.name} has no clock frequency at $temp C"',
        "  quit 1",
        "end",
        "",
        "* First edge one period after the start. The PULSE vector is passed whole",
        "* because $& rounds to six digits, which lets the clocks overlap by microvolts.",
        "let period = 1 / fclk",
        "let clock = vector(7)",
        "let clock[0] = 0",
        "let clock[1] = vdd * clock_swing",
        "let clock[2] = period",
        f"let clock[3] = period / {edge}",
        f"let clock[4] = period / {edge}",
        f"let clock[5] = period / 2 - period / {edge}",
        "let clock[6] = period",
        f"alter @{sources[0]}[pulse] = clock",
        "let clock[2] = 1.5 * period",
        f"alter @{sources[1]}[pulse] = clock",
        *(["",
           "* load step halfway to the settled window, over one clock edge",
           "let clock[0] = 0",
           "let clock[1] = 1",
           f"let clock[2] = floor((periods - {WINDOW}) / 2) * period",
           "let clock[5] = 2 * periods * period",
           "let clock[6] = 4 * periods * period",
           "alter @vstep[pulse] = clock"] if bench.stepped else []),
        f"let step = period / {steps}",
        "let stop = periods * period",
        "tran $&step $&stop uic",
        ""]


def mean(name, vector, span):
    """Lines that set NAME to the mean of VECTOR over the named span."""
    first, last, periods = span
    return [f"meas tran {name}_area integ {vector} from={first} to={last}",
            f"let {name} = {name}_area / ({periods} * period)"]


def settled(bench):
    window = ("window", "finish", WINDOW)
    half = WINDOW // 2

    # meas names must differ from node names: a meas called vout replaces v(vout)
    lines = [f"* settled window: the last {WINDOW} clock periods and its halves for drift",
             "* Means are integrals over the span, because meas avg is off by about",
             "* one time step over the window.",
             "let finish = vecmax(time)",
             f"let window = finish - {WINDOW} * period",
             f"let middle = finish - {half} * period",
             *mean("vout_mean", "v(vout)", window),
             *mean("vout_early", "v(vout)", ("window", "middle", half)),
             *mean("vout_late", "v(vout)", ("middle", "finish", half)),
             "let vout_mv = 1000 * vout_mean",
             "let drift_pct = 100 * abs((vout_late - vout_early) / vout_mean)",
             "let fclk_khz = fclk / 1000",
             ""]
    if "vce_pct" in bench.figures or bench.driven:
        lines += [*mean("vin_mean", "v(vin)", window)]
    if "vce_pct" in bench.figures:
        lines += ["let vce_pct = 100 * vout_mean / (3 * vin_mean)"]
    lines += [""]
    if "nwb_ready_periods" in bench.figures:
        lines += ["* first time after the VIN step that the selector output reaches 97% of",
                  "* VIN, in clock periods; the first clock edge comes at one period, and a",
                  "* selector output that never gets there reads far above it",
                  f"let nwb_gap = {probe(SELECTOR)} - {READY:g} * v(vin)",
                  "let nwb_late = (time ge 1u) * (nwb_gap ge 0)",
                  "let nwb_ready = vecmin(time + (1 - nwb_late) * 1e3)",
                  "let nwb_ready_periods = nwb_ready / period",
                  ""]
    if "t_cross_us" in bench.figures:
        lines += ["* first rise through the threshold; stays -1 when the meas fails",
                  "let crossing = -1",
                  f"meas tran crossing when v(vout)={CROSSING:g} rise=1",
                  ""]
    if "pce_pct" in bench.figures:
        note = (["* power delivered by each source; the phases and VNEG stand in for the",
                 "* ring's buffers and the VNEG pump, so their power is input too"] if bench.driven
                else ["* power delivered by each source; the drivers draw the clocks' from VIN"])
        lines += [*note,
                  f"let p_load = v(vout) * v(vout) / {bench.ohms:g}",
                  "let p_vin = -v(vin) * i(vvin)",
                  ("let p_clock = -v(phi) * i(vphi) - v(phib) * i(vphib)" if bench.driven else
                   "let p_clock = -v(clk) * i(vclk) - v(clkb) * i(vclkb)"),
                  "let p_en = -v(en) * i(ven)",
                  "let p_neg = -v(vneg) * i(vvneg)",
                  *mean("pout", "p_load", window),
                  *mean("pvin", "p_vin", window),
                  *mean("pclock", "p_clock", window),
                  *mean("pen", "p_en", window),
                  *mean("pneg", "p_neg", window),
                  "let pin = pvin + pclock + pneg" if bench.driven else "let pin = pvin + pclock",
                  "let pce_pct = 100 * pout / pin",
                  "let pin_nw = 1e9 * pin",
                  "let pout_nw = 1e9 * pout",
                  "let pen_nw = 1e9 * pen",
                  "let pneg_nw = 1e9 * pneg",
                  ""]
    return lines


def limits(junctions, margins, split=True):
    lines = ["* largest forward bias of any junction over the run"]
    for index, (p_net, n_net) in enumerate(junctions):
        bias = f"{probe(p_net)} - {probe(n_net)}"
        lines.append(f"let forward = {bias}" if index == 0 else f"let forward = max(forward, {bias})")
    # figures are held to 1 nV, so that a clock top equal to VIN reads 0
    lines += ["let fwd_mv = floor(1e9 * vecmax(forward) + 0.5) / 1e6", "",
              "* least isolbox NWell over its p-well over the run"]
    for index, (nwell, pwell) in enumerate(margins):
        margin = f"{probe(nwell)} - {probe(pwell)}"
        lines.append(f"let margin = {margin}" if index == 0 else f"let margin = min(margin, {margin})")
    lines += ["let nw_margin_mv = floor(1e9 * vecmin(margin) + 0.5) / 1e6", ""]
    return lines + split_margins(margins) if split and splits(margins) else lines


SPLIT = ("nw_pump_mv", "nw_clock_mv")


def splits(margins):
    """True when MARGINS holds both a pump well and a clock-top pair."""
    clock = [pair for pair in margins if pair[1].upper() in CLOCKS]
    return bool(clock) and len(clock) < len(margins)


def split_margins(margins):
    """nw_pump_mv without the clock-top term, and nw_clock_mv, that term alone."""
    lines = ["* the pump's own wells apart from the capacitor wells over the clocks"]
    for name, part in (("pumpwell", [pair for pair in margins if pair[1].upper() not in CLOCKS]),
                       ("clockwell", [pair for pair in margins if pair[1].upper() in CLOCKS])):
        for index, (nwell, pwell) in enumerate(part):
            margin = f"{probe(nwell)} - {probe(pwell)}"
            lines.append(f"let {name} = {margin}" if index == 0
                         else f"let {name} = min({name}, {margin})")
    return lines + ["let nw_pump_mv = floor(1e9 * vecmin(pumpwell) + 0.5) / 1e6",
                    "let nw_clock_mv = floor(1e9 * vecmin(clockwell) + 0.5) / 1e6", ""]


def report(bench, leave_out=()):
    lines = []
    for name in bench.figures:
        if name in leave_out:
            continue
        if name == "t_cross_us":
            lines += ["if crossing > 0",
                      "  let t_cross_us = 1e6 * crossing",
                      '  echo "t_cross_us = $&t_cross_us"',
                      "else",
                      f'  echo "Error: VOUT never rises through {1000 * CROSSING:g} mV"',
                      "end"]
        else:
            lines.append(f'echo "{name} = $&{name}"')
    return lines + ["", "* run cost, read by coldstart timing", "rusage trantime accept"]


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

def deck(name, frequencies, junctions, margins, periods=None, steps=STEPS,
         generator=GENERATOR):
    """The ngspice deck of bench NAME for cp_dbb."""
    bench = bench_of(name)
    frequencies, junctions, margins, counts = checked(bench, frequencies, junctions, margins,
                                                      periods, steps)
    junctions, margins = tie(junctions), tie(margins)
    return transient(bench, generator,
                     [*start_note(bench), "", *sources(bench), *load(bench)],
                     [*clock(bench, frequencies, counts, steps), *settled(bench),
                      *limits(junctions, margins),
                      *report(bench, () if splits(margins) else SPLIT)])


def transient(bench, generator, circuit, control, options=".options method=gear"):
    """Deck text of a transient bench from its circuit and control lines."""
    return "\n".join([*banner(bench, generator),
                      *circuit,
                      *ruled("Run and figures"),
                      options,
                      "",
                      ".control",
                      *control,
                      ".endc",
                      ".end",
                      ""])


# ------------------------------------------------------------------------------
#  Files
# ------------------------------------------------------------------------------

def write(path, text):
    return write_text(path, text)


def decks(frequencies, junctions, margins, lengths=None, generator=GENERATOR):
    """{name: deck text} of every pump bench.

    LENGTHS may give a bench's clock periods by temperature in place of its own.
    """
    lengths = {} if lengths is None else lengths
    if not isinstance(lengths, dict):
        raise BenchError("bench lengths must be a table by bench name")
    for name in lengths:
        bench_of(name)
    return {name: deck(name, frequencies, junctions, margins, periods=lengths.get(name),
                       generator=generator)
            for name in BENCHES}


def write_decks(folder, texts):
    """Each deck of TEXTS as FOLDER/NAME.spice."""
    return [write(Path(folder) / f"{name}.spice", text) for name, text in texts.items()]


def write_all(folder, frequencies, junctions, margins, lengths=None, generator=GENERATOR):
    """Every pump bench as FOLDER/NAME.spice; all are made before any is written."""
    return write_decks(folder, decks(frequencies, junctions, margins, lengths, generator))
