# ==============================================================================
#  charge.py -- charge of a flying node between its phase voltages
# ==============================================================================

from dataclasses import dataclass
import math

import numpy as np

from ..gmid import GmidError
from ..gmid.table import place
from .design import SizingError


class Node:
    """A MOS capacitor of one construction with MIM drawn over it.

    V is the pump node over its clock, as the capacitor table reads it for
    every construction. AREA is the drawn gate area (um2) and MIM the
    capacitance of the units over it (F). The table's c is linear between its
    voltages, so the node's charge is quadratic between them; the cumulative
    charge at the table's voltages is kept, and charges and their inverse are
    exact within it.
    """

    def __init__(self, table, length, area, mim=0.0):
        self.table  = table
        self.length = float(length)
        self.area   = float(area)
        self.mim    = float(mim)
        try:
            row, weight = place(table.axes["l"], self.length,
                                f"{table.construction} {table.corner}: l")
        except GmidError as error:
            raise SizingError(str(error))
        rows = table.values["c_a"]
        self.axis = np.asarray(table.axes["v"], dtype=float)
        self.c = self.area * (rows[row] * (1.0 - weight) + rows[row + 1] * weight) + self.mim
        steps = np.diff(self.axis)
        self.cumulative = np.concatenate([[0.0],
                                          np.cumsum(0.5 * (self.c[1:] + self.c[:-1]) * steps)])

    def _inside(self, v):
        if not self.axis[0] - 1e-9 <= v <= self.axis[-1] + 1e-9:
            raise SizingError(f"{self.table.construction} {self.table.corner}: V = {v:g} is "
                              f"outside {self.axis[0]:g} to {self.axis[-1]:g}")
        index = int(np.clip(np.searchsorted(self.axis, v) - 1, 0, len(self.axis) - 2))
        return index, min(max(v - self.axis[index], 0.0), self.axis[index + 1] - self.axis[index])

    def _held(self, v):
        index, offset = self._inside(v)
        slope = (self.c[index + 1] - self.c[index]) / (self.axis[index + 1] - self.axis[index])
        return self.cumulative[index] + self.c[index] * offset + 0.5 * slope * offset ** 2

    def charge(self, v_from, v_to):
        """Charge (C) the node takes from V_FROM to V_TO."""
        return float(self._held(v_to) - self._held(v_from))

    def high_voltage(self, v_low, charge):
        """V_high at which the node has given CHARGE from V_LOW; the table's
        lowest voltage not reaching it is an error."""
        target = self._held(v_low) - charge
        if target < 0:
            raise SizingError(f"{self.table.construction} node of {self.area:.0f} um2 cannot "
                              f"give {charge * 1e12:.3f} pC below {v_low:.4f} V")
        index = int(np.clip(np.searchsorted(self.cumulative, target, side="right") - 1, 0,
                            len(self.axis) - 2))
        left = target - self.cumulative[index]
        step = self.axis[index + 1] - self.axis[index]
        slope = (self.c[index + 1] - self.c[index]) / step
        if abs(slope) * step < 1e-9 * self.c[index]:
            offset = left / self.c[index]
        else:
            offset = (-self.c[index] + math.sqrt(max(self.c[index] ** 2 + 2.0 * slope * left,
                                                     0.0))) / slope
        return float(self.axis[index] + min(max(offset, 0.0), step))

    def low_voltage(self, v_high, charge):
        """V_low from which the node gives CHARGE down to V_HIGH."""
        target = self._held(v_high) + charge
        if target > self.cumulative[-1]:
            raise SizingError(f"{self.table.construction} node of {self.area:.0f} um2 cannot "
                              f"take {charge * 1e12:.3f} pC above {v_high:.4f} V")
        low, high = v_high, float(self.axis[-1])
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self._held(middle) < target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def mean_voltage(self, v_high, charge, points=201):
        """Mean voltage over a ramp that gives CHARGE at a constant current down to V_HIGH."""
        v = np.linspace(v_high, self.low_voltage(v_high, charge), points)
        held = np.array([self._held(value) for value in v])
        return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(held)) / (held[-1] - held[0]))

    def capacitance(self, v):
        index, offset = self._inside(v)
        step = self.axis[index + 1] - self.axis[index]
        return float(self.c[index] + (self.c[index + 1] - self.c[index]) * offset / step)

    def settle_capacitance(self, v_high, v_low):
        """Greatest capacitance over the swing, which sets the slowest settling.

        c is linear between the table's voltages, so the greatest lies at a
        grid voltage inside the swing or at one of its ends.
        """
        inside = self.c[(self.axis > v_high) & (self.axis < v_low)]
        ends = max(self.capacitance(v_high), self.capacitance(v_low))
        return float(max(ends, inside.max())) if len(inside) else ends

    def gate_current(self, v):
        try:
            return self.area * self.table.lookup("ig_a", v, self.length)
        except GmidError as error:
            raise SizingError(str(error))


def area_for_swing(table, length, v_low, swing, charge, mim_area_density):
    """Gate area (um2) that gives CHARGE from V_LOW down by SWING, MIM over all of it."""
    node = Node(table, length, 1.0, mim_area_density)
    if v_low - swing < float(table.axes["v"][0]):
        return math.inf
    per_area = node.charge(v_low - swing, v_low)
    if not per_area > 0:
        return math.inf
    return charge / per_area


# ------------------------------------------------------------------------------
#  Switch losses
# ------------------------------------------------------------------------------

def transfer_drop(charge, resistance, capacitance, frequency):
    """Gap left across a switch at the end of its half period.

    The node is taken as a linear capacitor C. A half period T/2 = 1/(2 f)
    moves (1 - exp(-x)) of the starting gap, x = T / (2 RON C), so moving
    CHARGE leaves (CHARGE / C) / (exp(x) - 1) at the end.
    """
    if resistance <= 0:
        return 0.0
    x = 1.0 / (2.0 * frequency * resistance * capacitance)
    if x > 700:
        return 0.0
    return charge / capacitance / math.expm1(x)


def burst_peak(charge, tau, half_period):
    """Peak of an exponential current of time constant TAU moving CHARGE in HALF_PERIOD."""
    return charge / (tau * -math.expm1(-half_period / tau))


# ------------------------------------------------------------------------------
#  Reservoir on VD0
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Supply:
    mean: float             # V, VD0 averaged over the half period
    low:  float             # V, least VD0
    high: float             # V, greatest VD0
    end:  float             # V, VD0 at the end of a charge phase
    node: float             # V, the charging node at the end of its phase

    @property
    def ripple(self):
        return self.high - self.low


def supply(vin, r_in, c_res, r_node, c_node, charge, dump, half_period, points=2001):
    """VD0 and the charging stage-1 node over one half period in periodic steady state.

    The input switch R_IN from VIN feeds the reservoir C_RES on VD0, and the
    stage-1 NMOS R_NODE charges a node of C_NODE, taken as linear, by CHARGE.
    At the same edge a stage-1 bulk net dumps DUMP into VD0. The node that
    ends its phase is replaced by the other one, which starts where this one
    started, so VD0 and the node's start repeat every half period.
    """
    if not min(r_in, c_res, r_node, c_node) > 0:
        raise SizingError("the VD0 network needs positive resistances and capacitances")
    g_in, g_node = 1.0 / r_in, 1.0 / r_node
    system = np.array([[-(g_in + g_node) / c_res, g_node / c_res],
                       [g_node / c_node, -g_node / c_node]])
    rates, vectors = np.linalg.eig(system)
    rates, vectors = rates.real, vectors.real
    inverse = np.linalg.inv(vectors)

    def propagate(times):
        return np.einsum("ij,tj,jk->tik", vectors, np.exp(np.outer(times, rates)), inverse)

    # deviations from VIN at the start of the phase, from the two repeat conditions
    step = propagate(np.array([half_period]))[0]
    conditions = np.array([[1.0 - step[0, 0], -step[0, 1]],
                           [step[1, 0], step[1, 1] - 1.0]])
    start = np.linalg.solve(conditions, np.array([dump / c_res, charge / c_node]))
    wave = propagate(np.linspace(0.0, half_period, points)) @ start
    vd0 = vin + wave[:, 0]

    # the switch carries the net charge of the half period, whatever the ripple
    mean = vin - r_in * (charge - dump) / half_period
    return Supply(float(mean), float(vd0.min()), float(vd0.max()), float(vd0[-1]),
                  float(vin + wave[-1, 1]))
