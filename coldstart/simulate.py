# ==============================================================================
#  simulate.py -- bench decks on a given netlist at the corners
# ==============================================================================

from pathlib import Path
import os
import re
import shutil
import subprocess

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)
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

def deck_text(deck, header_path, netlist):
    """The deck with the corner header and the netlist put in after its title."""
    try:
        lines = Path(deck).read_text().splitlines()
    except OSError as error:
        raise SimulateError(f"cannot read {deck}: {error}")
    if not lines or not lines[0].startswith("*"):
        raise SimulateError(f"{deck}: no title line")
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if len(ends) != 1:
        raise SimulateError(f"{deck}: {len(ends)} .end cards, expected one")
    for path in (header_path, netlist):
        if not Path(path).is_file():
            raise SimulateError(f"no file {path}")

    return "\n".join([lines[0],
                      f".include {Path(header_path).resolve()}",
                      f".include {Path(netlist).resolve()}",
                      *lines[1:ends[0]],
                      ".end", ""])


def figures(output):
    """Every 'name = number' line of a run; a name printed twice is an error."""
    values = {}
    for name, text in FIGURE.findall(output):
        if name in values:
            raise SimulateError(f"figure {name} printed twice")
        values[name] = float(text)
    return values


# ------------------------------------------------------------------------------
#  Run
# ------------------------------------------------------------------------------

def run(deck, netlist, folder, corner, pdk_root, timeout=1800):
    """Run one deck at one corner in its own folder; return its figures."""
    folder = Path(folder)
    spiceinit = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise SimulateError(f"no kit .spiceinit at {spiceinit}")

    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header(corner, pdk_root))
    (folder / "run.sp").write_text(deck_text(deck, folder / "header.spice", netlist))
    shutil.copy(spiceinit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as stream:
        stream.write("set num_threads=1\n")

    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root))
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimulateError("ngspice is not installed")
    except subprocess.TimeoutExpired:
        raise SimulateError(f"{folder}: ngspice ran past {timeout} s")
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)

    if result.returncode != 0:
        raise SimulateError(f"{folder}: ngspice exited with {result.returncode}")
    errors = [line for line in output.splitlines() if line.startswith("Error")]
    if errors:
        raise SimulateError(f"{folder}: {errors[0]}")
    values = figures(result.stdout)
    if not values:
        raise SimulateError(f"{folder}: ngspice printed no figure")
    return values
