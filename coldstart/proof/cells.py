# ==============================================================================
#  cells.py -- main stages of cp_dbb as single-stage subcircuits
# ==============================================================================

from dataclasses import dataclass

from ..files import write_text
from ..schematic import pump
from ..schematic.xschem import GeneratorError
from .bias import ProofError

GENERATOR = "coldstart proof --knee"


@dataclass(frozen=True)
class StageCell:
    number:  int
    name:    str
    ports:   tuple
    low:     str                # rail the stage charges from
    high:    str                # rail the stage delivers into
    devices: list


# ------------------------------------------------------------------------------
#  Cells
# ------------------------------------------------------------------------------

PORTS = {
    1: ("VD0", "VD1", "CLK", "CLKB", "NWB", "VSS"),
    2: ("VD0", "VD1", "VOUT", "CLK", "CLKB", "NWB", "VNEG", "VSS"),
}


def stage_cell(sized, number):
    """Stage NUMBER of cp_dbb with its DSCC, bulk-net and flying capacitors.

    Stage 2 carries the output switch, gate on the port VNEG, because the
    sizing counts it in the stage's knee. The isolboxes are left out as in the
    schematic netlist.
    """
    if number not in PORTS:
        raise ProofError(f"cp_dbb has no main stage {number}")
    try:
        stage = pump.stages(sized)[number - 1]
        devices = stage.devices()
        if number == 2:
            devices.append(pump.mos("MOUT", pump.MODELS[1], ("VOUT", "VNEG", stage.high, "NWB"),
                                    sized["output_switch"], "output_switch"))
    except GeneratorError as error:
        raise ProofError(f"sized file: {error}")
    except (KeyError, TypeError) as error:
        raise ProofError(f"sized file: stage {number} has no size {error}")
    high = "VD1" if number == 1 else "VOUT"
    cell = StageCell(number, f"knee_stage{number}", PORTS[number], stage.low, high, devices)
    check(cell, stage)
    return cell


def check(cell, stage):
    """Every net a port or a net of the stage's own; names unique."""
    own = {stage.net(name) for name in ("X", "Y", "BX", "BY")} | {stage.high}
    names = [device.name for device in cell.devices]
    if len(names) != len(set(names)):
        raise ProofError(f"{cell.name}: two devices of one name")
    for device in cell.devices:
        for net in device.nets:
            if net not in cell.ports and net not in own:
                raise ProofError(f"{cell.name}: {device.name} is on {net}, outside the stage")


# ------------------------------------------------------------------------------
#  Netlist
# ------------------------------------------------------------------------------

def subcircuit(cell, generator=GENERATOR):
    lines = [f"* made by: {generator}",
             f"* stage {cell.number} of cp_dbb, isolboxes left out as in the schematic",
             f".subckt {cell.name} {' '.join(cell.ports)}"]
    lines += [pump.spice_line(device) for device in cell.devices]
    lines += [f".ends {cell.name}", ""]
    return "\n".join(lines)


def write(cell, folder, generator=GENERATOR):
    return write_text(f"{folder}/{cell.name}.spice", subcircuit(cell, generator))
