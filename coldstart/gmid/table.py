# ==============================================================================
#  table.py -- gm/ID table of one device at one corner
# ==============================================================================

from pathlib import Path

import numpy as np

from . import grid_file
from .grid_file import GmidError

AXES       = ("wf", "l", "vsb", "vds", "vgs")
QUANTITIES = ("id_w", "gm_id", "gds", "gmb", "cgg", "vth", "ig_w")
DEVICES    = ("nmos", "pmos")
MODELS     = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


# ------------------------------------------------------------------------------
#  Table
# ------------------------------------------------------------------------------

def checked_grid(where, axis_names, axes, quantity_names, values):
    """Rising axes and finite values of the grid's shape, as float arrays."""
    checked_axes = {}
    for name in axis_names:
        axis = np.asarray(axes[name], dtype=float)
        if axis.ndim != 1 or len(axis) < 2 or np.any(np.diff(axis) <= 0):
            raise GmidError(f"{where}: axis {name} is not rising")
        checked_axes[name] = axis
    shape = tuple(len(checked_axes[name]) for name in axis_names)
    checked_values = {}
    for name in quantity_names:
        array = np.asarray(values[name], dtype=float)
        if array.shape != shape:
            raise GmidError(f"{where}: {name} has shape {array.shape}, not {shape}")
        if not np.all(np.isfinite(array)):
            raise GmidError(f"{where}: {name} holds a value that is not finite")
        checked_values[name] = array
    return checked_axes, checked_values


def place(axis, value, where):
    """Index of the interval that holds VALUE and its weight; outside AXIS is an error."""
    if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
        raise GmidError(f"{where} = {value:g} is outside {axis[0]:g} to {axis[-1]:g}")
    index = int(np.clip(np.searchsorted(axis, value) - 1, 0, len(axis) - 2))
    weight = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, float(np.clip(weight, 0.0, 1.0))


class Table:
    """Values on a regular grid of finger width WF (um), L (um), VSB, VDS and VGS (V).

    Voltages are taken in the sense that turns the device on, so they are
    positive for a conducting pmos as for a conducting nmos: vgs = |VGS|,
    vds = |VDS|, and vsb is negative where the bulk is forward-biased.
    Currents, conductances and capacitances are per um of width, the gate
    current in the same sense (into the gate of an nmos, out of a pmos).
    """

    def __init__(self, device, corner, temp, axes, values):
        if device not in DEVICES:
            raise GmidError(f"unknown device {device}")
        self.device = device
        self.corner = corner
        self.temp   = float(temp)
        self.axes, self.values = checked_grid(f"{device} {corner}", AXES, axes,
                                              QUANTITIES, values)

    # --------------------------------------------------------------------------
    #  Interpolation
    # --------------------------------------------------------------------------

    def _place(self, name, value):
        return place(self.axes[name], value, f"{self.device} {self.corner}: {name}")

    def lookup(self, quantity, vgs, vds, vsb, l, wf):
        """Multilinear value inside the grid; outside it is an error."""
        if quantity not in self.values:
            raise GmidError(f"unknown quantity {quantity}")
        places = [self._place(name, value)
                  for name, value in zip(AXES, (wf, l, vsb, vds, vgs))]
        cube = self.values[quantity]
        for index, weight in places:
            cube = cube[index] * (1.0 - weight) + cube[index + 1] * weight
        return float(cube)

    def curve(self, quantity, vds, vsb, l, wf):
        """VGS axis and the quantity along it, at grid values of the other axes."""
        if quantity not in self.values:
            raise GmidError(f"unknown quantity {quantity}")
        indices = []
        for name, value in (("wf", wf), ("l", l), ("vsb", vsb), ("vds", vds)):
            hits = np.flatnonzero(np.isclose(self.axes[name], value, rtol=0, atol=1e-9))
            if len(hits) != 1:
                raise GmidError(f"{self.device} {self.corner}: {name} = {value:g} is no grid value")
            indices.append(int(hits[0]))
        return self.axes["vgs"].copy(), self.values[quantity][tuple(indices)].copy()


# ------------------------------------------------------------------------------
#  Files
# ------------------------------------------------------------------------------

def path_of(device, corner, folder="build/gmid"):
    return Path(folder) / f"{device}_{corner}.npz"


def save(table, path):
    grid_file.save(path, {"device": table.device, "corner": table.corner, "temp": table.temp},
                   table.axes, table.values)


def load(device, corner, folder="build/gmid"):
    """The table of DEVICE at CORNER; a missing or garbled file is an error."""
    header, axes, values = grid_file.load(path_of(device, corner, folder),
                                          {"device": device, "corner": corner}, ("temp",),
                                          AXES, QUANTITIES)
    return Table(device, corner, header["temp"], axes, values)
