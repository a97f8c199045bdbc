# ==============================================================================
#  pump.py -- stage description and the bulk-biased pump cp_dbb
# ==============================================================================

from dataclasses import dataclass, field
import json
import math

from ..files import write_text
from ..sizing.design import STEERING
from .xschem import Device, GeneratorError

PORTS    = ("VIN", "VOUT", "CLK", "CLKB", "EN", "VNEG", "NWC", "VSS")
MODELS   = ("sg13_lv_nmos", "sg13_lv_pmos")
FINGER   = 10.0     # um, widest finger
GRID     = 0.01     # um, finger width step
MIM_SIDE = 75.0     # um, largest cmim side kept by the generator

# isolbox outline around a device, as the cp_stage1 layout draws it (um)
ISOLBOX_MARGIN = 1.00 + 0.60 + 1.00 + 1.05
CONTACTED_GAP  = 0.62


@dataclass
class Isolbox:
    """Kit isolbox: p-well inside, NWell ring, substrate outside."""
    name:  str
    pwell: str
    nwell: str
    w:     float    # um
    l:     float    # um


@dataclass
class Cell:
    name:      str
    ports:     tuple
    devices:   list = field(default_factory=list)
    isolboxes: list = field(default_factory=list)


# ------------------------------------------------------------------------------
#  Size checks
# ------------------------------------------------------------------------------

def _number(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GeneratorError(f"{where} is not a number")
    if value <= 0:
        raise GeneratorError(f"{where} is not positive")
    return float(value)


def mos_size(where, size):
    """Checked w, l, ng of one MOS; fingers within the layout's limits."""
    if not isinstance(size, dict):
        raise GeneratorError(f"{where}: no device size")
    w, l = _number(f"{where}.w", size.get("w")), _number(f"{where}.l", size.get("l"))
    ng = size.get("ng")
    if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
        raise GeneratorError(f"{where}.ng is not a whole number of fingers")
    finger = w / ng
    if finger > FINGER + 1e-9:
        raise GeneratorError(f"{where}: finger {finger:g} um is wider than {FINGER:g} um")
    if abs(finger / GRID - round(finger / GRID)) > 1e-6:
        raise GeneratorError(f"{where}: finger {finger:g} um is off the {GRID:g} um grid")
    return w, l, ng


def mim_size(where, size):
    if not isinstance(size, dict):
        raise GeneratorError(f"{where}: no cmim size")
    w, l = _number(f"{where}.w", size.get("w")), _number(f"{where}.l", size.get("l"))
    if w > MIM_SIDE or l > MIM_SIDE:
        raise GeneratorError(f"{where}: cmim side over {MIM_SIDE:g} um")
    return w, l


def _count(where, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise GeneratorError(f"{where} is not a positive whole number")
    return value


def _um(value):
    return f"{round(float(value), 4)!r}u"


def capacitor_size(where, capacitor):
    """w, l, ng of one MOS capacitor instance from finger_w, ng and l."""
    finger = _number(f"{where}.finger_w", capacitor.get("finger_w"))
    ng = _count(f"{where}.ng", capacitor.get("ng"))
    return {"w": finger * ng, "l": capacitor.get("l"), "ng": ng}


def mos(name, model, nets, size, where):
    w, l, ng = mos_size(where, size)
    return Device(name, model, nets, {"w": _um(w), "l": _um(l), "ng": ng, "m": 1})


def mim(name, nets, size, where):
    w, l = mim_size(where, size)
    return Device(name, "cap_cmim", nets, {"w": _um(w), "l": _um(l), "m": 1})


def isolbox_around(name, pwell, nwell, size):
    """Isolbox of one MOS, outline estimated from its fingers."""
    w, l, ng = size["w"], size["l"], size["ng"]
    across = ng * (l + CONTACTED_GAP) + CONTACTED_GAP
    along  = w / ng + 0.60
    return Isolbox(name, pwell, nwell, round(along + 2 * ISOLBOX_MARGIN, 2),
                   round(across + 2 * ISOLBOX_MARGIN, 2))


# ------------------------------------------------------------------------------
#  Stage description
# ------------------------------------------------------------------------------

@dataclass
class Stage:
    """One cross-coupled stage with its DSCC, from LOW to HIGH."""
    low:        str
    high:       str
    sizes:      dict
    suffix:     str = ""          # net and device suffix, "" in cp_stage1
    pmos_gate:  str = "clock"     # stage-1 PMOS on the clocks, later stages cross-coupled
    dscc_bulk:  str = "VSS"       # DSCC nmos bulk: VSS, its own rail, or the rail below
    below:      str = ""          # the previous stage's low rail
    nwell:      str = "NWB"       # isolbox NWell and DSCC n-well
    cap_nwell:  str = "VIN"       # NWell of an nmos capacitor's isolbox

    def net(self, name):
        return f"{name}{self.suffix}"

    def devices(self):
        """Switches, DSCC, bulk and flying capacitors; isolboxes apart."""
        x, y, bx, by = (self.net(name) for name in ("X", "Y", "BX", "BY"))
        s, where = self.suffix, f"stage{self.suffix or ''}"
        sizes = self.sizes
        if self.pmos_gate == "clock":
            gate_x, gate_y = "CLKB", "CLK"
        elif self.pmos_gate == "cross":
            gate_x, gate_y = y, x
        else:
            raise GeneratorError(f"{where}: pmos gate {self.pmos_gate}")
        if self.dscc_bulk == "VSS":
            low_bulk_x = low_bulk_y = "VSS"
        elif self.dscc_bulk == "source":
            low_bulk_x = low_bulk_y = self.low
        elif self.dscc_bulk == "below" and self.below:
            low_bulk_x = low_bulk_y = self.below
        else:
            raise GeneratorError(f"{where}: DSCC bulk {self.dscc_bulk}")

        result = [
            # main switches
            mos(f"MNX{s}", MODELS[0], (x, y, self.low, bx), sizes["switch_n"], f"{where}.switch_n"),
            mos(f"MNY{s}", MODELS[0], (y, x, self.low, by), sizes["switch_n"], f"{where}.switch_n"),
            mos(f"MPX{s}", MODELS[1], (x, gate_x, self.high, bx), sizes["switch_p"], f"{where}.switch_p"),
            mos(f"MPY{s}", MODELS[1], (y, gate_y, self.high, by), sizes["switch_p"], f"{where}.switch_p"),
            # DSCC, high rail and low rail
            mos(f"MHX{s}", MODELS[1], (bx, x, self.high, self.nwell), sizes["dscc_p"], f"{where}.dscc_p"),
            mos(f"MHY{s}", MODELS[1], (by, y, self.high, self.nwell), sizes["dscc_p"], f"{where}.dscc_p"),
            mos(f"MLX{s}", MODELS[0], (bx, x, self.low, low_bulk_x), sizes["dscc_n"], f"{where}.dscc_n"),
            mos(f"MLY{s}", MODELS[0], (by, y, self.low, low_bulk_y), sizes["dscc_n"], f"{where}.dscc_n"),
        ]

        # bulk-net capacitors, bulk net on the top plate
        plate = sizes["bulk_cap"].get("to", "VSS")
        if plate not in ("VSS", "low"):
            raise GeneratorError(f"{where}.bulk_cap.to is {plate}, not VSS or low")
        plate = self.low if plate == "low" else "VSS"
        count = _count(f"{where}.bulk_cap.count", sizes["bulk_cap"].get("count", 1))
        for net in (bx, by):
            for unit in range(1, count + 1):
                name = f"C{net}" if count == 1 else f"C{net}_{unit}"
                result.append(mim(name, (net, plate), sizes["bulk_cap"], f"{where}.bulk_cap"))

        # flying capacitors: MOS capacitors, then cmim units with the node on top
        for node, clock in ((x, "CLK"), (y, "CLKB")):
            result += self._capacitor(node, clock, where)
        return result

    def _capacitor(self, node, clock, where):
        result = []
        capacitor = self.sizes.get("capacitor")
        if capacitor is None:
            raise GeneratorError(f"{where}: no flying capacitor")
        construction = capacitor.get("construction")
        if construction is not None:
            count = _count(f"{where}.capacitor.count", capacitor.get("count"))
            size = capacitor_size(f"{where}.capacitor", capacitor)
            if construction in ("nmos", "nmos_bulk"):
                bulk = clock if construction == "nmos" else "VSS"
                nets, model = (clock, node, clock, bulk), MODELS[0]
            elif construction == "pmos":
                nets, model = (node, clock, node, node), MODELS[1]
            else:
                raise GeneratorError(f"{where}: capacitor construction {construction}")
            for unit in range(1, count + 1):
                result.append(mos(f"MC{node}_{unit}", model, nets, size, f"{where}.capacitor"))
        units = capacitor.get("mim")
        if units is not None:
            count = _count(f"{where}.capacitor.mim.count", units.get("count"))
            separator = "_" if self.suffix else ""
            for unit in range(1, count + 1):
                result.append(mim(f"C{node}{separator}{unit}", (node, clock), units,
                                  f"{where}.capacitor.mim"))
        if not result:
            raise GeneratorError(f"{where}: flying capacitor has neither MOS nor cmim")
        return result

    def isolboxes(self):
        """Every NMOS on a switched or raised bulk, and nmos capacitors."""
        s, sizes = self.suffix, self.sizes
        result = [isolbox_around(f"IMNX{s}", self.net("BX"), self.nwell, sizes["switch_n"]),
                  isolbox_around(f"IMNY{s}", self.net("BY"), self.nwell, sizes["switch_n"])]
        if self.dscc_bulk in ("source", "below"):
            pwell = self.low if self.dscc_bulk == "source" else self.below
            result += [isolbox_around(f"IMLX{s}", pwell, self.nwell, sizes["dscc_n"]),
                       isolbox_around(f"IMLY{s}", pwell, self.nwell, sizes["dscc_n"])]
        capacitor = sizes["capacitor"]
        if capacitor.get("construction") == "nmos":
            side = math.sqrt(capacitor["mos_area_um2"]) * 1.1 + 2 * ISOLBOX_MARGIN
            for node, clock in (("X", "CLK"), ("Y", "CLKB")):
                result.append(Isolbox(f"IMC{node}{s}", clock, self.cap_nwell,
                                      round(side, 2), round(side, 2)))
        return result


# ------------------------------------------------------------------------------
#  cp_dbb
# ------------------------------------------------------------------------------

def load_sized(path):
    """The sized file written by coldstart size."""
    try:
        with open(path) as stream:
            sized = json.load(stream)
    except (OSError, json.JSONDecodeError) as error:
        raise GeneratorError(f"cannot read sized file {path}: {error}")
    if not isinstance(sized, dict):
        raise GeneratorError(f"{path}: not a sized file")
    for key in ("stage1", "stage2", "aux", "input_switch", "reservoir", "output_switch",
                "selector", "steering"):
        if key not in sized:
            raise GeneratorError(f"{path}: no {key}")
    return sized


def stages(sized):
    # flying capacitor isolboxes on the capacitor well net, fed slowly by the drivers
    stage1 = Stage("VD0", "VD1", sized["stage1"], suffix="1", pmos_gate="clock",
                   dscc_bulk=sized["stage1"].get("dscc_n_bulk", "VSS"), cap_nwell="NWC")
    stage2 = Stage("VD1", "VD2", sized["stage2"], suffix="2", pmos_gate="cross",
                   dscc_bulk=sized["stage2"].get("dscc_n_bulk", "source"), below="VD0",
                   cap_nwell="NWC")
    return stage1, stage2


def _selector(size, vin_size):
    """Highest of VIN, VD2, VOUT and VD3; VIN passes one device only."""
    devices = []
    for name, a, b, out, pair in (("A", "VD2", "VOUT", "NSA", size),
                                  ("B", "NSA", "VD3", "NSB", size),
                                  ("C", "VIN", "NSB", "NWB", vin_size)):
        devices.append(mos(f"MS{name}1", MODELS[1], (out, b, a, out), pair, "selector"))
        devices.append(mos(f"MS{name}2", MODELS[1], (out, a, b, out), pair, "selector"))
    return devices


def _steering(sizes):
    """EN steering of the switch gates (GSW) and the input switch n-well (NWI).

    EN is inverted on VIN, and ENH is ENB inverted at the NWB level. GSW is
    pulled to VNEG by EN itself and to NWB by ENH, so it needs no latch.
    """
    for role in STEERING:
        if role not in sizes:
            raise GeneratorError(f"steering: no {role} size")

    def part(name, role, nets):
        model = MODELS[0] if STEERING[role] == "nmos" else MODELS[1]
        return mos(name, model, nets, sizes[role], f"steering.{role}")

    return [
        # EN inverted on VIN
        part("MEP", "logic_p", ("ENB", "EN", "VIN", "VIN")),
        part("MEN", "logic_n", ("ENB", "EN", "VSS", "VSS")),
        # ENH: NWB while EN is high, VSS while it is low
        part("MKP", "level_p", ("ENH", "ENB", "NWB", "NWB")),
        part("MKN", "level_n", ("ENH", "ENB", "VSS", "VSS")),
        # switch gates: VNEG while EN is high, NWB while it is low
        part("MGP", "gate_p", ("GSW", "ENH", "NWB", "NWB")),
        part("MGN", "gate_n", ("GSW", "EN", "VNEG", "VNEG")),
        # input switch n-well: VIN while EN is high, NWB while it is low
        part("MW1", "well_p", ("NWI", "GSW", "VIN", "NWB")),
        part("MW2", "well_p", ("NWI", "ENH", "NWB", "NWB")),
    ]


def cp_dbb(sized):
    """Device and isolbox list of the two-stage bulk-biased pump."""
    cell = Cell("cp_dbb", PORTS)
    stage1, stage2 = stages(sized)

    # input switch and VD0 reservoir
    cell.devices.append(mos("MIN", MODELS[1], ("VD0", "GSW", "VIN", "NWI"),
                            sized["input_switch"], "input_switch"))
    reservoir = sized["reservoir"]
    count = _count("reservoir.count", reservoir.get("count"))
    size = capacitor_size("reservoir", reservoir)
    for unit in range(1, count + 1):
        cell.devices.append(mos(f"MCR_{unit}", MODELS[0], ("VSS", "VD0", "VSS", "VSS"), size,
                                "reservoir"))
    units = reservoir.get("mim")
    if units is not None:
        for unit in range(1, _count("reservoir.mim.count", units.get("count")) + 1):
            cell.devices.append(mim(f"CR_{unit}", ("VD0", "VSS"), units, "reservoir.mim"))

    # two main stages
    for stage in (stage1, stage2):
        cell.devices += stage.devices()
        cell.isolboxes += stage.isolboxes()

    # auxiliary stage from VD2 to VD3, static wells only
    aux = sized["aux"]
    cell.devices += [
        mos("MNX3", MODELS[0], ("X3", "Y3", "VD2", "VD0"), aux["switch_n"], "aux.switch_n"),
        mos("MNY3", MODELS[0], ("Y3", "X3", "VD2", "VD0"), aux["switch_n"], "aux.switch_n"),
        mos("MPX3", MODELS[1], ("X3", "Y3", "VD3", "VD3"), aux["switch_p"], "aux.switch_p"),
        mos("MPY3", MODELS[1], ("Y3", "X3", "VD3", "VD3"), aux["switch_p"], "aux.switch_p"),
        mim("CX3", ("X3", "CLK"), aux["capacitor"], "aux.capacitor"),
        mim("CY3", ("Y3", "CLKB"), aux["capacitor"], "aux.capacitor"),
    ]
    # p-wells on VD0, which never rises over VIN, because VD1 stands over NWB
    # while stage 2 is still starting
    cell.isolboxes += [isolbox_around("IMNX3", "VD0", "NWB", aux["switch_n"]),
                       isolbox_around("IMNY3", "VD0", "NWB", aux["switch_n"])]

    # output switch, selector and steering
    cell.devices.append(mos("MOUT", MODELS[1], ("VOUT", "GSW", "VD2", "NWB"),
                            sized["output_switch"], "output_switch"))
    cell.devices += _selector(sized["selector"], sized.get("selector_vin", sized["selector"]))
    cell.devices += _steering(sized["steering"])
    # the only NMOS on VNEG, in an isolbox whose p-well is VNEG
    cell.isolboxes.append(isolbox_around("IMGN", "VNEG", "NWB", sized["steering"]["gate_n"]))

    names = [device.name for device in cell.devices] + [box.name for box in cell.isolboxes]
    if len(names) != len(set(names)):
        raise GeneratorError("cp_dbb: two devices of one name")
    return cell


# ------------------------------------------------------------------------------
#  Junctions and NWell margins, for the benches
# ------------------------------------------------------------------------------

def mim_area(cell):
    """cmim area of the cell, um2."""
    total = 0.0
    for device in cell.devices:
        if device.model == "cap_cmim":
            total += float(device.params["w"].rstrip("u")) * float(device.params["l"].rstrip("u"))
    return total


def check_mim(cell, limit):
    """The cell's cmim area against rule MIM.gR (LIMIT, um2, from the kit)."""
    total = mim_area(cell)
    if total > limit:
        raise GeneratorError(f"{cell.name} holds {total:.1f} um2 of MIM, above rule MIM.gR "
                             f"({limit:g} um2)")
    return total


def junctions(cell):
    """(p, n) of every source, drain and well junction; forward when p is higher."""
    pairs = []
    for device in cell.devices:
        if device.model == "sg13_lv_nmos":
            drain, _, source, bulk = device.nets
            pairs += [(bulk, drain), (bulk, source)]
        elif device.model == "sg13_lv_pmos":
            drain, _, source, bulk = device.nets
            pairs += [(drain, bulk), (source, bulk), ("VSS", bulk)]
    for box in cell.isolboxes:
        pairs += [(box.pwell, box.nwell), ("VSS", box.nwell)]
    unique = []
    for pair in pairs:
        if pair[0] != pair[1] and pair not in unique:
            unique.append(pair)
    return unique


def margins(cell):
    """(NWell, p-well) of every isolbox."""
    unique = []
    for box in cell.isolboxes:
        pair = (box.nwell, box.pwell)
        if pair not in unique:
            unique.append(pair)
    return unique


# ------------------------------------------------------------------------------
#  Simulation netlist with isolboxes
# ------------------------------------------------------------------------------

def spice_line(device):
    values = " ".join(f"{key}={value}" for key, value in device.params.items())
    return f"X{device.name} {' '.join(device.nets)} {device.model} {values}"


def isolbox_netlist(cell, path, generator):
    """Subcircuit of CELL with every isolbox as the kit's three-terminal device."""
    lines = [f"* made by: {generator}",
             f"* {cell.name} with its isolboxes, which the schematic leaves out",
             f".subckt {cell.name} {' '.join(cell.ports)}"]
    lines += [spice_line(device) for device in cell.devices]
    for box in cell.isolboxes:
        lines.append(f"X{box.name} {box.pwell} {box.nwell} VSS isolbox "
                     f"w={_um(box.w)} l={_um(box.l)}")
    lines += [f".ends {cell.name}", ""]
    write_text(path, "\n".join(lines))
