# ==============================================================================
#  pump.py -- sizing of the bulk-biased pump from its targets
# ==============================================================================

from dataclasses import dataclass, replace
import math

import numpy as np

from .. import gmid, models
from ..gmid import GmidError, capacitor
from ..models import ModelError
from . import rules
from .charge import Node, Supply, area_for_swing, burst_peak, supply, transfer_drop
from .design import SizingError

STAGES    = ("stage1", "stage2")
SWITCHES  = ("stage1.switch_n", "stage1.switch_p", "stage2.switch_n", "stage2.switch_p")
MODELS    = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# RON is read as VDS / ID of the continuous form at 10 mV, as the proof's bench
# reads it. The small-signal value at VDS near 0 lies 1.02 to 1.22 times lower
# in weak inversion, so this reading sizes the switches slightly wider.
RON_VDS     = 0.01          # V
RON_READING = "VDS / ID of the continuous form at VDS = 10 mV, as the proof's bench reads RON"

QUARTER_MODEL = ("main-stage RON four times higher at the sized pump's biases; each switch "
                 "leaves (q / C) / (exp(T / (2 RON C)) - 1) of its gap at the end of its half "
                 "period, C the node's greatest capacitance over its swing")

# proof benches: rl500's load, and the clocks of the pump benches at VIN
VCE_LOAD    = 500e3         # Ohm
BENCH_SWING = 1.0           # share of VIN
LOAD_TOL    = 1e-11         # A, settled load current of a resistive load

# reservoir on VD0: nmos gate on VD0, source, drain and bulk on VSS
RESERVOIR = "nmos"

# gate capacitance of a switch is read from the capacitor table here, about Cox
COX_VOLTS = 1.2
PARASITIC_TOL = 0.05e-12  # F

# a stage-1 bulk-net dump takes at most this share of the VD0 ripple budget
DUMP_SHARE = 0.5

SWING_STEP  = 1e-3          # V, coarse split of the swing between the stages
SWING_FINE  = 2e-5          # V
MAX_ROUNDS  = 30
SOLVE_LIMIT = 200
SOLVE_TOL   = 1e-9          # V

# the drives of flying-node-gated switches follow the stage gains, which
# converges slowly, so the biased point settles to 1 uV in up to 200 rounds
SETTLE_TOL    = 1e-6        # V
SETTLE_ROUNDS = 200
R_SPAN      = (1.0, 1e9)    # Ohm, input switch search
NARROW      = 0.8           # finger search starts at this share of the width needed


# ------------------------------------------------------------------------------
#  Sizes
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Switch:
    model:  str             # nmos or pmos
    l:      float           # um
    finger: float           # um
    ng:     int
    source: str = "sized"

    @property
    def w(self):
        return round(self.finger * self.ng, 2)


@dataclass(frozen=True)
class Capacitor:
    construction: str
    l:            float     # um
    finger:       float     # um
    ng:           int
    count:        int
    mim:          object    # rules Mim or None

    @property
    def area(self):
        return self.count * self.ng * self.finger * self.l


# ------------------------------------------------------------------------------
#  Tables and fitted devices
# ------------------------------------------------------------------------------

class Models:
    """Capacitor tables and fitted switches of a table folder, each loaded once."""

    def __init__(self, folder, corners):
        self.folder  = folder
        self.corners = corners
        self._tables = {}
        self._fits   = {}

    def _checked(self, table, what, corner):
        if not math.isclose(table.temp, self.corners[corner][1], abs_tol=1e-6):
            raise SizingError(f"{what} table at {corner} was swept at {table.temp:g} C, "
                              f"not {self.corners[corner][1]:g} C")
        return table

    def _table(self, loader, name, corner):
        key = (loader, name, corner)
        if key not in self._tables:
            try:
                table = loader(name, corner, self.folder)
            except GmidError as error:
                raise SizingError(str(error))
            self._tables[key] = self._checked(table, name, corner)
        return self._tables[key]

    def capacitor(self, construction, corner):
        return self._table(capacitor.load, construction, corner)

    def _device_table(self, model, corner):
        return self._table(gmid.load, model, corner)

    def lengths(self, construction, corner):
        return [float(l) for l in self.capacitor(construction, corner).axes["l"]]

    def fingers(self, model, corner):
        return [float(w) for w in self._device_table(model, corner).axes["wf"]]

    def device(self, model, corner, length, finger):
        key = (model, corner, length, finger)
        if key not in self._fits:
            try:
                self._fits[key] = models.fit_device(self._device_table(model, corner), length,
                                                    finger, report=None)
            except (ModelError, GmidError) as error:
                raise SizingError(f"{model} fit at {corner}, L = {length:g} um, "
                                  f"finger {finger:g} um: {error}")
        return self._fits[key]


def on_resistance(device, vgs, vsb, width):
    """RON in Ohm of WIDTH um at the RON reading."""
    try:
        current = device.continuous_current(vgs, RON_VDS, max(vsb, models.VSB_MIN), width * 1e-6)
    except ModelError as error:
        raise SizingError(str(error))
    if not current > 0:
        raise SizingError(f"no channel current at VGS = {vgs:g} V, VSB = {vsb:g} V")
    return RON_VDS / current


def off_current(device, vds, width):
    try:
        return device.continuous_current(0.0, vds, 0.0, width * 1e-6)
    except ModelError as error:
        raise SizingError(str(error))


def current(device, vgs, vds, vsb, width):
    """Continuous-form drain current in A of WIDTH um, biases in the conducting sense."""
    try:
        return device.continuous_current(vgs, vds, max(vsb, models.VSB_MIN), width * 1e-6)
    except ModelError as error:
        raise SizingError(str(error))


def sense(model, terminals):
    """VGS, VDS and VSB in the conducting sense of {gate, source, drain, bulk} in V."""
    gate, source, drain, bulk = (terminals[node] for node in ("gate", "source", "drain", "bulk"))
    if model == "nmos":
        return gate - source, drain - source, source - bulk
    return source - gate, source - drain, bulk - source


# ------------------------------------------------------------------------------
#  Picks
# ------------------------------------------------------------------------------

def slowest_clock(clock):
    """Corner of the least clock frequency, where each node moves most charge."""
    return min(clock, key=lambda corner: clock[corner])


def greatest(values):
    """Key of the greatest value of a dict."""
    return max(values, key=lambda key: values[key])


def least(values):
    return min(values, key=lambda key: values[key])


# ------------------------------------------------------------------------------
#  Operating point
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class StagePoint:
    v_low:       float      # V across the capacitor, end of the charge phase
    v_high:      float      # V across the capacitor, end of the delivery phase
    charge:      float      # C per half period
    capacitance: float      # F, greatest over the swing
    drop_n:      float      # V left across the NMOS at the end of its phase
    drop_p:      float      # V left across the PMOS path
    gate:        float      # A, gate current at V_low


@dataclass(frozen=True)
class Point:
    corner:    str
    frequency: float        # Hz
    charge:    float        # C per half period of the load
    vd0:       object       # charge.Supply
    vd1:       float        # V
    vd2:       float        # V, mean
    vout:      float        # V, mean
    vout_end:  float        # V, at the end of a delivery, the lowest
    stages:    dict         # {stage: StagePoint}
    dump:      float        # C, stage-1 bulk net into VD0 per half period

    @property
    def half_period(self):
        return 0.5 / self.frequency


def solve(nodes, bulk, vin, iout, frequency, corner, resist=None, reservoir=0.0, cout=0.0,
          parasitic=None, swing=None):
    """VD0 to VOUT at IOUT with the given nodes, bulk-net capacitors and switches.

    RESIST holds the switch resistances; without it the switches are ideal and
    VD0 is VIN. Each node moves the load's charge and its bulk net's swing per
    half period, and the nodes' phase voltages follow from the capacitor
    tables stage by stage. For the switch losses a node is taken as a linear
    capacitor of its greatest capacitance over the swing.

    PARASITIC holds each node's switch gate capacitance, which the node lifts
    by its stage's gain each half period like a bulk net, without the dump.

    A node's gate current, read at V_low, flows in both phases: the capacitor
    swings by the charge it delivers plus one half period of it, and draws
    one more half period's worth from the rail below.

    VOUT falls over each delivery as the load drains COUT and the delivering
    node together; the mean VOUT is taken over that ramp from its end value,
    the node and COUT taken as sharing their charge at once at the edge.
    """
    half = 0.5 / frequency
    charge = iout * half
    swing = vin if swing is None else swing
    r = resist or {}
    parasitic = parasitic or {stage: 0.0 for stage in STAGES}
    vd0 = Supply(vin, vin, vin, vin, vin)
    vd1, vout = 2 * vin, 3 * vin
    low1, c1 = vin, None
    gate1 = gate2 = 0.0
    drops = {name: 0.0 for name in ("n1", "p1", "n2", "p2")}
    previous = None

    for _ in range(SOLVE_LIMIT):
        # stage 1, charged from VD0 behind the input switch and its reservoir
        dump = bulk["stage1"] * max(vd1 - vd0.mean, 0.0)
        charge1 = (charge + dump + parasitic["stage1"] * max(vd1 - vd0.mean, 0.0)
                   + (2 * gate2 + gate1) * half)
        if c1 is not None and "input_switch" in r:
            vd0 = supply(vin, r["input_switch"], reservoir, r["stage1.switch_n"], c1,
                         charge1 + gate1 * half, dump, half)
            low1 = vd0.node
        elif c1 is not None:
            low1 = vin - transfer_drop(charge1, r.get("stage1.switch_n", 0.0), c1, frequency)
        high1 = nodes["stage1"].high_voltage(low1, charge1)
        c1 = nodes["stage1"].settle_capacitance(high1, low1)
        gate1 = nodes["stage1"].gate_current(low1)
        drops["n1"] = vd0.end - low1
        drops["p1"] = transfer_drop(charge1, r.get("stage1.switch_p", 0.0), c1, frequency)
        vd1 = high1 + swing - drops["p1"]

        # stage 2, whose delivery runs through the output switch
        charge2 = (charge + (bulk["stage2"] + parasitic["stage2"]) * max(vout - vd1, 0.0)
                   + gate2 * half)
        low2 = vd1 - drops["n2"]
        high2 = nodes["stage2"].high_voltage(low2, charge2)
        c2 = nodes["stage2"].settle_capacitance(high2, low2)
        gate2 = nodes["stage2"].gate_current(low2)
        path = r.get("stage2.switch_p", 0.0) + r.get("output_switch", 0.0)
        drops["n2"] = transfer_drop(charge2, r.get("stage2.switch_n", 0.0), c2, frequency)
        drops["p2"] = transfer_drop(charge2, path, c2, frequency)
        vout = high2 + swing - drops["p2"]

        state = np.array([low1, vd0.mean, vd1, vout, gate1 * 1e3, gate2 * 1e3, *drops.values()])
        if previous is not None and np.max(np.abs(state - previous)) < SOLVE_TOL:
            break
        previous = state
    else:
        raise SizingError(f"operating point at {corner} did not settle in {SOLVE_LIMIT} rounds")

    # output ripple, the stage-2 node read over VOUT - VIN during its delivery
    ramp = Node(nodes["stage2"].table, nodes["stage2"].length, nodes["stage2"].area,
                nodes["stage2"].mim + cout)
    mean = ramp.mean_voltage(vout - swing, charge + gate2 * half) + swing
    vd2 = mean + iout * r.get("output_switch", 0.0)

    stages = {"stage1": StagePoint(low1, high1, charge1, c1, drops["n1"], drops["p1"], gate1),
              "stage2": StagePoint(low2, high2, charge2, c2, drops["n2"], drops["p2"], gate2)}
    return Point(corner, frequency, charge, vd0, vd1, vd2, mean, vout, stages, dump)


def knees(point, resist):
    """{switch: knee frequency} of the stage switches, the output switch counted
    with the stage-2 PMOS whose delivery it carries."""
    found = {}
    for name in SWITCHES:
        stage = point.stages[name.split(".")[0]]
        resistance = resist[name]
        if name == "stage2.switch_p":
            resistance += resist["output_switch"]
        try:
            found[name] = models.knee_frequency(resistance, stage.capacitance)
        except ModelError as error:
            raise SizingError(f"{name}: {error}")
    return found


def stage_knees(point, resist):
    """Knee of each stage, the least of its two switches."""
    found = knees(point, resist)
    return {stage: found[least({name: found[name] for name in SWITCHES
                                if name.startswith(stage)})]
            for stage in STAGES}


# ------------------------------------------------------------------------------
#  Biases
# ------------------------------------------------------------------------------

def biases(point, vin, vneg, swing=None):
    """(VGS, VSB) of every switch in its conducting phase, in the conducting sense.

    The DSCC puts a conducting device's bulk on the rail of the other side of
    its stage, VD(k-1) - VDk from its source at the 2 uA point, with VD2 at the
    end of a delivery. A switch gated by a flying node (both NMOS and the
    stage-2 PMOS) has VIN of drive at the start of its transfer and only the
    stage's gain VDk - VD(k-1) at its end, so it is read at the mean of the
    two. At VIN alone the pump sized this way did not start at ss_0c. The
    stage-1 PMOS has its gate on the clock at 0 V and its source near VD1.

    The NMOS switches are read with their bulk on their source. The DSCC's
    high-side PMOS has only the stage gain of drive, and at ss_0c it left the
    bulk nets near the low rail in the schematic runs, so the forward bias
    that it should give the NMOS is not counted on.
    """
    swing = vin if swing is None else swing
    vd0 = point.vd0.mean
    vd2 = point.vout_end + point.vd2 - point.vout
    drive1 = 0.5 * (swing + point.vd1 - vd0)
    drive2 = 0.5 * (swing + vd2 - point.vd1)
    return {
        "stage1.switch_n": (drive1, 0.0),
        "stage1.switch_p": (point.vd1, vd0 - point.vd1),
        "stage2.switch_n": (drive2, 0.0),
        "stage2.switch_p": (drive2, point.vd1 - vd2),
        # gate on VNEG, n-well on the selector output, which the unloaded
        # auxiliary stage holds at VD3 = VD2 + VIN
        "output_switch":   (vd2 - vneg, vin),
        # gate on VNEG, n-well on VIN
        "input_switch":    (vin - vneg, 0.0),
    }


def resistances(switches, point, vin, vneg, model_set, swing=None):
    """{switch: RON} at POINT's corner and biases."""
    bias = biases(point, vin, vneg, swing)
    found = {}
    for name, switch in switches.items():
        device = model_set.device(switch.model, point.corner, switch.l, switch.finger)
        vgs, vsb = bias[name]
        found[name] = on_resistance(device, vgs, vsb, switch.w)
    return found


# ------------------------------------------------------------------------------
#  Flying capacitors
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Split:
    swing:        dict      # {stage: V}
    choice:       dict      # {stage: (construction, l)}
    area:         dict      # {stage: um2}


def splits(design, model_set, corner, density, bulk):
    """Every pairing of stage constructions and lengths at its least total gate
    area over the split of the swing, least area first.

    With ideal switches and VD0 = VIN, VOUT = 3 VIN - s1 - s2, so the target
    f C sets s1 + s2 = IOUT / fc_target. MIM is taken over all of each area.
    """
    targets = design.targets
    total = targets.iout / targets.fc_target
    clock = targets.clock_swing
    if total >= clock:
        raise SizingError(f"a swing of {total:.3f} V per two stages leaves no headroom at "
                          f"VIN = {targets.vin:g} V")
    charge = targets.iout * 0.5 / targets.clock[corner]
    candidates = [(construction, l) for construction in design.constructions
                  for l in model_set.lengths(construction, corner)]
    tables = {construction: model_set.capacitor(construction, corner)
              for construction in design.constructions}

    def areas(stage, candidate, first):
        construction, l = candidate
        swing = first if stage == "stage1" else total - first
        v_low = targets.vin if stage == "stage1" else targets.vin + clock - first
        need = charge + bulk[stage] * (clock - swing)
        return np.array([area_for_swing(tables[construction], l, *values, density.area)
                         for values in np.broadcast(v_low, swing, need)])

    coarse = np.arange(SWING_STEP, total - SWING_STEP / 2, SWING_STEP)
    ones = {candidate: areas("stage1", candidate, coarse) for candidate in candidates}
    twos = {candidate: areas("stage2", candidate, coarse) for candidate in candidates}
    found = []
    for one in candidates:
        for two in candidates:
            sums = ones[one] + twos[two]
            if not np.any(np.isfinite(sums)):
                continue
            middle = float(coarse[int(np.argmin(sums))])
            fine = np.arange(max(middle - SWING_STEP, SWING_FINE),
                             min(middle + SWING_STEP, total - SWING_FINE), SWING_FINE)
            area1, area2 = areas("stage1", one, fine), areas("stage2", two, fine)
            index = int(np.argmin(area1 + area2))
            first = float(fine[index])
            found.append(Split({"stage1": first, "stage2": total - first},
                               {"stage1": one, "stage2": two},
                               {"stage1": float(area1[index]), "stage2": float(area2[index])}))
    if not found:
        raise SizingError(f"no construction gives {charge * 1e12:.2f} pC over a total swing "
                          f"of {total:.3f} V")
    return sorted(found, key=lambda split: split.area["stage1"] + split.area["stage2"])


def instances(construction, l, area, finger, ng_max):
    """Instances of up to NG_MAX fingers that hold at least AREA um2."""
    per_instance = ng_max * finger * l
    count = max(1, math.ceil(area / per_instance - 1e-9))
    ng = max(1, math.ceil(area / (count * finger * l) - 1e-9))
    return Capacitor(construction, l, finger, ng, count, None)


def covered(cap, mim_rules):
    """The capacitor with cmim units over all of its gate area that the units allow."""
    return replace(cap, mim=rules.units(cap.area, mim_rules.unit_max))


def plate_area(cap):
    """Gate and cmim area of a capacitor, um2."""
    return cap.area + (cap.mim.area if cap.mim else 0.0)


def node(model_set, cap, corner, density):
    mim = density.capacitance(cap.mim) if cap.mim else 0.0
    return Node(model_set.capacitor(cap.construction, corner), cap.l, cap.area, mim)


# ------------------------------------------------------------------------------
#  Switch widths
# ------------------------------------------------------------------------------

def width_for(model_set, model, length, finger_max, needs):
    """Fingers of the least width whose RON meets every (corner, VGS, VSB, R_max) of NEEDS.

    Fingers are the table's finger widths up to FINGER_MAX, since each fit
    holds at one finger width. A switch narrower than the widest finger takes
    one finger of the least width that holds it.
    """
    corner = needs[0][0]
    grid = sorted(w for w in model_set.fingers(model, corner) if w <= finger_max + 1e-9)
    if not grid:
        raise SizingError(f"no {model} table finger width up to {finger_max:g} um")

    def needed(finger):
        widths = []
        for corner, vgs, vsb, r_max in needs:
            if not r_max > 0:
                raise SizingError(f"{model} switch needs RON below {r_max:g} Ohm at {corner}")
            device = model_set.device(model, corner, length, finger)
            widths.append(finger * on_resistance(device, vgs, vsb, finger) / r_max)
        return max(widths)

    widest = grid[-1]
    width = needed(widest)
    if width >= widest:
        return Switch(model, length, widest, math.ceil(width / widest - 1e-9))

    # narrower fingers shift VTH by tens of mV at most, so fingers well below
    # the width needed at the widest one are not fitted
    for finger in grid:
        if finger >= NARROW * width and needed(finger) <= finger:
            return Switch(model, length, finger, 1)
    return Switch(model, length, widest, 1)


def input_limit(vin, budgets, c_res, point, r_n1):
    """Greatest input switch RON that keeps VD0's ripple and drop in budget at POINT,
    with R_N1 the stage-1 NMOS that charges the node."""
    stage = point.stages["stage1"]

    def meets(r_in):
        vd0 = supply(vin, r_in, c_res, r_n1, stage.capacitance,
                     stage.charge + stage.gate * point.half_period, point.dump,
                     point.half_period)
        return vd0.ripple <= budgets.vd0_ripple and vin - vd0.low <= budgets.input_drop

    low, high = math.log(R_SPAN[0]), math.log(R_SPAN[1])
    if not meets(R_SPAN[0]):
        raise SizingError(f"at {point.corner} no input switch keeps VD0 within "
                          f"{budgets.vd0_ripple * 1000:g} mV of ripple with the reservoir's "
                          f"{c_res * 1e12:.1f} pF")
    if meets(R_SPAN[1]):
        return R_SPAN[1]
    for _ in range(80):
        middle = 0.5 * (low + high)
        if meets(math.exp(middle)):
            low = middle
        else:
            high = middle
    return math.exp(low)


# ------------------------------------------------------------------------------
#  Sizing
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    design:      object
    models:      object
    slow:        str
    split:       Split
    capacitors:  dict       # {stage: Capacitor}
    reservoir:   Capacitor
    switches:    dict       # {name: Switch}
    points:      dict       # {corner: Point}
    resist:      dict       # {corner: {switch: RON}}
    reservoir_c: dict       # {corner: F}
    density:     dict
    mim_rules:   object
    mim_total:   float      # um2
    quarter:     Point
    off:         dict       # {corner: A} of the input switch
    passed:      list       # (split, corner, A) of smaller pairings over the gate budget
    forward:     Switch     # input switch with its n-well under VIN while running
    forward_ron: float      # Ohm, its RON at the slowest corner
    proof:       dict       # predicted figures and biases of the proof's benches


def widest(old, new):
    """NEW, but never narrower than OLD; rounds then cannot cycle at a finger step."""
    if old is None or new.w >= old.w:
        return new
    return old


class _Pump:
    """State of one sizing run. Drive is sized at the corner of the slowest clock
    and every corner is checked."""

    def __init__(self, design, model_set, density, mim_rules):
        self.design    = design
        self.models    = model_set
        self.density   = density
        self.mim_rules = mim_rules
        self.targets   = design.targets
        self.budgets   = design.budgets
        self.corners   = list(design.targets.clock)
        for corner in self.corners:
            if corner not in density:
                raise SizingError(f"no cap_cmim figure at {corner}")
        self.slow = slowest_clock(self.targets.clock)
        self.bulk = {corner: {stage: density[corner].capacitance(design.stages[stage].bulk_cap)
                              for stage in STAGES}
                     for corner in self.corners}
        self.parasitic = {corner: {stage: 0.0 for stage in STAGES} for corner in self.corners}
        self.stage1_area = 0.0

    def nodes(self, capacitors, corner):
        return {stage: node(self.models, capacitors[stage], corner, self.density[corner])
                for stage in STAGES}

    def solve(self, capacitors, corner, resist=None, reservoir=0.0, iout=None, swing=None):
        return solve(self.nodes(capacitors, corner), self.bulk[corner], self.targets.vin,
                     self.targets.iout if iout is None else iout, self.targets.clock[corner],
                     corner, resist, reservoir, self.targets.cout, self.parasitic[corner],
                     self.targets.clock_swing if swing is None else swing)

    def gate_capacitance(self, switches):
        """{corner: {stage: F}} of the switch and DSCC gates on one flying node.

        A node carries the gates of the opposite branch's NMOS, of the stage-2
        PMOS (the stage-1 PMOS gates are the clocks) and of its DSCC pair, each
        at the capacitor table's value at 1.2 V, about Cox. Junctions are not
        counted.
        """
        found = {}
        for corner in self.corners:
            found[corner] = {}
            for stage in STAGES:
                fixed = self.design.stages[stage]
                gates = [("nmos", switches[f"{stage}.switch_n"]), ("pmos", fixed.dscc_p),
                         ("nmos", fixed.dscc_n)]
                if stage == "stage2":
                    gates.append(("pmos", switches["stage2.switch_p"]))
                total = 0.0
                for model, size in gates:
                    table = self.models.capacitor(model, corner)
                    total += table.lookup("c_a", COX_VOLTS, table.axes["l"][0]) * size.w * size.l
                found[corner][stage] = total
        return found

    def ron(self, name, switch, point):
        return resistances({name: switch}, point, self.targets.vin, self.targets.vneg,
                           self.models, self.targets.clock_swing)[name]

    # flying capacitors

    def gate_total(self, capacitors):
        """{corner: gate current of the four flying nodes} with ideal switches."""
        found = {}
        for corner in self.corners:
            point = self.solve(capacitors, corner)
            found[corner] = sum(2 * point.stages[stage].gate for stage in STAGES)
        return found

    def quantized(self, split):
        capacitors = {}
        for stage in STAGES:
            construction, l = split.choice[stage]
            cap = instances(construction, l, split.area[stage], self.design.cap_finger,
                            self.design.cap_ng_max)
            capacitors[stage] = covered(cap, self.mim_rules)

        # the cmim units fall a little short of the gate area and the gate
        # current adds charge, so stage 2 takes fingers until the ideal VOUT is
        # back on target
        target = (self.targets.vin + 2 * self.targets.clock_swing
                  - self.targets.iout / self.targets.fc_target)
        for _ in range(1000):
            if self.solve(capacitors, self.slow).vout_end >= target - 1e-12:
                return capacitors
            cap = capacitors["stage2"]
            cap = replace(cap, ng=cap.ng + 1) if cap.ng < self.design.cap_ng_max else \
                replace(cap, count=cap.count + 1)
            capacitors["stage2"] = covered(cap, self.mim_rules)
        raise SizingError("the flying capacitors do not reach the target f C")

    def capacitors(self):
        """The pairing of least area whose gate current at its leakiest corner is in
        budget; the pairings passed over are kept for the summary."""
        passed = []
        lifted = {stage: self.bulk[self.slow][stage] + self.parasitic[self.slow][stage]
                  for stage in STAGES}
        for split in splits(self.design, self.models, self.slow, self.density[self.slow], lifted):
            capacitors = self.quantized(split)
            gate = self.gate_total(capacitors)
            worst = greatest(gate)
            if gate[worst] <= self.budgets.gate:
                return split, capacitors, passed
            passed.append((split, worst, gate[worst]))
        raise SizingError(f"no capacitor construction keeps the flying nodes' gate current "
                          f"within {self.budgets.gate * 1e9:g} nA; the least is "
                          f"{min(item[2] for item in passed) * 1e9:.0f} nA")

    # reservoir

    def window(self, point):
        top = point.vd0.high if point.vd0.ripple > 0 else self.targets.vin
        return top - self.budgets.vd0_ripple, top

    def reservoir(self, point):
        """MOS capacitor on VD0 that takes a stage-1 bulk-net dump within DUMP_SHARE
        of the ripple budget, MIM over it, the length of least area."""
        need = point.dump / (DUMP_SHARE * self.budgets.vd0_ripple)
        bottom, top = self.window(point)
        table = self.models.capacitor(RESERVOIR, point.corner)
        areas = {l: need * (top - bottom)
                 / Node(table, l, 1.0, self.density[point.corner].area).charge(bottom, top)
                 for l in self.models.lengths(RESERVOIR, point.corner)}
        l = least(areas)

        cap = instances(RESERVOIR, l, areas[l], self.design.cap_finger, self.design.cap_ng_max)
        cap = covered(cap, self.mim_rules)

        # At cold start every plate is near 0 V, where MOS and cmim hold about
        # the same per um2, so the first edges share VD0 with a stage-1 node by
        # area. The reservoir keeps its budget's share of that node's area.
        while plate_area(cap) < self.budgets.reservoir * self.stage1_area:
            cap = covered(replace(cap, count=cap.count + 1), self.mim_rules)
        return cap

    def reservoir_capacitance(self, cap, point):
        """Linear capacitance of the reservoir over VD0's window at POINT."""
        bottom, top = self.window(point)
        held = node(self.models, cap, point.corner, self.density[point.corner])
        return held.charge(bottom, top) / (top - bottom)

    # switches

    def switches(self, point, previous, c_res):
        design, ratio = self.design, self.budgets.knee_ratio
        vin, vneg, corner = self.targets.vin, self.targets.vneg, point.corner
        bias = biases(point, vin, vneg, self.targets.clock_swing)
        sized = {}

        # output switch at the peak of a stage-2 delivery; the first round takes
        # the delivery at the knee target
        stage2 = point.stages["stage2"]
        if previous:
            tau = (self.ron("stage2.switch_p", previous["stage2.switch_p"], point)
                   + self.ron("output_switch", previous["output_switch"], point)) \
                * stage2.capacitance
        else:
            tau = 1.0 / (4.0 * ratio * point.frequency)
        peak = burst_peak(stage2.charge, tau, point.half_period)
        need = [(corner, *bias["output_switch"], self.budgets.output_drop / peak)]
        sized["output_switch"] = width_for(self.models, "pmos", design.supply_l,
                                           design.finger_max, need)
        r_out = self.ron("output_switch", sized["output_switch"], point)

        # stage switches from the knee frequency
        for name in SWITCHES:
            stage, kind = name.split(".")
            model = "nmos" if kind == "switch_n" else "pmos"
            length = design.nmos_l if model == "nmos" else design.pmos_l
            r_max = 1.0 / (4.0 * ratio * point.frequency * point.stages[stage].capacitance)
            if name == "stage2.switch_p":
                r_max -= r_out
            sized[name] = width_for(self.models, model, length, design.finger_max,
                                    [(corner, *bias[name], r_max)])

        if previous:
            sized = {name: widest(previous[name], switch) for name, switch in sized.items()}
        sized["input_switch"] = self.input_switch(point, sized["stage1.switch_n"], c_res)
        return sized

    def input_switch(self, point, switch_n, c_res, forward=0.0):
        """Input switch that keeps VD0's ripple and drop in budget with the reservoir.

        FORWARD puts its n-well that far under VIN while running, in place of on VIN.
        """
        r_n1 = self.ron("stage1.switch_n", switch_n, point)
        r_max = input_limit(self.targets.vin, self.budgets, c_res, point, r_n1)
        vgs, vsb = biases(point, self.targets.vin, self.targets.vneg,
                          self.targets.clock_swing)["input_switch"]
        return width_for(self.models, "pmos", self.design.supply_l, self.design.finger_max,
                         [(point.corner, vgs, vsb - forward, r_max)])

    def leaks(self, switch):
        off = self.input_off(switch)
        return off[models.leakiest(off)] > self.budgets.input_off

    def grown(self, point, switch_n, reservoir):
        """The least reservoir, in whole fingers, whose input switch leaks within its share."""
        def fits(fingers):
            cap = instances(RESERVOIR, reservoir.l, fingers * reservoir.finger * reservoir.l,
                            reservoir.finger, self.design.cap_ng_max)
            cap = covered(cap, self.mim_rules)
            switch = self.input_switch(point, switch_n, self.reservoir_capacitance(cap, point))
            return cap, not self.leaks(switch)

        low = reservoir.count * reservoir.ng
        high = low
        for _ in range(20):
            high *= 2
            if fits(high)[1]:
                break
        else:
            raise SizingError(f"no reservoir up to {high * reservoir.finger * reservoir.l:.0f} "
                              f"um2 lets the input switch leak within "
                              f"{self.budgets.input_off * 1e9:g} nA")
        while high - low > 1:
            middle = (low + high) // 2
            if fits(middle)[1]:
                high = middle
            else:
                low = middle
        return fits(high)[0]

    def input_off(self, switch):
        """Off current of the input switch at every corner: gate and n-well on the
        selector output at VIN, VIN across it."""
        return {corner: off_current(self.models.device(switch.model, corner, switch.l,
                                                       switch.finger),
                                    self.targets.vin, switch.w)
                for corner in self.corners}

    # whole run

    def settle(self, capacitors, switches, reservoir, corner, iout=None, swing=None):
        """Operating point at CORNER whose switch biases are its own."""
        swing = self.targets.clock_swing if swing is None else swing
        point = self.solve(capacitors, corner, iout=iout, swing=swing)
        for _ in range(SETTLE_ROUNDS):
            resist = resistances(switches, point, self.targets.vin, self.targets.vneg,
                                 self.models, swing)
            c_res = self.reservoir_capacitance(reservoir, point)
            again = self.solve(capacitors, corner, resist, c_res, iout, swing)
            moved = abs(again.vout - point.vout) + abs(again.vd1 - point.vd1)
            point = again
            if moved < SETTLE_TOL:
                return point, resist, c_res
        raise SizingError(f"operating point at {corner} did not settle with its own biases")

    def run(self):
        for name, stage in self.design.stages.items():
            rules.check_unit(f"{name}.bulk_cap", stage.bulk_cap, self.mim_rules)
        rules.check_unit("aux.capacitor", self.design.aux_capacitor, self.mim_rules)
        rules.check_total(self.design.fixed_mim_area(), self.mim_rules,
                          f"{self.design.path}, bulk-net and auxiliary units alone,")

        # the switch gates load the flying nodes, so the capacitors are chosen
        # again until the switches that they need stop growing
        for _ in range(MAX_ROUNDS):
            split, capacitors, passed, switches, reservoir = self.round()
            # the load only grows, so rounds that trade width for swing end
            loaded = self.gate_capacitance(switches)
            moved = max(loaded[corner][stage] - self.parasitic[corner][stage]
                        for corner in self.corners for stage in STAGES)
            self.parasitic = {corner: {stage: max(loaded[corner][stage],
                                                  self.parasitic[corner][stage])
                                       for stage in STAGES} for corner in self.corners}
            if moved < PARASITIC_TOL:
                break
        else:
            raise SizingError(f"flying nodes and switch gates did not settle in {MAX_ROUNDS} rounds")
        split, capacitors, passed, switches, reservoir = self.round()
        return self.finish(split, capacitors, passed, switches, reservoir)

    def round(self):
        """Capacitors at the present gate load, then switches and reservoir."""
        split, capacitors, passed = self.capacitors()
        self.stage1_area = plate_area(capacitors["stage1"])
        point = self.solve(capacitors, self.slow)
        switches, reservoir, state = None, None, None
        for _ in range(MAX_ROUNDS):
            floor = self.reservoir(point)
            if reservoir is None or floor.area > reservoir.area:
                reservoir = floor
            switches = self.switches(point, switches, self.reservoir_capacitance(reservoir, point))
            if self.leaks(switches["input_switch"]):
                reservoir = self.grown(point, switches["stage1.switch_n"], reservoir)
            c_res = self.reservoir_capacitance(reservoir, point)
            switches["input_switch"] = self.input_switch(point, switches["stage1.switch_n"], c_res)
            # the next round sizes at the point whose biases are its own, since
            # the flying-node drives follow the stage gains
            point, _, _ = self.settle(capacitors, switches, reservoir, self.slow)
            now = (tuple((name, switch.finger, switch.ng) for name, switch in switches.items()),
                   (reservoir.l, reservoir.ng, reservoir.count))
            if now == state:
                break
            state = now
        else:
            raise SizingError(f"switch widths did not settle in {MAX_ROUNDS} rounds")
        return split, capacitors, passed, switches, reservoir

    def finish(self, split, capacitors, passed, switches, reservoir):
        # every corner at the settled sizes
        points, resist, c_res = {}, {}, {}
        for corner in self.corners:
            points[corner], resist[corner], c_res[corner] = self.settle(capacitors, switches,
                                                                        reservoir, corner)

        # Main-stage switches cut to a quarter of their width hold RON four
        # times higher at the sized pump's biases. With biases of its own the
        # stage-1 PMOS, read at VGS = VD1, weakens as VD1 falls and the
        # operating point runs away, so those are not used.
        quarter_r = dict(resist[self.slow])
        for name in SWITCHES:
            quarter_r[name] *= 4.0
        quarter = self.solve(capacitors, self.slow, quarter_r, c_res[self.slow])

        mim_total = (sum(2 * capacitors[stage].mim.area for stage in STAGES
                         if capacitors[stage].mim)
                     + (reservoir.mim.area if reservoir.mim else 0.0)
                     + self.design.fixed_mim_area())
        # the same drop and ripple with a forward-biased n-well, for its attempt
        forward = self.input_switch(points[self.slow], switches["stage1.switch_n"],
                                    c_res[self.slow], self.design.input_forward)
        vgs, vsb = biases(points[self.slow], self.targets.vin, self.targets.vneg,
                          self.targets.clock_swing)["input_switch"]
        device = self.models.device(forward.model, self.slow, forward.l, forward.finger)
        forward_ron = on_resistance(device, vgs, vsb - self.design.input_forward, forward.w)
        proof = self.proof(capacitors, switches, reservoir, points, resist, quarter)
        result = Result(self.design, self.models, self.slow, split, capacitors, reservoir,
                        switches, points, resist, c_res, self.density, self.mim_rules,
                        mim_total, quarter, self.input_off(switches["input_switch"]), passed,
                        forward, forward_ron, proof)
        check(result)
        return result

    # proof predictions

    def loaded(self, capacitors, switches, reservoir, corner, ohms, swing):
        """Operating point into a resistive load of OHMS, its current its own."""
        iout = self.targets.iout
        for _ in range(SOLVE_LIMIT):
            point, _, _ = self.settle(capacitors, switches, reservoir, corner, iout, swing)
            again = point.vout / ohms
            if abs(again - iout) < LOAD_TOL:
                return point
            iout = again
        raise SizingError(f"load current into {ohms:g} Ohm at {corner} did not settle")

    def dscc(self, stage, point, swing):
        """On and off terminals of the stage's DSCC pair at POINT.

        The PMOS lifts the bulk net from the low rail to the high one while
        its gate, the flying node, sits at its charge-phase low. The NMOS
        pulls it back down while the node sits at its delivery high. Each is
        off in the other phase with the whole stage gain across it.
        """
        fixed = self.design.stages[stage]
        node = point.stages[stage]
        low, high = (point.vd0.mean, point.vd1) if stage == "stage1" else (point.vd1, point.vd2)
        node_low, node_high = node.v_low, node.v_high + swing
        well = point.vd2 + self.targets.vin
        below = {"VSS": 0.0, "source": low, "below": point.vd0.mean}
        if fixed.dscc_n_bulk not in below:
            raise SizingError(f"{stage}.dscc_n_bulk {fixed.dscc_n_bulk} has no proof bias")
        return {
            "dscc_p": ("pmos", fixed.dscc_p,
                       {"gate": node_low, "source": high, "drain": low, "bulk": well},
                       {"gate": node_high, "source": high, "drain": low, "bulk": well}),
            "dscc_n": ("nmos", fixed.dscc_n,
                       {"gate": node_high, "source": low, "drain": high,
                        "bulk": below[fixed.dscc_n_bulk]},
                       {"gate": node_low, "source": low, "drain": high,
                        "bulk": below[fixed.dscc_n_bulk]}),
        }

    def proof(self, capacitors, switches, reservoir, points, resist, quarter):
        """Predicted figures of the proof's benches, with the biases they are read at."""
        vin, vneg, swing = self.targets.vin, self.targets.vneg, self.targets.clock_swing
        found = {"switches": {}, "dscc": {}, "capacitors": {}, "vce_rl500": {},
                 "quarter_width": {}}
        for corner, point in points.items():
            bias = biases(point, vin, vneg, swing)
            vd2_end = point.vout_end + point.vd2 - point.vout
            sources = {"stage1.switch_n": point.vd0.mean, "stage1.switch_p": point.vd1,
                       "stage2.switch_n": point.vd1, "stage2.switch_p": vd2_end,
                       "output_switch": vd2_end, "input_switch": vin}
            for name, switch in switches.items():
                vgs, vsb = bias[name]
                source = sources[name]
                step = 1.0 if switch.model == "nmos" else -1.0
                terminals = {"gate": source + step * vgs, "source": source,
                             "drain": source + step * RON_VDS, "bulk": source - step * vsb}
                found["switches"].setdefault(name, {})[corner] = {
                    "on": {key: _rounded(value) for key, value in terminals.items()},
                    "ron_ohm": _rounded(resist[corner][name])}

            for stage in STAGES:
                for role, (model, size, on, off) in self.dscc(stage, point, swing).items():
                    device = self.models.device(model, corner, size.l, size.w / size.ng)
                    on_a = current(device, *sense(model, on), size.w)
                    off_a = current(device, *sense(model, off), size.w)
                    found["dscc"].setdefault(f"{stage}.{role}", {})[corner] = {
                        "on": {key: _rounded(value) for key, value in on.items()},
                        "off": {key: _rounded(value) for key, value in off.items()},
                        "on_a": _rounded(on_a), "off_a": _rounded(off_a),
                        "off_share": _rounded(off_a / on_a)}
                held = point.stages[stage]
                found["capacitors"].setdefault(stage, {})[corner] = {
                    "v_low": _rounded(held.v_low), "v_high": _rounded(held.v_high),
                    "charge_pc": _rounded(held.charge * 1e12)}

            # rl500 runs its clocks at the whole of VIN
            at_load = self.loaded(capacitors, switches, reservoir, corner, VCE_LOAD,
                                  BENCH_SWING * vin)
            found["vce_rl500"][corner] = {"vout_v": _rounded(at_load.vout),
                                          "vce_pct": _rounded(models.vce(at_load.vout, vin))}

        # quarter widths at the sizing's swing and at the whole of VIN
        full, resist_full, c_full = self.settle(capacitors, switches, reservoir, self.slow,
                                                swing=BENCH_SWING * vin)
        quarter_r = {name: value * (4.0 if name in SWITCHES else 1.0)
                     for name, value in resist_full.items()}
        whole = self.solve(capacitors, self.slow, quarter_r, c_full, swing=BENCH_SWING * vin)
        found["quarter_width"][self.slow] = {
            "swing": {"sizing": _rounded(self.targets.swing), "bench": BENCH_SWING},
            "vout_sizing_swing_v": _rounded(quarter.vout),
            "vout_bench_swing_v": _rounded(whole.vout),
            "vout_full_width_bench_swing_v": _rounded(full.vout)}
        found["conditions"] = {"vce_load_ohm": VCE_LOAD, "bench_swing": BENCH_SWING,
                               "ron_vds_v": RON_VDS, "iout_a": self.targets.iout,
                               "nwb": "VD2 + VIN, the unloaded auxiliary stage"}
        return found


def _rounded(value):
    return float(f"{value:.6g}")


def size(design, model_set, density, mim_rules):
    """Sized pump of DESIGN; a target or budget it cannot meet is a SizingError."""
    return _Pump(design, model_set, density, mim_rules).run()


def reservoir_charge(result):
    """Charge the reservoir moves over VD0's swing at the slowest clock."""
    point = result.points[result.slow]
    held = node(result.models, result.reservoir, result.slow, result.density[result.slow])
    return held.charge(point.vd0.low, point.vd0.high)


def gate_current(result, stage, corner):
    """Gate current of one flying node at its charge-phase voltage, in A."""
    return result.points[corner].stages[stage].gate


# ------------------------------------------------------------------------------
#  Checks
# ------------------------------------------------------------------------------

def check_knee(where, knee, clock, ratio):
    if not knee >= ratio * clock:
        raise SizingError(f"{where}: knee {knee / 1e3:.1f} kHz is below {ratio:g} times the "
                          f"{clock / 1e3:g} kHz clock")


def check_drop(where, drop, budget):
    if not drop <= budget:
        raise SizingError(f"{where}: {drop * 1000:.2f} mV is above its {budget * 1000:g} mV budget")


def check_off(where, current, share):
    if not current <= share:
        raise SizingError(f"{where}: off current {current * 1e9:.3f} nA is above its "
                          f"{share * 1e9:g} nA share")


def check_gate(where, current, budget):
    if not current <= budget:
        raise SizingError(f"{where}: gate current {current * 1e9:.1f} nA is above its "
                          f"{budget * 1e9:g} nA budget")


def check_vout(where, vout, target):
    if not vout >= target:
        raise SizingError(f"{where}: VOUT {vout * 1000:.1f} mV is below {target * 1000:g} mV")


def check(result):
    """Every target, budget and rule of a sized result; the first miss is an error.

    Knees, drop and ripple are held at the slowest clock, where they were
    sized; VOUT at IOUT at every corner, at the end of a delivery where it is
    lowest, and the off current at the leakiest.
    """
    design = result.design
    targets, budgets = design.targets, design.budgets
    slow = result.points[result.slow]
    for stage, knee in stage_knees(slow, result.resist[result.slow]).items():
        check_knee(f"{stage} at {result.slow}", knee, targets.clock[result.slow],
                   budgets.knee_ratio)
    check_drop(f"input switch drop at {result.slow}", targets.vin - slow.vd0.low,
               budgets.input_drop)
    check_drop(f"VD0 ripple at {result.slow}", slow.vd0.ripple, budgets.vd0_ripple)
    for corner, point in result.points.items():
        check_vout(f"{corner} at {targets.iout * 1e6:g} uA", point.vout_end, targets.vout)
    gate = {corner: sum(2 * point.stages[stage].gate for stage in STAGES)
            for corner, point in result.points.items()}
    worst = greatest(gate)
    check_gate(f"flying nodes at {worst}", gate[worst], budgets.gate)
    leaky = models.leakiest(result.off)
    check_off(f"input switch at {leaky}", result.off[leaky], budgets.input_off)
    rules.check_total(result.mim_total, result.mim_rules)
