# ==============================================================================
#  extract.py -- klayout-pex netlist to the cell's simulated netlist
# ==============================================================================

from collections import defaultdict
from pathlib import Path
import re

from .files import write_text

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE      = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}

# cap_cmim at cap_typ, from the kit's capacitor models
CMIM_AREA      = 1.5e-15     # F/um2
CMIM_PERIMETER = 40e-18      # F/um


class ExtractError(Exception):
    pass


# ------------------------------------------------------------------------------
#  SPICE reading
# ------------------------------------------------------------------------------

def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    if match is None:
        raise ExtractError(f"not a SPICE number: {text}")
    factor = 1e6 if match.group(2) == "meg" else SCALE.get(match.group(2), 1.0)
    return float(match.group(1)) * factor


def cards(path):
    """Lines of a netlist as field lists, continuations joined."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ExtractError(f"cannot read {path}: {error}")
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractError(f"{path}: continuation before any card")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.split() for line in lines]


def clean(name):
    return name.replace("\\", "").replace("$", "")


def instance(fields):
    """Name, nodes, model and parameters of an X card."""
    nodes  = [field for field in fields[1:] if "=" not in field]
    params = [field for field in fields[1:] if "=" in field]
    if len(nodes) < 2:
        raise ExtractError(f"instance {fields[0]} has no model")
    return fields[0], nodes[:-1], nodes[-1], params


# ------------------------------------------------------------------------------
#  MIM units of the schematic
# ------------------------------------------------------------------------------

def mim_units(path):
    """cap_cmim instances of a netlist with their cap_typ value in F."""
    units = []
    for fields in cards(path):
        if not fields[0].upper().startswith("X"):
            continue
        name, nodes, model, params = instance(fields)
        if model != "cap_cmim":
            continue
        values = dict(param.lower().split("=", 1) for param in params)
        if "w" not in values or "l" not in values:
            raise ExtractError(f"{path}: {name} has no w or l")
        if values.get("m", "1") != "1":
            raise ExtractError(f"{path}: {name} has m={values['m']}, units must be repeated")
        width  = number(values["w"]) * 1e6
        length = number(values["l"]) * 1e6
        farad  = CMIM_AREA * width * length + CMIM_PERIMETER * 2 * (width + length)
        units.append((name, nodes, params, farad))
    return units


# ------------------------------------------------------------------------------
#  Conversion
# ------------------------------------------------------------------------------

def convert(source, ports, schematic=None):
    """Text of the cell's netlist in port order, with notes on what changed."""
    fields_list = cards(source)
    subckt = [fields for fields in fields_list if fields[0].upper() == ".SUBCKT"]
    if len(subckt) != 1:
        raise ExtractError(f"{source}: {len(subckt)} .subckt cards, expected one")
    cell = subckt[0][1]
    pins = [clean(pin) for pin in subckt[0][2:]]
    missing = [port for port in ports if port not in pins]
    if missing:
        raise ExtractError(f"{source}: ports {' '.join(missing)} are not pins of {cell}")

    devices, capacitors, notes = [], [], []
    for fields in fields_list:
        kind = fields[0][0].upper()
        if kind == "X":
            name, nodes, model, params = instance(fields)
            devices.append([clean(name), [clean(node) for node in nodes], model, params])
        elif kind == "C":
            if len(fields) < 4:
                raise ExtractError(f"{source}: short capacitor card {' '.join(fields)}")
            capacitors.append([clean(fields[1]), clean(fields[2]), number(fields[3])])
        elif kind == "R":
            raise ExtractError(f"{source}: resistor {fields[0]}, only capacitance extraction is taken")
        elif fields[0].upper() not in (".SUBCKT", ".ENDS", ".END"):
            raise ExtractError(f"{source}: unknown card {fields[0]}")
    if not devices:
        raise ExtractError(f"{source}: no device")

    # Nets that carry capacitors only are the isolbox NWell ring shapes, which
    # kpex cuts off their tie. Each is joined to the net it couples to most.
    tied = set(pins)
    for _, nodes, _, _ in devices:
        tied.update(nodes)
    coupling = defaultdict(lambda: defaultdict(float))
    for first, second, farad in capacitors:
        coupling[first][second] += farad
        coupling[second][first] += farad
    merge = {}
    for net in sorted(set(coupling) - tied):
        neighbours = {other: farad for other, farad in coupling[net].items() if other in tied}
        if not neighbours:
            raise ExtractError(f"{source}: floating net {net} couples to no tied net")
        target = max(sorted(neighbours), key=neighbours.get)
        merge[net] = target
        share = neighbours[target] / sum(coupling[net].values())
        notes.append(f"floating net {net} joined to {target} ({share:.0%} of its capacitance)")

    pairs = defaultdict(float)
    for first, second, farad in capacitors:
        first, second = sorted((merge.get(first, first), merge.get(second, second)))
        if first != second:
            pairs[(first, second)] += farad

    # MIM units back as devices
    mims = []
    if schematic:
        for name, nodes, params, farad in mim_units(schematic):
            key = tuple(sorted(nodes))
            if pairs.get(key, 0.0) < farad:
                raise ExtractError(f"no plate capacitance of {farad:.4g} F between "
                                   f"{' '.join(nodes)} for {name}")
            pairs[key] -= farad
            mims.append((name, nodes, params))
        notes.append(f"{len(mims)} cap_cmim units taken from {schematic}")

    # Post-layout MOS take pre_layout=0, because the extracted capacitors
    # already hold the overlap and fringe that pre_layout=1 would add.
    lines = []
    for name, nodes, model, params in devices:
        if model in MOS_MODELS and not any(param.startswith("pre_layout=") for param in params):
            params = params + ["pre_layout=0"]
        lines.append(" ".join([name, *nodes, model, *params]))
    for name, nodes, params in mims:
        lines.append(" ".join([name, *nodes, "cap_cmim", *params]))
    for index, ((first, second), farad) in enumerate(sorted(pairs.items()), start=1):
        if farad > 0:
            lines.append(f"Cw{index} {first} {second} {farad:.6g}")

    title = f"* {cell}, extracted by klayout-pex 2.5D (CC), written by coldstart kpex"
    text = "\n".join([title, f".subckt {cell} {' '.join(ports)}", *lines, f".ends {cell}", ""])
    return text, notes


def write(text, target):
    return write_text(target, text)
