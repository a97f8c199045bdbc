# ==============================================================================
#  capacitor.py -- MOS capacitor table of one construction at one corner
# ==============================================================================

from pathlib import Path

import numpy as np

from . import grid_file
from .table import GmidError, checked_grid, place

AXES          = ("l", "v")
QUANTITIES    = ("c_a", "ig_a")
CONSTRUCTIONS = ("nmos", "pmos", "nmos_bulk")
MODELS        = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "nmos_bulk": "sg13_lv_nmos"}


# ------------------------------------------------------------------------------
#  Table
# ------------------------------------------------------------------------------

class CapacitorTable:
    """Capacitance and gate current of a MOS capacitor over L (um) and V (V).

    V is the higher plate over the lower one: gate over the tied source and
    drain for the nmos constructions, tied source, drain and n-well over the
    gate for the pmos one. Both quantities are per um2 of drawn gate area
    (W times L): c_a in F/um2, ig_a in A/um2 from the higher plate to the
    lower. The sweep width is kept in WIDTH (um).
    """

    def __init__(self, construction, corner, temp, width, axes, values):
        if construction not in CONSTRUCTIONS:
            raise GmidError(f"unknown capacitor construction {construction}")
        self.construction = construction
        self.corner       = corner
        self.temp         = float(temp)
        self.width        = float(width)
        if not np.isfinite(self.width) or self.width <= 0:
            raise GmidError(f"{construction} {corner}: width {width} um")
        self.axes, self.values = checked_grid(f"{construction} {corner}", AXES, axes,
                                              QUANTITIES, values)
        for name, array in self.values.items():
            if np.any(array < 0):
                raise GmidError(f"{construction} {corner}: {name} is negative")

    # --------------------------------------------------------------------------
    #  Interpolation
    # --------------------------------------------------------------------------

    def _place(self, name, value):
        return place(self.axes[name], value, f"{self.construction} {self.corner}: {name}")

    def lookup(self, quantity, v, l):
        """Bilinear value inside the grid; outside it is an error."""
        if quantity not in self.values:
            raise GmidError(f"unknown quantity {quantity}")
        row, row_weight = self._place("l", l)
        column, weight = self._place("v", v)
        block = self.values[quantity][row:row + 2, column:column + 2]
        along = block[:, 0] * (1.0 - weight) + block[:, 1] * weight
        return float(along[0] * (1.0 - row_weight) + along[1] * row_weight)

    def _integral(self, row, v):
        # c is linear between grid voltages, so each interval adds a trapezoid
        # and the last partial one a linear-plus-quadratic term
        axis = self.axes["v"]
        c = self.values["c_a"][row]
        column, weight = self._place("v", v)
        step = axis[column + 1] - axis[column]
        whole = np.sum(0.5 * (c[1:column + 1] + c[:column]) * np.diff(axis[:column + 1]))
        part = step * (weight * c[column] + 0.5 * weight ** 2 * (c[column + 1] - c[column]))
        return float(whole + part)

    def charge(self, v_from, v_to, l):
        """Charge per um2 (C/um2) taken by the higher plate from V_FROM to V_TO."""
        row, row_weight = self._place("l", l)
        self._place("v", v_from)
        self._place("v", v_to)
        rows = [self._integral(index, v_to) - self._integral(index, v_from)
                for index in (row, row + 1)]
        return rows[0] * (1.0 - row_weight) + rows[1] * row_weight


# ------------------------------------------------------------------------------
#  Files
# ------------------------------------------------------------------------------

def path_of(construction, corner, folder="build/gmid"):
    return Path(folder) / f"cap_{construction}_{corner}.npz"


def save(table, path):
    grid_file.save(path, {"construction": table.construction, "corner": table.corner,
                          "temp": table.temp, "width": table.width}, table.axes, table.values)


def load(construction, corner, folder="build/gmid"):
    """The table of CONSTRUCTION at CORNER; a missing or garbled file is an error."""
    header, axes, values = grid_file.load(path_of(construction, corner, folder),
                                          {"construction": construction, "corner": corner},
                                          ("temp", "width"), AXES, QUANTITIES)
    return CapacitorTable(construction, corner, header["temp"], header["width"], axes, values)
