# ==============================================================================
#  spice.py -- one ngspice batch run in its own folder
# ==============================================================================

from pathlib import Path
import os
import re
import shutil
import subprocess

FIGURE    = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)
SPICEINIT = "libs.tech/ngspice/.spiceinit"


class SpiceError(Exception):
    pass


def figures(output):
    """Every 'name = number' line of a run; a name printed twice is an error."""
    values = {}
    for name, text in FIGURE.findall(output):
        if name in values:
            raise SpiceError(f"figure {name} printed twice")
        values[name] = float(text)
    return values


def run(text, folder, pdk_root, kit="ihp-sg13g2", timeout=1800, figures_needed=True):
    """Run a deck in a fresh FOLDER with the kit's .spiceinit; return its figures."""
    spiceinit = Path(pdk_root) / kit / SPICEINIT
    if not spiceinit.is_file():
        raise SpiceError(f"no kit .spiceinit at {spiceinit}")

    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(text)
    shutil.copy(spiceinit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as stream:
        stream.write("set num_threads=1\n")

    environment = dict(os.environ, PDK=kit, PDK_ROOT=str(pdk_root), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed")
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder}: ngspice ran past {timeout} s")
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)

    if result.returncode != 0:
        raise SpiceError(f"{folder}: ngspice exited with {result.returncode}")
    errors = [line for line in output.splitlines() if line.lower().startswith("error")]
    if errors:
        raise SpiceError(f"{folder}: {errors[0]}")
    values = figures(result.stdout)
    if figures_needed and not values:
        raise SpiceError(f"{folder}: ngspice printed no figure")
    return values
