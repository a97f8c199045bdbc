# ==============================================================================
#  drivers.py -- benches of cp_dbb driven through clk_drv
# ==============================================================================

from dataclasses import replace

from .pump import (BENCHES, COUT, GENERATOR, SPLIT, STEPS, VNEG, WINDOW, BenchError, banner,
                   check_pairs, checked, clock, limits, mean, report, ruled, settled, splits,
                   start_note, transient)

DRIVER    = "clk_drv"
PUMP      = "cp_dbb"
DRV_PORTS = ("VIN", "PHI", "PHIB", "EN", "VNEG", "CLK", "CLKB", "NWC", "VSS")
PUMP_PORTS = ("VIN", "VOUT", "CLK", "CLKB", "EN", "VNEG", "NWC", "VSS")
PHASE_EDGE = 100     # bench phase edges take the period over this
# Largest time step is the period over this, with a truncation tolerance of
# 1. With the pump benches' 200 and the default tolerance, ngspice stopped with
# too small a time step on VOUT at ss_0c and tt, and with 1000 alone in
# drv_rl100 at ss_0c (hand runs); abstol, maxord, gmin and rshunt did not help.
DRIVEN_STEPS = 1000
OPTIONS      = ".options method=gear trtol=1"
RAIL      = "xdrv.vdrv"

FIGURES = ("swing_pct", "overlap_pct", "edge_us", "clk_low_mv", "clk_high_mv", "drop_mv")

# each driven bench and the pump bench whose load and length it takes
DRIVEN = {"drv_rl500": "pump_rl500", "drv_load2u": "pump_load2u", "drv_rl100": "pump_rl100"}


def bench_of(name):
    if name not in DRIVEN:
        raise BenchError(f"unknown driver bench {name!r}, known: {', '.join(DRIVEN)}")
    base = BENCHES[DRIVEN[name]]
    return replace(base, name=name, about=base.about.replace("cp_dbb", "cp_dbb through clk_drv"),
                   figures=base.figures + FIGURES, driven=True)


def on_driver(pairs, ports=DRV_PORTS):
    """Pairs of clk_drv nets as bench probes: ports stay, inner nets go under xdrv."""
    return [tuple(net if net.upper() in ports else f"xdrv.{net.lower()}" for net in pair)
            for pair in check_pairs(pairs, "driver pair")]


# ------------------------------------------------------------------------------
#  Deck parts
# ------------------------------------------------------------------------------

def sources():
    vin  = "PWL(0 0 1u {vdd})"
    vneg = f"PWL(0 0 50u 0 51u {VNEG:g})"
    return [
        *ruled("Supplies and logic-level phases"),
        ".csparam vdd = {vdd}",
        ".csparam clock_swing = 1",
        "",
        f"VVIN  VIN  0 {vin}",
        f"VEN   EN   0 {vin}",
        f"VVNEG VNEG 0 {vneg}",
        "VVSS  VSS  0 0",
        "",
        "* phases of VIN swing as the ring's buffers give them, timed in the control block",
        "VPHI  PHI  0 PULSE(0 {vdd} 10u 1u 1u 3u 10u)",
        "VPHIB PHIB 0 PULSE(0 {vdd} 15u 1u 1u 3u 10u)",
        ""]


def load(bench):
    step = ["* load step, timed in the control block",
            "VSTEP STEP 0 PULSE(0 1 1 1u 1u 1 2)"] if bench.stepped else []
    return [*ruled("Load, drivers and pump"),
            *step,
            bench.load,
            f"CLOAD VOUT 0 {COUT}",
            f"XDRV  {' '.join(DRV_PORTS)} {DRIVER}",
            f"XDUT  {' '.join(PUMP_PORTS)} {PUMP}",
            ""]


def driver_figures():
    """Swing, overlap, edge, excursion and supply drop of the clocks at the pump."""
    rise_from = "0.3 * period"
    return [
        "* clocks at the pump over the settled window: overlap above VIN / 2",
        "let half = vin_mean / 2",
        "let both = (v(clk) gt half) * (v(clkb) gt half)",
        *mean("overlap", "both", ("window", "finish", WINDOW)),
        "let overlap_pct = 100 * overlap",
        "",
        "* Each period's high level is its maximum, and each edge runs from 10% to",
        "* 90% of it. A rising edge's 10% point is searched from 0.3 periods before",
        "* its 90% point, so that a coupled bump of the low clock half a period",
        "* earlier is not taken for the edge's start; an edge that is slower reads",
        "* one period.",
        "let high = 1e3",
        "let edge = 0",
        "let k = 0",
        f"while k < {WINDOW}",
        "  let t1 = window + k * period",
        "  let t2 = t1 + period",
        *[line for name in ("clk", "clkb") for line in (
            f"  meas tran h_{name} max v({name}) from=$&t1 to=$&t2",
            f"  let high = min(high, h_{name})",
            f"  let lo_{name} = 0.1 * h_{name}",
            f"  let hi_{name} = 0.9 * h_{name}",
            f"  meas tran r9_{name} when v({name})=$&hi_{name} rise=1 td=$&t1",
            f"  let r1_from = r9_{name} - {rise_from}",
            f"  meas tran r1_{name} when v({name})=$&lo_{name} rise=1 td=$&r1_from",
            f"  meas tran f9_{name} when v({name})=$&hi_{name} fall=1 td=$&t1",
            f"  meas tran f1_{name} when v({name})=$&lo_{name} fall=1 td=$&f9_{name}",
            f"  let rise_{name} = r9_{name} - r1_{name}",
            f"  let fall_{name} = f1_{name} - f9_{name}",
            f"  if rise_{name} le 0",
            f"    let rise_{name} = period",
            "  end",
            f"  let edge = max(edge, max(rise_{name}, fall_{name}))")],
        "  let k = k + 1",
        "end",
        "let swing_pct = 100 * high / vin_mean",
        "let edge_us = 1e6 * edge",
        "",
        "* largest excursion of either clock below 0 V and above VIN from t = 0",
        "let clk_low_mv = 1000 * max(0 - vecmin(v(clk)), 0 - vecmin(v(clkb)))",
        "let clk_high_mv = 1000 * max(vecmax(v(clk) - v(vin)), vecmax(v(clkb) - v(vin)))",
        "",
        "* largest drop across the driver supply switch over the settled window",
        f"let drop = v(vin) - v({RAIL})",
        "meas tran drop_max max drop from=window to=finish",
        "let drop_mv = 1000 * drop_max",
        ""]


def start(bench):
    return [*start_note(bench),
            "* The phases come from bench sources with edges of 1% of the period; the",
            "* clocks at the pump are clk_drv's, which holds them at 0 V until its",
            "* capacitor well net NWC stands near VIN."]


# ------------------------------------------------------------------------------
#  Decks
# ------------------------------------------------------------------------------

def deck(name, frequencies, junctions, margins, periods=None, steps=DRIVEN_STEPS,
         generator=GENERATOR):
    """The deck of driver bench NAME; pairs hold pump nets and xdrv.NET driver nets."""
    bench = bench_of(name)
    frequencies, junctions, margins, counts = checked(bench, frequencies, junctions, margins,
                                                      periods, steps)
    return transient(bench, generator,
                     [*start(bench), "", *sources(), *load(bench)],
                     [*clock(bench, frequencies, counts, steps, edge=PHASE_EDGE,
                             sources=("vphi", "vphib")),
                      *settled(bench), *driver_figures(), *limits(junctions, margins),
                      *report(bench, () if splits(margins) else SPLIT)],
                     options=OPTIONS)


def standby_deck(generator=GENERATOR):
    """DC point of clk_drv and cp_dbb with EN, phases and VNEG at 0 V, no resistive load."""
    bench = replace(BENCHES["pump_rl500"], name="drv_standby",
                    about="clk_drv and cp_dbb with EN low at their DC operating point")
    figures = ("iin_na", "iin_pump_na", "clk_mv", "clkb_mv", "nwc_mv")
    return "\n".join([
        *banner(bench, generator),
        "* EN, both phases and VNEG at 0 V, VOUT on 168 pF with 1 TOhm to 0 V. The",
        "* pump's VIN passes a 0 V source, so that the drivers' own VIN current is",
        "* the whole less the pump's.",
        "",
        *ruled("Supplies"),
        ".csparam vdd = {vdd}",
        "",
        "VVIN  VIN  0 {vdd}",
        "VAMP  VINP VIN 0",
        "VEN   EN   0 0",
        "VVNEG VNEG 0 0",
        "VVSS  VSS  0 0",
        "VPHI  PHI  0 0",
        "VPHIB PHIB 0 0",
        "RFREE VOUT 0 1e12",
        f"CLOAD VOUT 0 {COUT}",
        f"XDRV  {' '.join(DRV_PORTS)} {DRIVER}",
        f"XDUT  VINP {' '.join(PUMP_PORTS[1:])} {PUMP}",
        "",
        *ruled("Operating point and figures"),
        "* a ramp of VIN in 10 mV steps, each from the last, as in pump_standby",
        ".options klu itl1=1000 itl2=1000",
        "",
        ".control",
        "optran 1 1 1 0 0 0",
        "dc vvin 0 $&vdd 0.01",
        "let last = length(v(vin)) - 1",
        "let iin_total = -i(vvin)[last]",
        "let iin_pump = -i(vamp)[last]",
        "let iin_na = 1e9 * (iin_total - iin_pump)",
        "let iin_pump_na = 1e9 * iin_pump",
        "let clk_mv = 1000 * v(clk)[last]",
        "let clkb_mv = 1000 * v(clkb)[last]",
        "let nwc_mv = 1000 * v(nwc)[last]",
        *[f'echo "{name} = $&{name}"' for name in figures],
        ".endc",
        ".end",
        ""])


def decks(frequencies, junctions, margins, lengths=None, generator=GENERATOR):
    """{name: deck text} of every driver bench."""
    lengths = {} if lengths is None else lengths
    texts = {name: deck(name, frequencies, junctions, margins, periods=lengths.get(name),
                        generator=generator)
             for name in DRIVEN}
    texts["drv_standby"] = standby_deck(generator)
    return texts
