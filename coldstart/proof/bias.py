# ==============================================================================
#  bias.py -- device sizes and on and off bias of a cell
# ==============================================================================

from dataclasses import dataclass

from ..files import read_toml

NODES  = ("gate", "source", "drain", "bulk")
STATES = ("on", "off")
MODELS = ("nmos", "pmos")

# RON is read as VDS / ID, which stays near the small-signal value only here
RON_VDS_MAX = 0.02              # V


class ProofError(Exception):
    pass


@dataclass(frozen=True)
class Bias:
    gate:   float
    source: float
    drain:  float
    bulk:   float
    reason: str


@dataclass(frozen=True)
class Switch:
    name:    str
    model:   str                # nmos or pmos
    width:   float              # um, all fingers
    length:  float              # um
    fingers: int
    on:      Bias
    off:     Bias

    @property
    def finger(self):
        """Width of one finger in um."""
        return self.width / self.fingers

    def bias(self, state):
        return self.on if state == "on" else self.off

    def sense(self, state):
        """VGS, VDS and VSB of STATE in the sense that turns the device on."""
        bias = self.bias(state)
        if self.model == "nmos":
            return bias.gate - bias.source, bias.drain - bias.source, bias.source - bias.bulk
        return bias.source - bias.gate, bias.source - bias.drain, bias.bulk - bias.source


# ------------------------------------------------------------------------------
#  Files
# ------------------------------------------------------------------------------

def _number(path, where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ProofError(f"{path}: {where} is not a number")
    return float(value)


def _bias(path, name, state, table):
    if not isinstance(table, dict):
        raise ProofError(f"{path}: no [{name}.{state}] table")
    for node in NODES:
        if node not in table:
            raise ProofError(f"{path}: {name}.{state} has no {node}")
    reason = table.get("reason")
    if not isinstance(reason, str) or not reason.strip():
        raise ProofError(f"{path}: {name}.{state} has no reason")
    unknown = set(table) - set(NODES) - {"reason"}
    if unknown:
        raise ProofError(f"{path}: {name}.{state} has unknown key {sorted(unknown)[0]}")
    return Bias(*(_number(path, f"{name}.{state}.{node}", table[node]) for node in NODES),
                reason.strip())


def _size(path, group, sizes):
    values = sizes.get(group)
    if not isinstance(values, dict):
        raise ProofError(f"{path}: no size group [{group}]")
    numbers = {}
    for key in ("w", "l", "ng"):
        value = _number(path, f"{group}.{key}", values.get(key))
        if value <= 0:
            raise ProofError(f"{path}: {group}.{key} is not positive")
        numbers[key] = value
    if numbers["ng"] != int(numbers["ng"]):
        raise ProofError(f"{path}: {group}.ng is not a whole number")
    return numbers


def load(path, sizes_path=None):
    """Switches of a bias file, sized from the sizes file that it names."""
    data = read_toml(path, ProofError, "bias file ")
    sizes_path = sizes_path or data.get("sizes")
    if not isinstance(sizes_path, str):
        raise ProofError(f"{path}: no sizes file named")
    sizes = read_toml(sizes_path, ProofError, "sizes file ")

    switches = []
    for name, entry in data.items():
        if name in ("cell", "sizes"):
            continue
        if not isinstance(entry, dict):
            raise ProofError(f"{path}: unparsed key {name}")
        model = entry.get("model")
        if model not in MODELS:
            raise ProofError(f"{path}: {name}.model is {model!r}, not nmos or pmos")
        if not isinstance(entry.get("size"), str):
            raise ProofError(f"{path}: {name} names no size group")
        size = _size(sizes_path, entry["size"], sizes)
        states = {state: _bias(path, name, state, entry.get(state)) for state in STATES}
        switch = Switch(name, model, size["w"], size["l"], int(size["ng"]), **states)

        # the source must be the channel node that turns the device on
        for state in STATES:
            vds = switch.sense(state)[1]
            if vds <= 0:
                raise ProofError(f"{path}: {name}.{state} has its source on the wrong side "
                                 f"(VDS = {vds:g} V in the conducting sense)")
        if switch.sense("on")[1] > RON_VDS_MAX + 1e-9:
            raise ProofError(f"{path}: {name}.on has VDS above {RON_VDS_MAX * 1000:g} mV, "
                             f"too large to read RON")
        switches.append(switch)

    if not switches:
        raise ProofError(f"{path}: no device")
    return switches
