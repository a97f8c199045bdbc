# ==============================================================================
#  modes.py -- EN-low benches of cp_dbb: standby and EN step
# ==============================================================================

from .pump import (CELL, COUT, EDGE, GENERATOR, PORTS, STEPS, VNEG, Bench, banner,
                   check_pairs, checked, clock, instance, limits, ruled, tie, transient)

HOLD_V     = 0.75     # V, VOUT held by the converter in the second standby point
FREE_OHMS  = "1e12"   # Ohm, from VOUT to 0 V in the first standby point
RAMP_V     = 0.01     # V, step of the ramps to the standby points
LOW_US     = 200      # EN-low window, us
IIN_US     = 100      # VIN current mean over the last part of the window, us
RESTART_V  = 0.010    # V, VOUT rise that marks the restart
AFTER      = 20       # clock periods run after EN rises
BUILD_UP   = 50e-6    # s, VNEG build-up allowance, as in the cold-start benches
RLOAD      = 500e3    # Ohm
COUT_F     = 168e-12  # F

STANDBY = Bench("pump_standby", "cp_dbb with EN low at its DC operating points",
                "", 0.0, False,
                ("iin_na", "iin_hold_na", "irev_na", "fwd_mv", "nw_margin_mv"), {})

# The EN step runs the rl500 cold start for its own length, holds EN low for
# LOW_US and runs AFTER clock periods more.
ENSTEP = Bench("pump_enstep", "cp_dbb settled into 500 kOhm, EN low for 200 us and high again",
               f"RLOAD VOUT 0 {RLOAD:g}", RLOAD, False,
               ("vout_hold_pct", "iin_off_na", "restart_periods", "fwd_mv", "nw_margin_mv",
                "vout_off_mv", "vout_on_mv", "qin_return_pc"),
               {0: 60, 27: 80, 70: 100})

MODES = {bench.name: bench for bench in (STANDBY, ENSTEP)}


# ------------------------------------------------------------------------------
#  Standby
# ------------------------------------------------------------------------------

def last_point(junctions, margins):
    """fwd_mv and nw_margin_mv at the last point of a DC sweep."""
    lines = limits(junctions, margins, split=False)
    forward = [line for line in lines if line.startswith("let forward")]
    margin = [line for line in lines if line.startswith("let margin")]
    return [*forward,
            "let forward = forward[last]",
            "let fwd_mv = floor(1e9 * forward + 0.5) / 1e6",
            *margin,
            "let margin = margin[last]",
            "let nw_margin_mv = floor(1e9 * margin + 0.5) / 1e6"]


def standby_deck(junctions, margins, generator=GENERATOR):
    """DC operating points with EN, clocks and VNEG at 0 V: VOUT free, then held."""
    junctions = tie(check_pairs(junctions, "junction"))
    margins = tie(check_pairs(margins, "margin"))
    bench = STANDBY
    worst = last_point(junctions, margins)
    return "\n".join([
        *banner(bench, generator),
        "* EN, both clocks and VNEG at 0 V, no resistive load. VOUT is first left on",
        "* 168 pF with 1 TOhm to 0 V, which defines the operating point at ss_0c and",
        f"* carries under 0.1 pA, then held at {HOLD_V:g} V by a source.",
        "",
        *ruled("Supplies and hold source"),
        ".csparam vdd = {vdd}",
        "",
        "VVIN  VIN  0 {vdd}",
        "VEN   EN   0 0",
        "VVNEG VNEG 0 0",
        "VVSS  VSS  0 0",
        "VCLK  CLK  0 0",
        "VCLKB CLKB 0 0",
        "VHOLD HOLD 0 0",
        f"RHOLD HOLD VOUT {FREE_OHMS}",
        f"CLOAD VOUT 0 {COUT}",
        instance(CELL, PORTS, tied=True),
        "",
        *ruled("Operating points and figures"),
        "* The floating pump nodes leave the Newton matrix near singular at ss_0c,",
        "* where an operating point from scratch did not converge on the isolbox",
        "* netlist. Each point is therefore the end of a ramp in 10 mV steps of a DC",
        "* sweep, VIN from 0 V and then VOUT from 0 V, each step starting from the",
        "* last, with the KLU solver. The transient fallback is switched off,",
        "* because it returns a state that is no operating point, so a point that",
        "* does not converge voids the run.",
        ".options klu itl1=1000 itl2=1000",
        "",
        ".control",
        "optran 1 1 1 0 0 0",
        "",
        "* VOUT free",
        f"dc vvin 0 $&vdd {RAMP_V:g}",
        "let last = length(v(vin)) - 1",
        "let iin_na = -1e9 * i(vvin)[last]",
        *worst,
        "set fwd_free = \"$&fwd_mv\"",
        "set margin_free = \"$&nw_margin_mv\"",
        "set iin_free = \"$&iin_na\"",
        "",
        f"* VOUT held at {HOLD_V:g} V",
        "alter rhold = 1",
        f"dc vhold 0 {HOLD_V:g} {RAMP_V:g}",
        "let last = length(v(vout)) - 1",
        "let iin_hold_na = -1e9 * i(vvin)[last]",
        "let irev_na = -1e9 * i(vhold)[last]",
        *worst,
        "let iin_na = $iin_free",
        "let fwd_mv = max(fwd_mv, $fwd_free)",
        "let nw_margin_mv = min(nw_margin_mv, $margin_free)",
        "",
        *[f'echo "{name} = $&{name}"' for name in bench.figures],
        ".endc",
        ".end",
        ""])


# ------------------------------------------------------------------------------
#  EN step
# ------------------------------------------------------------------------------

def enstep_sources():
    return [
        *ruled("Supplies, EN and clocks"),
        "* EN follows VIN up, falls at the settled point and rises LOW_US later.",
        "* VNEG steps to its level as in the cold-start benches, returns to 0 V",
        "* while EN is low and builds up again after the same allowance. The clocks",
        "* park at 0 V one period after EN falls and resume as EN rises. Every",
        "* window is timed in the control block.",
        ".param swing = 1",
        ".csparam vdd = {vdd}",
        ".csparam clock_swing = {swing}",
        "",
        "VVIN  VIN  0 PWL(0 0 1u {vdd})",
        "VENL  ENL  0 PULSE(0 1 1 1u 1u 1 2)",
        "BEN   EN   0 V = v(vin) * (1 - v(enl))",
        f"VNEGS NEGS 0 PWL(0 0 50u 0 51u {VNEG:g})",
        "VNEGL NEGL 0 PULSE(0 1 1 1u 1u 1 2)",
        "BVNEG VNEG 0 V = v(negs) * (1 - v(negl))",
        "VVSS  VSS  0 0",
        "",
        "VCLK  CLKR  0 PULSE(0 {vdd} 10u 1u 1u 3u 10u)",
        "VCLKB CLKBR 0 PULSE(0 {vdd} 15u 1u 1u 3u 10u)",
        "VPARK PARK  0 PULSE(0 1 1 1u 1u 1 2)",
        "BCLK  CLK   0 V = v(clkr) * (1 - v(park))",
        "BCLKB CLKB  0 V = v(clkbr) * (1 - v(park))",
        ""]


def windows():
    """Control lines that time EN, VNEG and the clock park from the clock period.

    EN falls a quarter period after the settled run, with CLK high and CLKB
    low, and the EN-low window is a whole number of periods, so that the
    park takes CLK down and the restart brings it up like a clock edge.
    """
    return [
        "",
        "* EN-low window, after the settled run of the cold-start bench",
        "let settle = periods",
        f"let periods = settle + ceil({LOW_US}e-6 / period - 1e-6) + {AFTER}",
        "let t_off = (settle + 0.25) * period",
        f"let t_on = t_off + ceil({LOW_US}e-6 / period - 1e-6) * period",
        "let pulse = vector(7)",
        "let pulse[0] = 0",
        "let pulse[1] = 1",
        "let pulse[2] = t_off",
        "let pulse[3] = 1u",
        "let pulse[4] = 1u",
        "let pulse[5] = t_on - t_off - 1u",
        "let pulse[6] = 4 * periods * period",
        "alter @venl[pulse] = pulse",
        f"let pulse[5] = t_on + {BUILD_UP:g} - t_off - 1u",
        "alter @vnegl[pulse] = pulse",
        "let pulse[2] = t_off + period",
        f"let pulse[3] = period / {EDGE}",
        f"let pulse[4] = period / {EDGE}",
        f"let pulse[5] = t_on - t_off - period - period / {EDGE}",
        "alter @vpark[pulse] = pulse"]


def enstep_figures(junctions, margins):
    decay = RLOAD * COUT_F
    window = limits(junctions, margins, split=False)
    forward = [line for line in window if line.startswith("let forward")]
    margin = [line for line in window if line.startswith("let margin")]
    return [
        "* VOUT at the EN edges, and its load-only decay over the window",
        "meas tran vout_off find v(vout) at=t_off",
        "meas tran vout_on find v(vout) at=t_on",
        f"let vout_hold_pct = 100 * vout_on / (vout_off * exp(-(t_on - t_off) / {decay:g}))",
        "let vout_off_mv = 1000 * vout_off",
        "let vout_on_mv = 1000 * vout_on",
        "",
        "* mean VIN current over the end of the window, nothing subtracted",
        "let iin = -i(vvin)",
        f"let iin_from = t_on - {IIN_US}e-6",
        "meas tran iin_area integ iin from=iin_from to=t_on",
        f"let iin_off_na = 1e9 * iin_area / {IIN_US}e-6",
        "",
        "* charge returned into VIN over the window, from two periods after EN falls",
        "let back = (iin lt 0) * (0 - iin)",
        "let back_from = t_off + 2 * period",
        "meas tran back_area integ back from=back_from to=t_on",
        "let qin_return_pc = 1e12 * back_area",
        "",
        "* first time after EN rises that VOUT stands 10 mV over its value then;",
        "* a VOUT that never gets there voids the run",
        f"let restart_gap = v(vout) - vout_on - {RESTART_V:g}",
        "let restarted = (time ge t_on) * (restart_gap ge 0)",
        "let restart = vecmin(time + (1 - restarted) * 1e3)",
        "let restart_periods = (restart - t_on) / period",
        "",
        "* largest forward bias and least NWell margin from the EN fall on",
        "let after = time ge t_off",
        *forward,
        "let forward = forward * after - (1 - after)",
        "let fwd_mv = floor(1e9 * vecmax(forward) + 0.5) / 1e6",
        *margin,
        "let margin = margin * after + (1 - after)",
        "let nw_margin_mv = floor(1e9 * vecmin(margin) + 0.5) / 1e6",
        ""]


def enstep_report(bench):
    lines = []
    for name in bench.figures:
        if name == "restart_periods":
            lines += ["if restart < 1",
                      '  echo "restart_periods = $&restart_periods"',
                      "else",
                      '  echo "Error: VOUT does not rise 10 mV after EN rises"',
                      "end"]
        else:
            lines.append(f'echo "{name} = $&{name}"')
    return lines + ["", "* run cost, read by coldstart timing", "rusage trantime accept"]


def enstep_deck(frequencies, junctions, margins, periods=None, steps=STEPS,
                generator=GENERATOR):
    """Transient deck of the EN step from the settled rl500 state."""
    bench = ENSTEP
    frequencies, junctions, margins, counts = checked(bench, frequencies, junctions, margins,
                                                      periods, steps)
    junctions, margins = tie(junctions), tie(margins)

    run = clock(bench, frequencies, counts, steps)
    cut = run.index("let step = period / " + str(steps))
    return transient(bench, generator,
                     ["* VIN steps from 0 V with every node at 0 V (uic), as in pump_rl500.",
                      "",
                      *enstep_sources(),
                      *ruled("Load and device under test"),
                      bench.load,
                      f"CLOAD VOUT 0 {COUT}",
                      instance(CELL, PORTS, tied=True),
                      ""],
                     [*run[:cut], *windows(), *run[cut:],
                      *enstep_figures(junctions, margins), *enstep_report(bench)])


def decks(frequencies, junctions, margins, lengths=None, generator=GENERATOR):
    """{name: deck text} of the EN-low benches."""
    lengths = {} if lengths is None else lengths
    return {STANDBY.name: standby_deck(junctions, margins, generator),
            ENSTEP.name: enstep_deck(frequencies, junctions, margins,
                                     periods=lengths.get(ENSTEP.name), generator=generator)}
