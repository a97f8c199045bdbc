# ==============================================================================
#  equations.py -- paper equations (1) to (5) and the continuous form
# ==============================================================================

from dataclasses import dataclass
import math

import numpy as np

BOLTZMANN = 1.380649e-23        # J/K
CHARGE    = 1.602176634e-19     # C
ZERO_C    = 273.15              # K

# forward bulk bias beyond this is neither modelled by the kit nor allowed
VSB_MIN   = -0.35               # V


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class OnResistance:
    value: float                # Ohm
    form:  str                  # "strong" or "weak"


def thermal_voltage(temperature):
    """kT/q in V at TEMPERATURE in kelvin."""
    if temperature <= 0:
        raise ModelError(f"temperature {temperature:g} K is not above zero")
    return BOLTZMANN * temperature / CHARGE


def _positive(name, value):
    if not value > 0:
        raise ModelError(f"{name} = {value:g} is not positive")


# ------------------------------------------------------------------------------
#  Device equations
# ------------------------------------------------------------------------------

def threshold(vsb, vt0, gamma, phi_s):
    """(1) VTH = VT0 + gamma (sqrt(phiS + VSB) - sqrt(phiS)), VSB from VSB_MIN up.

    VTH and VSB are taken in the sense that turns the device on, so VSB < 0 is
    forward bias for the pmos as for the nmos and lowers VTH for both.
    """
    if vsb < VSB_MIN - 1e-9:
        raise ModelError(f"VSB = {vsb:g} V is below {VSB_MIN:g} V, forward bias the kit does not model")
    if phi_s + vsb <= 0:
        raise ModelError(f"phiS + VSB = {phi_s + vsb:g} V is not positive")
    return vt0 + gamma * (math.sqrt(phi_s + vsb) - math.sqrt(phi_s))


def weak_limit(vth, n, temperature):
    """Top of weak inversion, VTH + 2 n UT."""
    return vth + 2.0 * n * thermal_voltage(temperature)


def subthreshold_current(vgs, vth, vds, width, length, i0, n, temperature):
    """(3) ID = I0 (W/L) exp((VGS - VTH)/(n UT)) (1 - exp(-VDS/UT)), weak inversion only."""
    for name, value in (("W", width), ("L", length), ("I0", i0), ("n", n)):
        _positive(name, value)
    if vds < 0:
        raise ModelError(f"VDS = {vds:g} V is negative; give it in the conducting sense")
    if vgs > weak_limit(vth, n, temperature) + 1e-12:
        raise ModelError(f"VGS = {vgs:g} V is above VTH + 2 n UT, not weak inversion")
    ut = thermal_voltage(temperature)
    return i0 * (width / length) * math.exp((vgs - vth) / (n * ut)) * (1.0 - math.exp(-vds / ut))


def on_resistance(vgs, vth, width, length, mu_cox, n, i0, temperature):
    """(2) RON = L / (mu Cox (VGS - VTH) W) above VTH + 2 n UT, else the weak form of (3)."""
    for name, value in (("W", width), ("L", length), ("mu Cox", mu_cox), ("I0", i0), ("n", n)):
        _positive(name, value)
    if vgs >= weak_limit(vth, n, temperature):
        return OnResistance(length / (mu_cox * (vgs - vth) * width), "strong")

    # small-signal resistance of (3) at VDS near 0, dID/dVDS = ID,sat / UT
    ut = thermal_voltage(temperature)
    saturation = i0 * (width / length) * math.exp((vgs - vth) / (n * ut))
    return OnResistance(ut / saturation, "weak")


# ------------------------------------------------------------------------------
#  Continuous form
# ------------------------------------------------------------------------------
# EKV interpolation between (3) and (2). The arguments may be numpy arrays of
# voltages; a scalar call returns a float.

def _scalar(value):
    return float(value) if np.ndim(value) == 0 else value


def _continuous_parameters(width, length, mu_cox, n):
    for name, value in (("W", width), ("L", length), ("mu Cox", mu_cox)):
        _positive(name, value)
    if not np.all(np.asarray(n) > 1.0 - 1e-12):
        raise ModelError(f"n = {np.min(n):g} is below 1")


def slope_factor(vsb, n0, phi_s):
    """n at VSB from its value N0 at VSB = 0, n - 1 falling as 1 / sqrt(phiS + VSB)."""
    vsb = np.asarray(vsb, dtype=float)
    if np.any(vsb < VSB_MIN - 1e-9):
        raise ModelError(f"VSB = {np.min(vsb):g} V is below {VSB_MIN:g} V, forward bias the kit does not model")
    if phi_s + np.min(vsb) <= 0:
        raise ModelError(f"phiS + VSB = {phi_s + np.min(vsb):g} V is not positive")
    return _scalar(1.0 + (n0 - 1.0) * np.sqrt(phi_s / (phi_s + vsb)))


def specific_current(width, length, mu_cox, n, temperature):
    """IS = 2 n mu Cox (W/L) UT^2."""
    _continuous_parameters(width, length, mu_cox, n)
    ut = thermal_voltage(temperature)
    return _scalar(2.0 * np.asarray(n) * mu_cox * (width / length) * ut ** 2)


def continuous_current(vgs, vth, vds, width, length, mu_cox, n, temperature):
    """ID = IS (ln^2(1 + exp(xf)) - ln^2(1 + exp(xr))).

    xf = (VGS - VTH) / (2 n UT) and xr = (VGS - VTH - n VDS) / (2 n UT), with
    VDS in the conducting sense.
    """
    if np.any(np.asarray(vds) < 0):
        raise ModelError(f"VDS = {np.min(vds):g} V is negative; give it in the conducting sense")
    ut = thermal_voltage(temperature)
    scale = specific_current(width, length, mu_cox, n, temperature)
    overdrive = np.asarray(vgs, dtype=float) - vth
    forward = np.logaddexp(0.0, overdrive / (2.0 * n * ut))
    reverse = np.logaddexp(0.0, (overdrive - n * np.asarray(vds)) / (2.0 * n * ut))
    return _scalar(scale * (forward - reverse) * (forward + reverse))


def continuous_on_resistance(vgs, vth, width, length, mu_cox, n, temperature):
    """1 / G at VDS near 0, G = (IS / UT) ln(1 + exp(x)) exp(x) / (1 + exp(x)).

    x = (VGS - VTH) / (2 n UT). G tends to mu Cox (W/L) (VGS - VTH) in strong
    inversion and to the weak form of (3) with I0 = 2 n mu Cox UT^2.
    """
    ut = thermal_voltage(temperature)
    scale = specific_current(width, length, mu_cox, n, temperature)
    x = (np.asarray(vgs, dtype=float) - vth) / (2.0 * n * ut)
    conductance = scale / ut * np.logaddexp(0.0, x) * np.exp(-np.logaddexp(0.0, -x))
    return _scalar(1.0 / conductance)


# ------------------------------------------------------------------------------
#  Pump figures
# ------------------------------------------------------------------------------

def vce(vout, vin, stages=2):
    """(4) VCE = 100 VOUT / (VIN (N + 1)), in percent."""
    _positive("VIN", vin)
    if stages < 1 or stages != int(stages):
        raise ModelError(f"stage count {stages} is not a positive whole number")
    return 100.0 * vout / (vin * (stages + 1))


# Below the knee IOUT = 2 f C dV. Above it a half period is short against 2 RON C,
# so IOUT settles at dV / (2 RON), and the two meet at f = 1 / (4 RON C).

def slow_clock_current(frequency, capacitance, swing):
    return 2.0 * frequency * capacitance * swing


def plateau_current(ron, swing):
    _positive("RON", ron)
    return swing / (2.0 * ron)


def knee_frequency(ron, capacitance):
    """Clock frequency in Hz where the slow-clock line meets the plateau."""
    _positive("RON", ron)
    _positive("C", capacitance)
    return 1.0 / (4.0 * ron * capacitance)


def cpfom(pce, vce_percent, area, tramp):
    """(5) CPFOM = PCE VCE / (Area tRAMP).

    PCE and VCE in percent, area as transistor count normalised to the main
    stage, tRAMP in seconds. The result is in the paper's unit (tRAMP in us),
    so its Table 2 gives 0.57 for the bulk-biased pump.
    """
    _positive("area", area)
    _positive("tRAMP", tramp)
    return pce * vce_percent / (area * tramp * 1e6)
