# ==============================================================================
#  bench.py -- single-device operating-point bench in ngspice
# ==============================================================================

from .. import gmid, spice
from ..gmid import sweep
from .bias import ProofError

FIGURES = ("id_a", "vth_v")


# ------------------------------------------------------------------------------
#  Kit files
# ------------------------------------------------------------------------------

def model_library(kit, pdk_root, process):
    """The kit's corner library, checked for the section mos_PROCESS."""
    try:
        return sweep.model_file(kit, pdk_root, process)
    except gmid.GmidError as error:
        raise ProofError(str(error))


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

def deck(switch, state, corner, process, temp, library):
    bias = switch.bias(state)
    model = gmid.MODELS[switch.model]
    return "\n".join([
        f"* proof bench of {switch.name} ({model}) at {corner}, {state} state",
        f".lib {library} mos_{process}",
        f".temp {temp:g}",
        "",
        f"VG g 0 {bias.gate:g}",
        f"VD d 0 {bias.drain:g}",
        f"VS s 0 {bias.source:g}",
        f"VB b 0 {bias.bulk:g}",
        f"XM1 d g s b {model} w={switch.width:g}u l={switch.length:g}u ng={switch.fingers} m=1",
        "",
        ".control",
        "op",
        # the drain terminal current, junction leakage included
        "let id_a = abs(i(VD))",
        f"let vth_v = abs(@n.xm1.n{model}[vth])",
        "print id_a vth_v",
        ".endc",
        ".end",
        ""])


# ------------------------------------------------------------------------------
#  Run
# ------------------------------------------------------------------------------

def run(switch, state, corner, process, temp, folder, pdk_root, kit, timeout=120):
    """Drain current and threshold of SWITCH in STATE at CORNER, in its own folder."""
    library = model_library(kit, pdk_root, process)
    text = deck(switch, state, corner, process, temp, library)
    try:
        values = spice.run(text, folder, pdk_root, kit, timeout)
    except spice.SpiceError as error:
        raise ProofError(str(error))
    for name in FIGURES:
        if name not in values:
            raise ProofError(f"{folder}: ngspice printed no {name}")
    if values["id_a"] <= 0:
        raise ProofError(f"{folder}: drain current {values['id_a']:g} A")
    return values
