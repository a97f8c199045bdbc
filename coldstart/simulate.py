# ==============================================================================
#  simulate.py -- bench decks on a given netlist at the corners
# ==============================================================================

from pathlib import Path

from . import spice

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"


class SimulateError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Corner header
# ------------------------------------------------------------------------------

def header(corner, pdk_root):
    """Model sections, temperature and VIN of one corner of the limits file."""
    for key in ("name", "process", "vdd", "temp"):
        if key not in corner:
            raise SimulateError(f"corner {corner.get('name', '?')} has no {key}")
    process = corner["process"]
    if process not in ("tt", "ss", "ff"):
        raise SimulateError(f"corner {corner['name']}: process {process} has no model section")
    models = Path(pdk_root) / MODELS
    if not models.is_dir():
        raise SimulateError(f"no kit models at {models}")
    return "\n".join([
        f"* {corner['name']}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        ""])


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

def deck_text(deck, header_text, netlist):
    """The deck with the corner header and the netlist, or a list of them, after its title."""
    try:
        lines = Path(deck).read_text().splitlines()
    except OSError as error:
        raise SimulateError(f"cannot read {deck}: {error}")
    if not lines or not lines[0].startswith("*"):
        raise SimulateError(f"{deck}: no title line")
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if len(ends) != 1:
        raise SimulateError(f"{deck}: {len(ends)} .end cards, expected one")
    netlists = [netlist] if isinstance(netlist, (str, Path)) else list(netlist)
    if not netlists:
        raise SimulateError(f"{deck}: no netlist")
    for path in netlists:
        if not Path(path).is_file():
            raise SimulateError(f"no file {path}")

    return "\n".join([lines[0],
                      header_text.rstrip("\n"),
                      *[f".include {Path(path).resolve()}" for path in netlists],
                      *lines[1:ends[0]],
                      ".end", ""])


# ------------------------------------------------------------------------------
#  Run
# ------------------------------------------------------------------------------

def run(deck, netlist, folder, corner, pdk_root, timeout=1800):
    """Run one deck at one corner in its own folder; return its figures."""
    text = deck_text(deck, header(corner, pdk_root), netlist)
    try:
        return spice.run(text, folder, pdk_root, timeout=timeout)
    except spice.SpiceError as error:
        raise SimulateError(str(error))
