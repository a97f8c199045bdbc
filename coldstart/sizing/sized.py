# ==============================================================================
#  sized.py -- the sized file and the printed summary
# ==============================================================================

from pathlib import Path
import json

from ..files import write_text

from .. import models
from .design import STEERING
from .pump import (MODELS, QUARTER_MODEL, RON_READING, STAGES, gate_current, knees,
                   reservoir_charge, stage_knees)


def _round(value, digits=6):
    return float(f"{value:.{digits}g}")


def device(size, model, source):
    return {"model": MODELS[model], "w": round(size.w, 2), "l": size.l, "ng": int(size.ng),
            "source": source}


def sized_device(switch):
    return device(switch, switch.model, switch.source)


def mim(unit):
    if unit is None:
        return None
    return {"w": unit.w, "l": unit.l, "count": int(unit.count)}


def capacitor(cap, v_low, v_high, charge):
    return {"construction": cap.construction, "l": cap.l, "finger_w": cap.finger,
            "ng": int(cap.ng), "count": int(cap.count), "mos_area_um2": round(cap.area, 2),
            "mim": mim(cap.mim), "v_low": _round(v_low), "v_high": _round(v_high),
            "charge_pc": _round(charge * 1e12)}


# ------------------------------------------------------------------------------
#  Predicted figures
# ------------------------------------------------------------------------------

def predicted(result):
    design, slow = result.design, result.slow
    figures = {}
    point = result.points[slow]
    figures[f"charge_{slow}_pc"] = point.charge * 1e12
    figures["vout_target_v"] = (design.targets.vin + 2 * design.targets.clock_swing
                                - design.targets.iout / design.targets.fc_target)
    figures["clock_swing_v"] = design.targets.clock_swing

    # operating point at 2 uA at every corner
    for corner, point in result.points.items():
        figures[f"vd0_{corner}_v"] = point.vd0.mean
        figures[f"vd0_low_{corner}_v"] = point.vd0.low
        figures[f"vd0_high_{corner}_v"] = point.vd0.high
        figures[f"vd0_ripple_{corner}_v"] = point.vd0.ripple
        figures[f"vd1_{corner}_v"] = point.vd1
        figures[f"vd2_{corner}_v"] = point.vd2
        figures[f"vout_{corner}_v"] = point.vout
        figures[f"vout_end_{corner}_v"] = point.vout_end
    figures[f"vout_quarter_{slow}_v"] = result.quarter.vout
    figures[f"vout_end_quarter_{slow}_v"] = result.quarter.vout_end

    # knee frequencies
    for corner, point in result.points.items():
        clock = design.targets.clock[corner]
        for stage, knee in stage_knees(point, result.resist[corner]).items():
            figures[f"knee_{stage}_{corner}_hz"] = knee
            figures[f"knee_ratio_{stage}_{corner}"] = knee / clock
        for name, knee in knees(point, result.resist[corner]).items():
            figures[f"knee_{name.replace('.', '_')}_{corner}_hz"] = knee

    # switches at the slowest clock
    for name, resistance in result.resist[slow].items():
        figures[f"ron_{name.replace('.', '_')}_{slow}_ohm"] = resistance
    point = result.points[slow]
    figures[f"ron_input_switch_forward_{slow}_ohm"] = result.forward_ron
    figures[f"output_drop_mean_{slow}_v"] = point.vd2 - point.vout
    leaky = models.leakiest(result.off)
    figures[f"input_switch_off_{leaky}_a"] = result.off[leaky]

    # capacitors
    for corner, point in result.points.items():
        for stage in STAGES:
            figures[f"capacitance_{stage}_{corner}_f"] = point.stages[stage].capacitance
        figures[f"reservoir_{corner}_f"] = result.reservoir_c[corner]
        figures[f"dscc_dump_{corner}_pc"] = point.dump * 1e12
    for corner in result.points:
        for stage in STAGES:
            figures[f"gate_current_{stage}_{corner}_a"] = gate_current(result, stage, corner)
    figures["flying_area_um2"] = sum(2 * result.capacitors[stage].area for stage in STAGES)
    figures["reservoir_area_um2"] = result.reservoir.area
    return {key: _round(value) for key, value in figures.items()}


# ------------------------------------------------------------------------------
#  File
# ------------------------------------------------------------------------------

def content(result, made_by):
    design, slow = result.design, result.slow
    stages = {}
    for stage in STAGES:
        fixed = design.stages[stage]
        point = result.points[slow].stages[stage]
        stages[stage] = {
            "switch_n":    sized_device(result.switches[f"{stage}.switch_n"]),
            "switch_p":    sized_device(result.switches[f"{stage}.switch_p"]),
            "dscc_p":      device(fixed.dscc_p, "pmos", "design file"),
            "dscc_n":      device(fixed.dscc_n, "nmos", "design file"),
            "dscc_n_bulk": fixed.dscc_n_bulk,
            "capacitor":   capacitor(result.capacitors[stage], point.v_low, point.v_high,
                                     point.charge),
            "bulk_cap":    {**mim(fixed.bulk_cap), "to": fixed.bulk_cap.plate},
        }
    vd0 = result.points[slow].vd0
    return {
        "made_by":  made_by,
        "kit":      design.kit,
        "cell":     design.cell,
        "clock_hz": {corner: float(value) for corner, value in design.targets.clock.items()},
        "stage1":   stages["stage1"],
        "stage2":   stages["stage2"],
        "aux": {"switch_n":  device(design.aux_switch_n, "nmos", "design file"),
                "switch_p":  device(design.aux_switch_p, "pmos", "design file"),
                "capacitor": mim(design.aux_capacitor)},
        "input_switch":  sized_device(result.switches["input_switch"]),
        "reservoir":     capacitor(result.reservoir, vd0.high, vd0.low,
                                   reservoir_charge(result)),
        "output_switch": sized_device(result.switches["output_switch"]),
        "input_switch_forward": {**sized_device(result.forward),
                                 "nwell_under_vin_v": design.input_forward},
        "selector":      device(design.selector, "pmos", "design file"),
        "selector_vin":  device(design.selector_vin, "pmos", "design file"),
        "steering":      {role: device(size, STEERING[role], "design file")
                          for role, size in design.steering.items()},
        "mim":           {"total_um2": round(result.mim_total, 2),
                          "limit_um2": float(result.mim_rules.total_max)},
        "ron_reading":   RON_READING,
        "quarter_width_model": QUARTER_MODEL,
        "predicted":     predicted(result),
        "proof":         result.proof,
        "from_design_file": design.reasons(),
    }


def write(path, data):
    """The sized file through a temporary name, so a failed run leaves the old one."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    write_text(path, json.dumps(data, indent=1) + "\n")
    return path


# ------------------------------------------------------------------------------
#  Summary
# ------------------------------------------------------------------------------

def summary(result, data):
    slow = result.slow
    figures = data["predicted"]
    lines = [f"{'node':14s} {'construction':12s} {'L um':>5s} {'inst x ng':>9s} {'MOS um2':>9s} "
             f"{'MIM units':>16s} {'V_low':>7s} {'V_high':>7s} {'pC':>6s}"]
    entries = [(stage, data[stage]["capacitor"]) for stage in STAGES]
    entries.append(("reservoir", data["reservoir"]))
    for name, cap in entries:
        unit = cap["mim"]
        units = f"{unit['count']} x {unit['w']:g}x{unit['l']:g}" if unit else "none"
        lines.append(f"{name:14s} {cap['construction']:12s} {cap['l']:5g} "
                     f"{cap['count']:>4d} x {cap['ng']:<2d} {cap['mos_area_um2']:9.0f} "
                     f"{units:>16s} {cap['v_low']:7.4f} {cap['v_high']:7.4f} "
                     f"{cap['charge_pc']:6.2f}")
    lines.append("")
    lines.append(f"{'switch':16s} {'model':13s} {'W um':>7s} {'L um':>5s} {'ng':>4s} "
                 f"{'RON ' + slow:>14s}")
    for name in ("stage1.switch_n", "stage1.switch_p", "stage2.switch_n", "stage2.switch_p",
                 "input_switch", "output_switch"):
        switch = result.switches[name]
        lines.append(f"{name:16s} {MODELS[switch.model]:13s} {switch.w:7.2f} {switch.l:5g} "
                     f"{switch.ng:4d} {result.resist[slow][name]:12.1f} Ohm")
    lines.append("")
    lines.append(f"{'corner':8s} {'clock':>9s} {'VD0':>7s} {'VD1':>7s} {'VD2':>7s} {'VOUT':>7s} "
                 f"{'ripple':>7s} {'knee 1':>9s} {'knee 2':>9s} {'gate, 4 nodes':>14s}")
    for corner, point in result.points.items():
        knee = stage_knees(point, result.resist[corner])
        gate = sum(2 * gate_current(result, stage, corner) for stage in STAGES)
        lines.append(f"{corner:8s} {point.frequency / 1e3:6.0f} kHz {point.vd0.mean:7.4f} "
                     f"{point.vd1:7.4f} {point.vd2:7.4f} {point.vout:7.4f} "
                     f"{point.vd0.ripple * 1000:4.1f} mV {knee['stage1'] / point.frequency:7.2f} x "
                     f"{knee['stage2'] / point.frequency:7.2f} x {gate * 1e9:11.2f} nA")
    leaky = models.leakiest(result.off)
    lines += ["",
              f"VOUT at {slow}, 2 uA: {figures[f'vout_{slow}_v']:.4f} V mean, "
              f"{figures[f'vout_end_{slow}_v']:.4f} V at the end of a delivery (the target "
              f"f C gives {figures['vout_target_v']:.4f} V there with ideal switches)",
              f"main switches at a quarter width: {figures[f'vout_quarter_{slow}_v']:.4f} V "
              f"mean, {figures[f'vout_end_quarter_{slow}_v']:.4f} V at the end of a delivery",
              f"input switch off at {leaky}: {result.off[leaky] * 1e9:.3f} nA; "
              f"MIM {result.mim_total:.0f} um2 of {result.mim_rules.total_max:.0f} um2 (MIM.gR)",
              f"input switch with its n-well {result.design.input_forward:g} V under VIN while "
              f"running: {result.forward.w:g} um against {result.switches['input_switch'].w:g} um",
              f"RON reading: {RON_READING}"]
    taken = [name for name in data["from_design_file"]
             if not name.startswith(("budgets.", "switches", "supply_switches", "capacitors"))]
    lines.append(f"taken from the design file, not sized: {', '.join(taken)}")
    return "\n".join(lines)
