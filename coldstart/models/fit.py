# ==============================================================================
#  fit.py -- device parameters fitted to the gm/ID tables
# ==============================================================================

from dataclasses import dataclass, replace
import math

import numpy as np

from ..gmid import GmidError
from .equations import (VSB_MIN, ZERO_C, ModelError, continuous_current,
                        continuous_on_resistance, on_resistance, slope_factor,
                        subthreshold_current, thermal_voltage, threshold)

# ------------------------------------------------------------------------------
#  Fit ranges and residual bounds
# ------------------------------------------------------------------------------
# A residual above its bound stops the fit. Threshold residuals are in volts,
# the weak-inversion and continuous residuals are |ln(model / table)| of the
# current and the strong-inversion residual is |model / table - 1| of the
# channel conductance.

THRESHOLD_BOUND  = 0.005        # V, over VSB from VSB_MIN to the table's top
WEAK_BOUND       = 0.15         # over VGS from VTH - 0.2 V to VTH - 0.05 V
STRONG_BOUND     = 0.25         # over overdrive from 2 n UT to 2 n UT + 0.3 V
CONTINUOUS_BOUND = 0.35         # over CONTINUOUS_SPAN and CONTINUOUS_VSB

PHI_S_GRID      = np.arange(0.36, 2.5, 0.0005)
VTH_VGS_TOP     = 0.6           # V, vth is averaged over VGS from 0 to here
WEAK_SPAN       = (-0.2, -0.05) # V, VGS - VTH
WEAK_VSB        = (0.0,)        # V
STRONG_SPAN     = 0.3           # V, above 2 n UT
MIN_POINTS      = 5

# The continuous span runs from the off states of the stage-1 switches to just
# above the overdrive of the main PMOS switch, and its VSB range from the kit's
# forward limit to the reverse bias of the DSCC NMOS. The table starts at
# VGS = 0, which cuts the span short for an NMOS of low VTH. Its bound stays
# below ln 1.5, the proof's miss ratio. n is fitted at VSB = 0 and follows the
# body effect elsewhere, since one n over the whole VSB range left residuals of
# up to 0.65 on the stage-1 devices.
CONTINUOUS_SPAN = (-0.35, 0.4)  # V, VGS - VTH
CONTINUOUS_VSB  = (VSB_MIN, 0.3) # V
OFFSET_SPAN     = 0.1           # V, either way
N_SPAN          = (1.0, 2.0)


@dataclass(frozen=True)
class Residual:
    name:  str
    value: float
    bound: float
    unit:  str
    span:  str

    def line(self):
        scale = 1000.0 if self.unit == "mV" else 1.0
        return (f"{self.name:10s} residual {self.value * scale:7.3f} {self.unit:2s} "
                f"(bound {self.bound * scale:g}) over {self.span}")


def check(residual):
    """A residual beyond its bound is an error."""
    if not residual.value <= residual.bound:
        raise ModelError(f"{residual.name} fit residual {residual.value:.4g} is beyond its bound "
                         f"{residual.bound:g} over {residual.span}")
    return residual


# ------------------------------------------------------------------------------
#  Fitted device
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    device:      str
    corner:      str
    length:      float          # m
    finger:      float          # m, width of one finger
    temperature: float          # K
    vt0:         float          # V
    gamma:       float          # V^0.5
    phi_s:       float          # V
    n:           float          # (3)
    i0:          float          # A, (3)
    mu_cox:      float          # A/V^2, (2)
    residuals:   tuple = ()
    offset:      float = None   # V, continuous VTH over (1)
    n0:          float = None   # continuous n at VSB = 0
    mobility:    float = None   # A/V^2, continuous mu Cox

    def threshold(self, vsb):
        return threshold(vsb, self.vt0, self.gamma, self.phi_s)

    # paper forms (2) and (3)

    def on_resistance(self, vgs, vsb, width):
        return on_resistance(vgs, self.threshold(vsb), width, self.length, self.mu_cox,
                             self.n, self.i0, self.temperature)

    def off_current(self, vgs, vds, vsb, width):
        return subthreshold_current(vgs, self.threshold(vsb), vds, width, self.length,
                                    self.i0, self.n, self.temperature)

    def form_step(self):
        """Weak-form RON over strong-form RON at VTH + 2 n UT, VSB = 0."""
        vgs = self.vt0 + 2.0 * self.n * thermal_voltage(self.temperature)
        strong = on_resistance(vgs, self.vt0, 1.0, 1.0, self.mu_cox, self.n, self.i0,
                               self.temperature)
        weak = on_resistance(vgs - 1e-9, self.vt0, 1.0, 1.0, self.mu_cox, self.n, self.i0,
                             self.temperature)
        return weak.value / strong.value

    # continuous form

    def continuous_threshold(self, vsb):
        if self.mobility is None:
            raise ModelError(f"{self.device} {self.corner}: the continuous form was not fitted")
        return self.threshold(vsb) + self.offset

    def slope_factor(self, vsb):
        if self.mobility is None:
            raise ModelError(f"{self.device} {self.corner}: the continuous form was not fitted")
        return slope_factor(vsb, self.n0, self.phi_s)

    def continuous_on_resistance(self, vgs, vsb, width):
        return continuous_on_resistance(vgs, self.continuous_threshold(vsb), width, self.length,
                                        self.mobility, self.slope_factor(vsb), self.temperature)

    def continuous_current(self, vgs, vds, vsb, width):
        return continuous_current(vgs, self.continuous_threshold(vsb), vds, width, self.length,
                                  self.mobility, self.slope_factor(vsb), self.temperature)

    def line(self):
        lines = [f"{self.device} {self.corner:6s} L = {self.length * 1e6:g} um  "
                 f"finger {self.finger * 1e6:g} um  T = {self.temperature:.2f} K",
                 f"  (1)  VT0 = {self.vt0:.4f} V  gamma = {self.gamma:.4f} V^0.5  "
                 f"phiS = {self.phi_s:.4f} V",
                 f"  (2)  mu Cox = {self.mu_cox:.4e} A/V^2",
                 f"  (3)  n = {self.n:.4f}  I0 = {self.i0:.4e} A"]
        if self.mobility is not None:
            lines.append(f"  EKV  VTH offset = {self.offset * 1000:+.2f} mV  n0 = {self.n0:.4f}  "
                         f"mu Cox = {self.mobility:.4e} A/V^2")
        lines.append(f"  weak/strong RON of (3) and (2) at VTH + 2 n UT = {self.form_step():.2f}")
        return "\n".join(lines)


# ------------------------------------------------------------------------------
#  Fits
# ------------------------------------------------------------------------------

def _grid_value(table, name, value):
    axis = table.axes[name]
    hits = np.flatnonzero(np.isclose(axis, value, rtol=0, atol=1e-9))
    if len(hits) != 1:
        raise ModelError(f"{table.device} {table.corner}: {name} = {value:g} is no grid value")
    return float(axis[hits[0]])


def _curve(table, quantity, vds, vsb, l, wf):
    try:
        return table.curve(quantity, vds, vsb, l, wf)
    except GmidError as error:
        raise ModelError(str(error))


def threshold_points(table, l, wf):
    """VSB and the table's vth at the smallest VDS, averaged over VGS 0 to VTH_VGS_TOP."""
    vds = float(table.axes["vds"][0])
    vsbs = [float(vsb) for vsb in table.axes["vsb"] if vsb >= VSB_MIN - 1e-9]
    values = []
    for vsb in vsbs:
        vgs, vth = _curve(table, "vth", vds, vsb, l, wf)
        values.append(float(np.mean(vth[vgs <= VTH_VGS_TOP + 1e-9])))
    return np.array(vsbs), np.array(values)


def fit_threshold(vsb, vth):
    """VT0, gamma and phiS of (1) by least squares, phiS on a fine grid."""
    if len(vsb) < MIN_POINTS:
        raise ModelError(f"{len(vsb)} VSB points for the threshold fit, at least {MIN_POINTS} needed")
    best = None
    for phi_s in PHI_S_GRID:
        if phi_s + vsb.min() <= 0:
            continue
        basis = np.column_stack([np.ones_like(vsb), np.sqrt(phi_s + vsb) - math.sqrt(phi_s)])
        coefficients, *_ = np.linalg.lstsq(basis, vth, rcond=None)
        error = float(np.sum((basis @ coefficients - vth) ** 2))
        if best is None or error < best[0]:
            best = (error, float(coefficients[0]), float(coefficients[1]), float(phi_s))
    _, vt0, gamma, phi_s = best
    model = np.array([threshold(value, vt0, gamma, phi_s) for value in vsb])
    residual = Residual("threshold", float(np.max(np.abs(model - vth))), THRESHOLD_BOUND, "mV",
                        f"VSB {vsb.min():.3f} to {vsb.max():.3f} V")
    return vt0, gamma, phi_s, residual


def weak_points(table, l, wf, vt0, gamma, phi_s):
    """(VGS - VTH, ln of the current per W/L with the VDS factor removed) in weak inversion."""
    vds = float(table.axes["vds"][0])
    ut = thermal_voltage(table.temp + ZERO_C)
    overdrive, logs = [], []
    for vsb in WEAK_VSB:
        vsb = _grid_value(table, "vsb", vsb)
        vth = threshold(vsb, vt0, gamma, phi_s)
        vgs, current = _curve(table, "id_w", vds, vsb, l, wf)
        inside = (vgs >= vth + WEAK_SPAN[0] - 1e-9) & (vgs <= vth + WEAK_SPAN[1] + 1e-9)
        if np.any(current[inside] <= 0):
            raise ModelError(f"{table.device} {table.corner}: current not above zero in weak inversion")
        overdrive.extend(vgs[inside] - vth)
        # id_w is per um, so I0 (W/L) per um of W is I0 / L in um
        logs.extend(np.log(current[inside] * l / (1.0 - math.exp(-vds / ut))))
    return np.array(overdrive), np.array(logs)


def fit_weak(overdrive, logs, temperature):
    """n and I0 of (3) from a straight line of ln I against VGS - VTH."""
    if len(overdrive) < MIN_POINTS:
        raise ModelError(f"{len(overdrive)} points in weak inversion, at least {MIN_POINTS} needed")
    slope, intercept = np.polyfit(overdrive, logs, 1)
    if slope <= 0:
        raise ModelError("the weak-inversion current does not rise with VGS")
    n = 1.0 / (slope * thermal_voltage(temperature))
    residual = Residual("weak", float(np.max(np.abs(slope * overdrive + intercept - logs))),
                        WEAK_BOUND, "", f"VGS - VTH {overdrive.min():.3f} to {overdrive.max():.3f} V")
    return n, float(math.exp(intercept)), residual


def strong_points(table, l, wf, vt0, n):
    """(VGS - VTH, channel conductance per um times L in um) at the smallest VDS and VSB = 0."""
    vds = float(table.axes["vds"][0])
    ut = thermal_voltage(table.temp + ZERO_C)
    vgs, current = _curve(table, "id_w", vds, _grid_value(table, "vsb", 0.0), l, wf)
    overdrive = vgs - vt0
    low = 2.0 * n * ut
    inside = (overdrive >= low - 1e-9) & (overdrive <= low + STRONG_SPAN + 1e-9)
    return overdrive[inside], current[inside] / vds * l


def fit_strong(overdrive, conductance):
    """mu Cox of (2), G L / W = mu Cox (VGS - VTH), through the origin."""
    if len(overdrive) < MIN_POINTS:
        raise ModelError(f"{len(overdrive)} points in strong inversion, at least {MIN_POINTS} needed")
    mu_cox = float(np.sum(conductance * overdrive) / np.sum(overdrive ** 2))
    if mu_cox <= 0:
        raise ModelError("the strong-inversion conductance does not rise with VGS")
    residual = Residual("strong", float(np.max(np.abs(mu_cox * overdrive / conductance - 1.0))),
                        STRONG_BOUND, "", f"VGS - VTH {overdrive.min():.3f} to {overdrive.max():.3f} V")
    return mu_cox, residual


@dataclass(frozen=True)
class Points:
    vgs: np.ndarray             # V
    vsb: np.ndarray             # V
    vth: np.ndarray             # V, from (1)
    vds: float                  # V
    conductance: np.ndarray     # A/V, ID / VDS per um of W times L in um


def continuous_points(table, l, wf, vt0, gamma, phi_s):
    """Channel conductance at the smallest VDS over CONTINUOUS_SPAN at every VSB of CONTINUOUS_VSB."""
    vds = float(table.axes["vds"][0])
    vsbs = [float(vsb) for vsb in table.axes["vsb"]
            if CONTINUOUS_VSB[0] - 1e-9 <= vsb <= CONTINUOUS_VSB[1] + 1e-9]
    columns = {"vgs": [], "vsb": [], "vth": [], "conductance": []}
    for vsb in vsbs:
        vth = threshold(vsb, vt0, gamma, phi_s)
        vgs, current = _curve(table, "id_w", vds, vsb, l, wf)
        inside = ((vgs >= vth + CONTINUOUS_SPAN[0] - 1e-9)
                  & (vgs <= vth + CONTINUOUS_SPAN[1] + 1e-9))
        if np.any(current[inside] <= 0):
            raise ModelError(f"{table.device} {table.corner}: current not above zero at "
                             f"VSB = {vsb:g} V in the continuous fit")
        columns["vgs"].append(vgs[inside])
        columns["vsb"].append(np.full(inside.sum(), vsb))
        columns["vth"].append(np.full(inside.sum(), vth))
        columns["conductance"].append(current[inside] * l / vds)
    return Points(vds=vds, **{name: np.concatenate(values) for name, values in columns.items()})


def _spread(points, offset, n0, phi_s, temperature):
    """ln(table / model at unit mu Cox) for each n0 of an array, one row each."""
    n = slope_factor(points.vsb[None, :], np.asarray(n0, dtype=float)[:, None], phi_s)
    model = continuous_current(points.vgs[None, :], points.vth[None, :] + offset, points.vds,
                               1.0, 1.0, 1.0, n, temperature) / points.vds
    return np.log(points.conductance)[None, :] - np.log(model)


def fit_continuous(points, phi_s, temperature):
    """VTH offset, n0 and mu Cox of the continuous form.

    The largest |ln(model / table)| is minimised, since that is the figure that
    is checked. For a trial offset and n0 the best mu Cox puts ln mu Cox midway
    between the extremes of ln(table / model), so only offset and n0 are searched,
    on a coarse grid and then on two finer ones around the best point.
    """
    if len(points.vgs) < MIN_POINTS:
        raise ModelError(f"{len(points.vgs)} points for the continuous fit, "
                         f"at least {MIN_POINTS} needed")
    offsets = np.arange(-OFFSET_SPAN, OFFSET_SPAN + 1e-9, 0.004)
    slopes = np.arange(N_SPAN[0], N_SPAN[1] + 1e-9, 0.01)
    best = None
    for _ in range(3):
        for offset in offsets:
            spread = _spread(points, offset, slopes, phi_s, temperature)
            half = 0.5 * (spread.max(axis=1) - spread.min(axis=1))
            index = int(np.argmin(half))
            if best is None or half[index] < best[0]:
                middle = 0.5 * (spread[index].max() + spread[index].min())
                best = (float(half[index]), float(offset), float(slopes[index]), middle)
        _, offset, n0, _ = best
        offset_step, slope_step = (offsets[1] - offsets[0]) / 5.0, (slopes[1] - slopes[0]) / 5.0
        offsets = offset + offset_step * np.arange(-10, 11)
        slopes = np.clip(n0 + slope_step * np.arange(-10, 11), N_SPAN[0], N_SPAN[1])
        slopes = np.unique(slopes)

    value, offset, n0, middle = best
    overdrive = points.vgs - points.vth
    residual = Residual("continuous", value, CONTINUOUS_BOUND, "",
                        f"VGS - VTH {overdrive.min():.3f} to {overdrive.max():.3f} V, "
                        f"VSB {points.vsb.min():.3f} to {points.vsb.max():.3f} V")
    return offset, n0, float(math.exp(middle)), residual


def fit_device(table, l, wf, report=print, continuous=True):
    """Parameters of TABLE's device at length L and finger width WF in um.

    Every residual is passed to REPORT before it is checked against its bound,
    so a failed fit still shows how far off it was. Without CONTINUOUS only the
    paper's forms are fitted.
    """
    _grid_value(table, "l", l)
    _grid_value(table, "wf", wf)
    temperature = table.temp + ZERO_C
    name = f"{table.device} {table.corner} L = {l:g} um finger {wf:g} um"

    def checked(residual):
        if report:
            report(f"fit {name}: {residual.line()}")
        return check(residual)

    vt0, gamma, phi_s, first = fit_threshold(*threshold_points(table, l, wf))
    checked(first)
    n, i0, second = fit_weak(*weak_points(table, l, wf, vt0, gamma, phi_s), temperature)
    checked(second)
    mu_cox, third = fit_strong(*strong_points(table, l, wf, vt0, n))
    checked(third)
    paper = Device(table.device, table.corner, l * 1e-6, wf * 1e-6, temperature, vt0, gamma,
                   phi_s, n, i0, mu_cox, (first, second, third))
    if not continuous:
        return paper

    offset, n0, mobility, fourth = fit_continuous(
        continuous_points(table, l, wf, vt0, gamma, phi_s), phi_s, temperature)
    checked(fourth)
    return replace(paper, residuals=(first, second, third, fourth), offset=offset, n0=n0,
                   mobility=mobility)
