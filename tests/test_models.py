# ==============================================================================
#  test_models.py -- equation models, fits and worst corners
# ==============================================================================

import math

import numpy as np
import pytest

from coldstart import models
from coldstart.gmid import Table
from coldstart.models import fit

TRUE = {"vt0": 0.40, "gamma": 0.30, "phi_s": 0.80, "n": 1.25, "i0": 3e-7, "mu_cox": 3.5e-4}

# 26.85 C is 300 K, so UT = 25.852 mV in the hand calculations
TEMP   = 26.85
KELVIN = 300.0

AXES = {
    "wf":  [5.0, 10.0],
    "l":   [0.5, 1.0],
    "vsb": [-0.35, -0.3, -0.2, -0.1, 0.0, 0.1, 0.3, 0.6, 0.9],
    "vds": [0.01, 0.1, 0.3],
    "vgs": np.round(np.arange(121) * 0.01, 9),
}


def synthetic(device="nmos", **changes):
    """Table whose weak and strong regions follow equations (1) to (3) exactly."""
    value = dict(TRUE, **changes)
    ut = models.thermal_voltage(TEMP + 273.15)
    vgs = AXES["vgs"]
    shape = tuple(len(AXES[name]) for name in ("l", "vsb", "vds", "vgs"))
    current, vth = np.zeros(shape), np.zeros(shape)
    for i, l in enumerate(AXES["l"]):
        for j, vsb in enumerate(AXES["vsb"]):
            threshold = models.threshold(vsb, value["vt0"], value["gamma"], value["phi_s"])
            for k, vds in enumerate(AXES["vds"]):
                weak = (value["i0"] / l * np.exp((vgs - threshold) / (value["n"] * ut))
                        * (1.0 - math.exp(-vds / ut)))
                strong = value["mu_cox"] / l * (vgs - threshold) * vds
                limit = threshold + 2.0 * value["n"] * ut
                current[i, j, k] = np.where(vgs < limit, weak, strong)
                vth[i, j, k] = threshold
    # the same device at both finger widths
    current, vth = np.stack([current, current]), np.stack([vth, vth])
    zeros = np.zeros(current.shape)
    values = {"id_w": current, "vth": vth, "gm_id": zeros, "gds": zeros, "gmb": zeros,
              "cgg": zeros, "ig_w": zeros}
    return Table(device, "tt", TEMP, AXES, values)


def scaled(build, residual_of, target):
    """The perturbed table whose residual is TARGET within 0.2%."""
    delta = 1e-3
    for _ in range(30):
        table = build(delta)
        residual = residual_of(table)
        if abs(residual / target - 1.0) < 0.002:
            return table
        delta *= target / residual
    raise AssertionError("perturbation did not reach its target residual")


# ------------------------------------------------------------------------------
#  Threshold, equation (1)
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_threshold_fit_against_hand_calculation(device):
    part = models.fit_device(synthetic(device), 1.0, 10.0, report=None)
    assert part.vt0 == pytest.approx(0.40, abs=1e-4)
    assert part.gamma == pytest.approx(0.30, abs=1e-3)
    assert part.phi_s == pytest.approx(0.80, abs=2e-3)

    # 0.40 + 0.30 (sqrt(0.5) - sqrt(0.8)) and 0.40 + 0.30 (sqrt(1.1) - sqrt(0.8))
    forward, reverse = part.threshold(-0.3), part.threshold(0.3)
    assert forward == pytest.approx(0.34380, abs=5e-4)
    assert reverse == pytest.approx(0.44631, abs=5e-4)
    assert forward < part.vt0 < reverse


def test_threshold_at_its_forward_limit():
    assert models.threshold(-0.35, 0.4, 0.3, 0.8) == pytest.approx(
        0.4 + 0.3 * (math.sqrt(0.45) - math.sqrt(0.8)))


def test_threshold_just_past_forward_limit_fails():
    with pytest.raises(models.ModelError):
        models.threshold(-0.36, 0.4, 0.3, 0.8)


def test_threshold_without_surface_potential_fails():
    with pytest.raises(models.ModelError):
        models.threshold(-0.3, 0.4, 0.3, 0.3)


# ------------------------------------------------------------------------------
#  On resistance and off current, equations (2) and (3)
# ------------------------------------------------------------------------------

def test_strong_on_resistance_against_hand_calculation():
    # 1 um / (3.5e-4 A/V^2 x 0.2 V x 10 um) = 1428.6 Ohm
    ron = models.on_resistance(0.6, 0.4, 10e-6, 1e-6, 3.5e-4, 1.25, 3e-7, KELVIN)
    assert ron.form == "strong"
    assert ron.value == pytest.approx(1428.6, rel=1e-4)


def test_weak_on_resistance_against_hand_calculation():
    # 25.852 mV / (3e-7 A x 10 x exp(-0.1 / (1.25 x 25.852 mV))) = 190.2 kOhm
    ron = models.on_resistance(0.3, 0.4, 10e-6, 1e-6, 3.5e-4, 1.25, 3e-7, KELVIN)
    assert ron.form == "weak"
    assert ron.value == pytest.approx(190.2e3, rel=1e-3)


def test_form_changes_at_two_n_ut():
    limit = 0.4 + 2 * 1.25 * models.thermal_voltage(KELVIN)
    above = models.on_resistance(limit + 1e-3, 0.4, 10e-6, 1e-6, 3.5e-4, 1.25, 3e-7, KELVIN)
    below = models.on_resistance(limit - 1e-3, 0.4, 10e-6, 1e-6, 3.5e-4, 1.25, 3e-7, KELVIN)
    assert (above.form, below.form) == ("strong", "weak")


def test_off_current_against_hand_calculation():
    # 3e-7 A x 10 x exp(-0.1 / (1.25 x 25.852 mV)) = 135.9 nA at VDS >> UT
    current = models.subthreshold_current(0.3, 0.4, 0.3, 10e-6, 1e-6, 3e-7, 1.25, KELVIN)
    assert current == pytest.approx(135.9e-9, rel=1e-3)
    # (1 - exp(-10 mV / 25.852 mV)) = 0.3208 of it at 10 mV
    small = models.subthreshold_current(0.3, 0.4, 0.01, 10e-6, 1e-6, 3e-7, 1.25, KELVIN)
    assert small == pytest.approx(43.59e-9, rel=1e-3)


def test_off_current_just_past_weak_inversion_fails():
    limit = 0.4 + 2 * 1.25 * models.thermal_voltage(KELVIN)
    models.subthreshold_current(limit - 1e-4, 0.4, 0.3, 10e-6, 1e-6, 3e-7, 1.25, KELVIN)
    with pytest.raises(models.ModelError):
        models.subthreshold_current(limit + 1e-4, 0.4, 0.3, 10e-6, 1e-6, 3e-7, 1.25, KELVIN)


def test_weak_and_strong_fits_against_hand_calculation():
    part = models.fit_device(synthetic(), 1.0, 10.0, report=None)
    assert part.n == pytest.approx(1.25, rel=1e-6)
    assert part.i0 == pytest.approx(3e-7, rel=1e-3)
    assert part.mu_cox == pytest.approx(3.5e-4, rel=1e-3)
    assert part.on_resistance(0.6, 0.0, 10e-6).value == pytest.approx(1428.6, rel=2e-3)


def test_fit_on_length_off_the_grid_fails():
    with pytest.raises(models.ModelError):
        models.fit_device(synthetic(), 0.7, 10.0, report=None)


def test_fit_reports_each_residual():
    lines = []
    models.fit_device(synthetic(), 0.5, 10.0, report=lines.append)
    assert [line.split(":")[1].split()[0] for line in lines] == ["threshold", "weak", "strong"]


# ------------------------------------------------------------------------------
#  Residual bounds
# ------------------------------------------------------------------------------

def test_residual_at_and_past_its_bound():
    bound = models.WEAK_BOUND
    models.check(models.Residual("weak", 0.99 * bound, bound, "", "test"))
    with pytest.raises(models.ModelError):
        models.check(models.Residual("weak", 1.01 * bound, bound, "", "test"))


def test_residual_not_a_number_fails():
    with pytest.raises(models.ModelError):
        models.check(models.Residual("weak", float("nan"), 0.1, "", "test"))


def perturbed(quantity, vds, span, kind, delta):
    table = synthetic()
    values = dict(table.values)
    array = values[quantity].copy()
    vgs = table.axes["vgs"]
    k = list(table.axes["vds"]).index(vds)
    inside = (vgs >= span[0]) & (vgs <= span[1])
    bump = np.where(inside, np.cos(40.0 * vgs), 0.0)
    if kind == "log":
        array[:, :, :, k] *= np.exp(delta * bump)
    else:
        array[:, :, :, k] *= 1.0 + delta * bump
    values[quantity] = array
    return Table(table.device, table.corner, table.temp, table.axes, values)


def threshold_table(delta):
    table = synthetic()
    values = dict(table.values)
    # one sign a VSB point, so VT0 and gamma cannot take it up
    signs = np.array([1, -1, 1, -1, 1, -1, 1, -1, 1], dtype=float)
    values["vth"] = table.values["vth"] + delta * signs[None, None, :, None, None]
    return Table(table.device, table.corner, table.temp, table.axes, values)


def threshold_residual(table):
    return fit.fit_threshold(*fit.threshold_points(table, 1.0, 10.0))[3].value


def weak_residual(table):
    vt0, gamma, phi_s, _ = fit.fit_threshold(*fit.threshold_points(table, 1.0, 10.0))
    return fit.fit_weak(*fit.weak_points(table, 1.0, 10.0, vt0, gamma, phi_s),
                        TEMP + 273.15)[2].value


def strong_residual(table):
    return fit.fit_strong(*fit.strong_points(table, 1.0, 10.0, 0.40, 1.25))[1].value


CASES = {
    "threshold": (threshold_table, threshold_residual, models.THRESHOLD_BOUND),
    "weak":      (lambda delta: perturbed("id_w", 0.01, (0.2, 0.35), "log", delta),
                  weak_residual, models.WEAK_BOUND),
    "strong":    (lambda delta: perturbed("id_w", 0.01, (0.47, 0.76), "linear", delta),
                  strong_residual, models.STRONG_BOUND),
}


@pytest.mark.parametrize("name", CASES)
def test_fit_just_inside_its_bound_passes(name):
    build, residual_of, bound = CASES[name]
    models.fit_device(scaled(build, residual_of, 0.98 * bound), 1.0, 10.0, report=None)


@pytest.mark.parametrize("name", CASES)
def test_fit_just_past_its_bound_fails(name):
    build, residual_of, bound = CASES[name]
    with pytest.raises(models.ModelError, match=name):
        models.fit_device(scaled(build, residual_of, 1.02 * bound), 1.0, 10.0, report=None)


# ------------------------------------------------------------------------------
#  Pump figures, equations (4) and (5) and the knee
# ------------------------------------------------------------------------------

def test_vce_against_hand_calculation():
    # 0.72 V / (0.3 V x 3) = 80 %
    assert models.vce(0.72, 0.3) == pytest.approx(80.0)
    assert models.vce(0.72, 0.3, stages=3) == pytest.approx(60.0)


def test_vce_without_input_fails():
    with pytest.raises(models.ModelError):
        models.vce(0.72, 0.0)


def test_knee_against_hand_calculation():
    # 1 / (4 x 1 kOhm x 100 pF) = 2.5 MHz
    assert models.knee_frequency(1e3, 100e-12) == pytest.approx(2.5e6)
    assert models.knee_frequency(1e3, 200e-12) == pytest.approx(1.25e6)


def test_knee_lies_between_its_two_edges():
    knee = models.knee_frequency(1e3, 100e-12)
    plateau = models.plateau_current(1e3, 0.3)
    assert models.slow_clock_current(knee, 100e-12, 0.3) == pytest.approx(plateau)
    # the slow-clock line is the lower bound below the knee and the plateau above it
    assert models.slow_clock_current(knee / 10, 100e-12, 0.3) < plateau
    assert models.slow_clock_current(knee * 10, 100e-12, 0.3) > plateau


def test_cpfom_against_paper_table():
    # 10.69 % x 56.16 % / (8.068 x 131 us) = 0.568, Table 2 of the paper
    assert models.cpfom(10.69, 56.16, 8.068, 131e-6) == pytest.approx(0.568, abs=1e-3)


def test_cpfom_without_ramp_time_fails():
    with pytest.raises(models.ModelError):
        models.cpfom(10.69, 56.16, 8.068, 0.0)


# ------------------------------------------------------------------------------
#  Worst corners
# ------------------------------------------------------------------------------

def test_slowest_in_both_orders():
    assert models.slowest({"tt": 1.0e3, "ss_0c": 1.001e3}) == "ss_0c"
    assert models.slowest({"ss_0c": 1.001e3, "tt": 1.0e3}) == "ss_0c"


def test_leakiest_in_both_orders():
    assert models.leakiest({"ff_70c": 2.0e-9, "tt": 1.9e-9}) == "ff_70c"
    assert models.leakiest({"tt": 1.9e-9, "ff_70c": 2.0e-9}) == "ff_70c"


def test_worst_corner_of_nothing_fails():
    with pytest.raises(models.ModelError):
        models.slowest({})
