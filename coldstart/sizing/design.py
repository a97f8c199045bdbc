# ==============================================================================
#  design.py -- targets, budgets and fixed sizes of a design file
# ==============================================================================

from dataclasses import dataclass
import math

from ..files import read_toml

KIT           = "ihp-sg13g2"
CONSTRUCTIONS = ("nmos", "pmos")
BULKS         = ("VSS", "source", "below")
FORWARD_MAX   = 0.35     # V, junction forward bias the kit models
GRID          = 0.01        # um, width and length step
STAGES        = ("stage1", "stage2")
STEERING      = {"logic_p": "pmos", "logic_n": "nmos", "level_p": "pmos", "level_n": "nmos",
                 "gate_p": "pmos", "gate_n": "nmos", "well_p": "pmos"}


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Size:
    w:      float           # um, all fingers
    l:      float           # um
    ng:     int
    reason: str


PLATES = ("VSS", "low")


@dataclass(frozen=True)
class Mim:
    w:      float           # um
    l:      float           # um
    count:  int
    reason: str = ""
    plate:  str = "VSS"     # lower plate: VSS, or a bulk net's stage low rail

    @property
    def area(self):
        return self.count * self.w * self.l


@dataclass(frozen=True)
class Targets:
    vin:       float        # V
    iout:      float        # A
    vout:      float        # V
    cout:      float        # F
    fc_target: float        # A/V
    vneg:      float        # V
    clock:     dict         # {corner: Hz}
    swing:     float = 1.0  # clock swing over VIN that the sizing takes

    @property
    def clock_swing(self):
        return self.swing * self.vin


@dataclass(frozen=True)
class Budgets:
    input_drop:  float      # V
    input_off:   float      # A
    vd0_ripple:  float      # V
    output_drop: float      # V
    knee_ratio:  float
    gate:        float      # A, four flying nodes, leakiest corner
    reservoir:   float      # reservoir over stage-1 node area, cold start
    reasons:     dict


@dataclass(frozen=True)
class Stage:
    dscc_p:      Size
    dscc_n:      Size
    dscc_n_bulk: str
    bulk_reason: str
    bulk_cap:    Mim


@dataclass(frozen=True)
class Design:
    path:            str
    kit:             str
    cell:            str
    targets:         Targets
    budgets:         Budgets
    nmos_l:          float  # um, main-stage switches
    pmos_l:          float
    finger_max:      float
    switch_reason:   str
    supply_l:        float  # um, input and output switch
    input_forward:   float  # V, n-well under VIN of the input switch's alternative
    supply_reason:   str
    cap_finger:      float  # um
    cap_ng_max:      int
    constructions:   tuple
    cap_reason:      str
    stages:          dict   # {"stage1": Stage, "stage2": Stage}
    aux_switch_n:    Size
    aux_switch_p:    Size
    aux_capacitor:   Mim
    selector:        Size
    selector_vin:    Size
    steering:        dict   # {role: Size} of the EN steering

    def fixed_mim_area(self):
        """MIM of the bulk nets (two per stage) and the two auxiliary nodes, um2."""
        bulk = sum(2 * stage.bulk_cap.area for stage in self.stages.values())
        return bulk + 2 * self.aux_capacitor.area

    def reasons(self):
        """{entry: reason} of everything taken from the file as given."""
        found = {}
        for name, stage in self.stages.items():
            found[f"{name}.dscc_p"] = stage.dscc_p.reason
            found[f"{name}.dscc_n"] = stage.dscc_n.reason
            found[f"{name}.dscc_n_bulk"] = stage.bulk_reason
            found[f"{name}.bulk_cap"] = stage.bulk_cap.reason
        found.update({"aux.switch_n":     self.aux_switch_n.reason,
                      "aux.switch_p":     self.aux_switch_p.reason,
                      "aux.capacitor":    self.aux_capacitor.reason,
                      "selector":         self.selector.reason,
                      "selector_vin":     self.selector_vin.reason,
                      "switches":         self.switch_reason,
                      "supply_switches":  self.supply_reason,
                      "capacitors":       self.cap_reason})
        found.update({f"steering.{role}": size.reason for role, size in self.steering.items()})
        found.update({f"budgets.{name}": reason for name, reason in self.budgets.reasons.items()})
        return found


# ------------------------------------------------------------------------------
#  Fields
# ------------------------------------------------------------------------------

class _Reader:
    def __init__(self, path):
        self.path = path

    def fail(self, text):
        raise SizingError(f"{self.path}: {text}")

    def table(self, data, name):
        value = data.get(name.split(".")[-1])
        if not isinstance(value, dict):
            self.fail(f"no [{name}] table")
        return value

    def number(self, data, where, key, positive=True):
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(f"{where}.{key} is missing or not a number")
        value = float(value)
        if not math.isfinite(value) or (positive and value <= 0):
            self.fail(f"{where}.{key} = {value:g} is not positive")
        return value

    def whole(self, data, where, key):
        value = self.number(data, where, key)
        if value != int(value):
            self.fail(f"{where}.{key} = {value:g} is not a whole number")
        return int(value)

    def text(self, data, where, key):
        value = data.get(key)
        if not isinstance(value, str) or not value.strip():
            self.fail(f"{where}.{key} is missing or empty")
        return value.strip()

    def on_grid(self, where, value):
        if abs(value / GRID - round(value / GRID)) > 1e-6:
            self.fail(f"{where} = {value:g} um is no multiple of {GRID * 1000:g} nm")
        return value

    def size(self, data, where, finger_max):
        table = self.table(data, where)
        size = Size(self.number(table, where, "w"), self.number(table, where, "l"),
                    self.whole(table, where, "ng"), self.text(table, where, "reason"))
        self.on_grid(f"{where}.l", size.l)
        self.on_grid(f"{where} finger", size.w / size.ng)
        if size.w / size.ng > finger_max + 1e-9:
            self.fail(f"{where} has fingers of {size.w / size.ng:g} um, above {finger_max:g} um")
        return size

    def mim(self, data, where):
        table = self.table(data, where)
        plate = table.get("to", "VSS")
        if plate not in PLATES:
            self.fail(f"{where}.to is {plate!r}, not one of {' '.join(PLATES)}")
        mim = Mim(self.number(table, where, "w"), self.number(table, where, "l"),
                  self.whole(table, where, "count"), self.text(table, where, "reason"), plate)
        self.on_grid(f"{where}.w", mim.w)
        self.on_grid(f"{where}.l", mim.l)
        return mim


# ------------------------------------------------------------------------------
#  File
# ------------------------------------------------------------------------------

def load(path, corners):
    """The design of PATH; CORNERS is {name: (process, temp)} of the limits file."""
    data = read_toml(path, SizingError, "design file ")
    read = _Reader(path)

    kit = data.get("kit")
    if kit != KIT:
        read.fail(f"kit is {kit!r}, not {KIT}")
    cell = read.text(data, "design", "cell")

    # targets
    table = read.table(data, "targets")
    numbers = {key: read.number(table, "targets", key)
               for key in ("vin", "iout", "vout", "cout", "fc_target", "swing")}
    if numbers["swing"] > 1:
        read.fail(f"targets.swing = {numbers['swing']:g} is above 1, a clock over VIN")
    vneg = read.number(table, "targets", "vneg", positive=False)
    if vneg >= 0:
        read.fail(f"targets.vneg = {vneg:g} V is not below 0 V")
    clocks = read.table(table, "targets.clock")
    if not clocks:
        read.fail("[targets.clock] names no corner")
    clock = {}
    for corner in clocks:
        if corner not in corners:
            read.fail(f"targets.clock names corner {corner}, which the limits file does not hold")
        clock[corner] = read.number(clocks, "targets.clock", corner)
    targets = Targets(clock=clock, vneg=vneg, **numbers)
    if targets.vout <= targets.vin:
        read.fail(f"targets.vout = {targets.vout:g} V is not above vin")

    # budgets
    table = read.table(data, "budgets")
    values = {key: read.number(table, "budgets", key)
              for key in ("input_drop", "input_off", "vd0_ripple", "output_drop", "knee_ratio",
                          "gate", "reservoir")}
    reasons = read.table(table, "budgets.reasons")
    budgets = Budgets(reasons={key: read.text(reasons, "budgets.reasons", key) for key in values},
                      **values)
    if budgets.vd0_ripple > budgets.input_drop:
        read.fail("budgets.vd0_ripple is above budgets.input_drop")

    # sizing choices
    switches = read.table(data, "switches")
    finger_max = read.number(switches, "switches", "finger_max")
    supply = read.table(data, "supply_switches")
    capacitors = read.table(data, "capacitors")
    constructions = capacitors.get("constructions")
    if (not isinstance(constructions, list) or not constructions
            or any(name not in CONSTRUCTIONS for name in constructions)):
        read.fail(f"capacitors.constructions must list some of {' '.join(CONSTRUCTIONS)}")

    # fixed sizes
    stages = {}
    for name in STAGES:
        table = read.table(data, name)
        bulk = table.get("dscc_n_bulk")
        if bulk not in BULKS:
            read.fail(f"{name}.dscc_n_bulk is {bulk!r}, not one of {' '.join(BULKS)}")
        stages[name] = Stage(read.size(table, f"{name}.dscc_p", finger_max),
                             read.size(table, f"{name}.dscc_n", finger_max), bulk,
                             read.text(table, name, "dscc_n_bulk_reason"),
                             read.mim(table, f"{name}.bulk_cap"))
    aux = read.table(data, "aux")
    steering = read.table(data, "steering")

    design = Design(
        path=str(path), kit=kit, cell=cell, targets=targets, budgets=budgets,
        nmos_l=read.on_grid("switches.nmos_l", read.number(switches, "switches", "nmos_l")),
        pmos_l=read.on_grid("switches.pmos_l", read.number(switches, "switches", "pmos_l")),
        finger_max=finger_max,
        switch_reason=read.text(switches, "switches", "reason"),
        supply_l=read.on_grid("supply_switches.l", read.number(supply, "supply_switches", "l")),
        supply_reason=read.text(supply, "supply_switches", "reason"),
        input_forward=read.number(supply, "supply_switches", "input_forward"),
        cap_finger=read.on_grid("capacitors.finger_w",
                                read.number(capacitors, "capacitors", "finger_w")),
        cap_ng_max=read.whole(capacitors, "capacitors", "ng_max"),
        constructions=tuple(constructions),
        cap_reason=read.text(capacitors, "capacitors", "reason"),
        stages=stages,
        aux_switch_n=read.size(aux, "aux.switch_n", finger_max),
        aux_switch_p=read.size(aux, "aux.switch_p", finger_max),
        aux_capacitor=read.mim(aux, "aux.capacitor"),
        selector=read.size(data, "selector", finger_max),
        selector_vin=read.size(data, "selector_vin", finger_max),
        steering={role: read.size(steering, f"steering.{role}", finger_max)
                  for role in STEERING})
    if design.input_forward > FORWARD_MAX + 1e-9:
        read.fail(f"supply_switches.input_forward = {design.input_forward:g} V is above the "
                  f"{FORWARD_MAX:g} V of forward bias that the kit models")
    if design.cap_finger > finger_max + 1e-9:
        read.fail("capacitors.finger_w is above switches.finger_max")
    return design
