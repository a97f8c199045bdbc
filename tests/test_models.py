# ==============================================================================
#  test_models.py -- equation models, fits and worst corners
# ==============================================================================

import math

import numpy as np
import pytest

from coldstart import gmid, models
from coldstart.gmid import Table
from coldstart.models import fit

TRUE = {"vt0": 0.40, "gamma": 0.30, "phi_s": 0.80, "n": 1.25, "i0": 3e-7, "mu_cox": 3.5e-4,
        "offset": -0.010, "n0": 1.20, "mobility": 4.0e-4}

# the 4 um finger has its threshold 20 mV above the 5 um finger
NARROW = {4.0: 0.02, 5.0: 0.0}
FINGER = 5.0

# 26.85 C is 300 K, so UT = 25.852 mV in the hand calculations
TEMP   = 26.85
KELVIN = 300.0

AXES = {
    "wf":  [4.0, 5.0],
    "l":   [0.5, 1.0],
    "vsb": [-0.35, -0.3, -0.2, -0.1, 0.0, 0.1, 0.3, 0.6, 0.9],
    "vds": [0.01, 0.1, 0.3],
    "vgs": np.round(np.arange(121) * 0.01, 9),
}


def synthetic(device="nmos", form="paper", **changes):
    """Table that follows (1) with (2) and (3), or (1) with the continuous form, exactly."""
    value = dict(TRUE, **changes)
    temperature = TEMP + 273.15
    ut = models.thermal_voltage(temperature)
    vgs = AXES["vgs"]
    shape = tuple(len(AXES[name]) for name in gmid.AXES)
    current, vth = np.zeros(shape), np.zeros(shape)
    for f, wf in enumerate(AXES["wf"]):
        for i, l in enumerate(AXES["l"]):
            for j, vsb in enumerate(AXES["vsb"]):
                threshold = models.threshold(vsb, value["vt0"] + NARROW[wf], value["gamma"],
                                             value["phi_s"])
                for k, vds in enumerate(AXES["vds"]):
                    if form == "paper":
                        weak = (value["i0"] / l * np.exp((vgs - threshold) / (value["n"] * ut))
                                * (1.0 - math.exp(-vds / ut)))
                        strong = value["mu_cox"] / l * (vgs - threshold) * vds
                        limit = threshold + 2.0 * value["n"] * ut
                        current[f, i, j, k] = np.where(vgs < limit, weak, strong)
                    else:
                        n = models.slope_factor(vsb, value["n0"], value["phi_s"])
                        current[f, i, j, k] = models.continuous_current(
                            vgs, threshold + value["offset"], vds, 1.0, l, value["mobility"], n,
                            temperature)
                    vth[f, i, j, k] = threshold
    values = {name: np.zeros(shape) for name in gmid.QUANTITIES}
    values.update(id_w=current, vth=vth)
    return Table(device, "tt", TEMP, AXES, values)


def paper_fit(table, l=1.0, wf=FINGER, report=None):
    return models.fit_device(table, l, wf, report=report, continuous=False)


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
    part = paper_fit(synthetic(device))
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
    part = paper_fit(synthetic())
    assert part.n == pytest.approx(1.25, rel=1e-6)
    assert part.i0 == pytest.approx(3e-7, rel=1e-3)
    assert part.mu_cox == pytest.approx(3.5e-4, rel=1e-3)
    assert part.on_resistance(0.6, 0.0, 10e-6).value == pytest.approx(1428.6, rel=2e-3)


def test_fit_on_length_off_the_grid_fails():
    with pytest.raises(models.ModelError):
        paper_fit(synthetic(), 0.7)


def test_fit_on_finger_width_off_the_grid_fails():
    with pytest.raises(models.ModelError):
        paper_fit(synthetic(), 1.0, 10.0)


def test_fit_takes_the_finger_width_asked_for():
    assert paper_fit(synthetic(), 1.0, 4.0).vt0 == pytest.approx(0.42, abs=1e-4)
    assert paper_fit(synthetic(), 1.0, 5.0).vt0 == pytest.approx(0.40, abs=1e-4)


def test_fit_reports_each_residual():
    lines = []
    paper_fit(synthetic(), 0.5, report=lines.append)
    assert [line.split(":")[1].split()[0] for line in lines] == ["threshold", "weak", "strong"]
    lines = []
    models.fit_device(synthetic(form="continuous"), 0.5, FINGER, report=lines.append)
    assert [line.split(":")[1].split()[0] for line in lines] == [
        "threshold", "weak", "strong", "continuous"]


# ------------------------------------------------------------------------------
#  Continuous form
# ------------------------------------------------------------------------------

def paper_i0(n=1.25, mu_cox=3.5e-4):
    return 2.0 * n * mu_cox * models.thermal_voltage(KELVIN) ** 2


def test_continuous_on_resistance_against_hand_calculation():
    # IS = 2 x 1.25 x 3.5e-4 A/V^2 x 10 x (25.852 mV)^2 = 5.848 uA; at VGS = VTH
    # G = IS / UT x ln 2 x 1/2 = 78.40 uS, so RON = 12.756 kOhm
    ron = models.continuous_on_resistance(0.4, 0.4, 10e-6, 1e-6, 3.5e-4, 1.25, KELVIN)
    assert ron == pytest.approx(12.756e3, rel=1e-3)
    assert models.specific_current(10e-6, 1e-6, 3.5e-4, 1.25, KELVIN) == pytest.approx(
        5.848e-6, rel=1e-3)


def test_continuous_current_against_hand_calculation():
    # xr = -10 mV / (2 UT) = -0.19341; 5.848 uA x (ln^2 2 - ln^2(1 + exp(xr))) = 0.6966 uA
    current = models.continuous_current(0.4, 0.4, 0.01, 10e-6, 1e-6, 3.5e-4, 1.25, KELVIN)
    assert current == pytest.approx(0.6966e-6, rel=1e-3)
    assert models.continuous_current(0.4, 0.4, 0.0, 10e-6, 1e-6, 3.5e-4, 1.25, KELVIN) == 0.0


def test_continuous_on_resistance_tends_to_weak_form():
    i0 = paper_i0()
    for vgs in (0.1, 0.15):
        weak = models.on_resistance(vgs, 0.4, 10e-6, 1e-6, 3.5e-4, 1.25, i0, KELVIN)
        assert weak.form == "weak"
        continuous = models.continuous_on_resistance(vgs, 0.4, 10e-6, 1e-6, 3.5e-4, 1.25, KELVIN)
        assert continuous == pytest.approx(weak.value, rel=0.05)


def test_continuous_on_resistance_tends_to_strong_form():
    for vgs in (1.1, 1.2):
        strong = models.on_resistance(vgs, 0.4, 10e-6, 1e-6, 3.5e-4, 1.25, paper_i0(), KELVIN)
        assert strong.form == "strong"
        continuous = models.continuous_on_resistance(vgs, 0.4, 10e-6, 1e-6, 3.5e-4, 1.25, KELVIN)
        assert continuous == pytest.approx(strong.value, rel=0.05)


def test_continuous_current_tends_to_weak_form():
    for vds in (0.01, 0.3):
        weak = models.subthreshold_current(0.1, 0.4, vds, 10e-6, 1e-6, paper_i0(), 1.25, KELVIN)
        continuous = models.continuous_current(0.1, 0.4, vds, 10e-6, 1e-6, 3.5e-4, 1.25, KELVIN)
        assert continuous == pytest.approx(weak, rel=0.05)


def test_continuous_form_rises_with_vgs():
    vgs = np.linspace(0.0, 1.2, 241)
    current = models.continuous_current(vgs, 0.4, 0.01, 10e-6, 1e-6, 3.5e-4, 1.25, KELVIN)
    ron = models.continuous_on_resistance(vgs, 0.4, 10e-6, 1e-6, 3.5e-4, 1.25, KELVIN)
    assert np.all(np.diff(current) > 0)
    assert np.all(np.diff(ron) < 0)


def test_continuous_form_at_the_step_of_the_paper_forms():
    # at VTH + 2 n UT, x = 1: G = IS / UT x ln(1 + e) x e / (1 + e) = 0.960 of (2)
    # with I0 = 2 n mu Cox UT^2, (3) gives exp(2) / 1 = 7.39 times the conductance of (2)
    limit = models.weak_limit(0.4, 1.25, KELVIN)
    strong = models.on_resistance(limit, 0.4, 10e-6, 1e-6, 3.5e-4, 1.25, paper_i0(), KELVIN)
    weak = models.on_resistance(limit - 1e-9, 0.4, 10e-6, 1e-6, 3.5e-4, 1.25, paper_i0(), KELVIN)
    continuous = models.continuous_on_resistance(limit, 0.4, 10e-6, 1e-6, 3.5e-4, 1.25, KELVIN)
    assert strong.value / continuous == pytest.approx(0.9601, abs=1e-4)
    assert strong.value / weak.value == pytest.approx(math.exp(2.0), rel=1e-6)


def test_continuous_current_with_negative_vds_fails():
    with pytest.raises(models.ModelError):
        models.continuous_current(0.4, 0.4, -0.01, 10e-6, 1e-6, 3.5e-4, 1.25, KELVIN)


def test_continuous_form_with_n_below_one_fails():
    with pytest.raises(models.ModelError):
        models.continuous_on_resistance(0.4, 0.4, 10e-6, 1e-6, 3.5e-4, 0.99, KELVIN)


def test_slope_factor_against_hand_calculation():
    # 1 + 0.25 sqrt(0.8 / 0.5) = 1.3162 forward, 1 + 0.25 sqrt(0.8 / 1.1) = 1.2132 reverse
    assert models.slope_factor(0.0, 1.25, 0.8) == pytest.approx(1.25)
    assert models.slope_factor(-0.3, 1.25, 0.8) == pytest.approx(1.3162, abs=1e-4)
    assert models.slope_factor(0.3, 1.25, 0.8) == pytest.approx(1.2132, abs=1e-4)
    with pytest.raises(models.ModelError):
        models.slope_factor(-0.36, 1.25, 0.8)


# ------------------------------------------------------------------------------
#  Continuous fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("finger", [4.0, 5.0])
def test_continuous_fit_recovers_its_parameters(device, finger):
    part = models.fit_device(synthetic(device, "continuous"), 1.0, finger, report=None)
    assert part.vt0 == pytest.approx(0.40 + NARROW[finger], abs=1e-4)
    assert part.offset == pytest.approx(-0.010, abs=5e-4)
    assert part.n0 == pytest.approx(1.20, abs=3e-3)
    assert part.mobility == pytest.approx(4.0e-4, rel=0.01)
    assert part.residuals[3].value < 0.01

    # at a switch's bias: VGS = 0.3 V, 0.24 V of forward bias, 10 um
    threshold = models.threshold(-0.24, 0.40 + NARROW[finger], 0.30, 0.80) - 0.010
    n = models.slope_factor(-0.24, 1.20, 0.80)
    truth = models.continuous_on_resistance(0.3, threshold, 10e-6, 1e-6, 4.0e-4, n, KELVIN)
    assert part.continuous_on_resistance(0.3, -0.24, 10e-6) == pytest.approx(truth, rel=0.01)


def test_continuous_form_without_its_fit_fails():
    part = paper_fit(synthetic())
    with pytest.raises(models.ModelError, match="continuous"):
        part.continuous_on_resistance(0.3, 0.0, 10e-6)


def test_continuous_fit_of_the_paper_table_fails():
    # the step of (3) to (2) at VTH + 2 n UT cannot be followed by one smooth form
    lines = []
    with pytest.raises(models.ModelError, match="continuous"):
        models.fit_device(synthetic(), 1.0, FINGER, report=lines.append)
    assert lines[-1].split(":")[1].split()[0] == "continuous"


def test_continuous_fit_without_current_fails():
    table = synthetic(form="continuous")
    values = dict(table.values)
    values["id_w"] = table.values["id_w"].copy()
    values["id_w"][:, :, 1, 0, 30] = 0.0
    with pytest.raises(models.ModelError, match="continuous fit"):
        models.fit_device(Table(table.device, table.corner, table.temp, table.axes, values),
                          1.0, FINGER, report=None)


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


def perturbed(quantity, vds, span, kind, delta, form="paper", vsbs=None):
    table = synthetic(form=form)
    values = dict(table.values)
    array = values[quantity].copy()
    vgs = table.axes["vgs"]
    k = list(table.axes["vds"]).index(vds)
    rows = [list(table.axes["vsb"]).index(vsb) for vsb in vsbs] if vsbs else slice(None)
    inside = (vgs >= span[0]) & (vgs <= span[1])
    bump = np.where(inside, np.cos(40.0 * vgs), 0.0)
    if kind == "log":
        array[:, :, rows, k] *= np.exp(delta * bump)
    else:
        array[:, :, rows, k] *= 1.0 + delta * bump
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
    return fit.fit_threshold(*fit.threshold_points(table, 1.0, FINGER))[3].value


def weak_residual(table):
    vt0, gamma, phi_s, _ = fit.fit_threshold(*fit.threshold_points(table, 1.0, FINGER))
    return fit.fit_weak(*fit.weak_points(table, 1.0, FINGER, vt0, gamma, phi_s),
                        TEMP + 273.15)[2].value


def strong_residual(table):
    return fit.fit_strong(*fit.strong_points(table, 1.0, FINGER, 0.40, 1.25))[1].value


def continuous_residual(table):
    vt0, gamma, phi_s, _ = fit.fit_threshold(*fit.threshold_points(table, 1.0, FINGER))
    points = fit.continuous_points(table, 1.0, FINGER, vt0, gamma, phi_s)
    return fit.fit_continuous(points, phi_s, TEMP + 273.15)[3].value


# The continuous case bends only the rows at the ends of the VSB range, which
# the fits of (2) and (3) do not read, so that its own bound is the one reached.
CASES = {
    "threshold":  (threshold_table, threshold_residual, models.THRESHOLD_BOUND, "paper"),
    "weak":       (lambda delta: perturbed("id_w", 0.01, (0.2, 0.35), "log", delta),
                   weak_residual, models.WEAK_BOUND, "paper"),
    "strong":     (lambda delta: perturbed("id_w", 0.01, (0.47, 0.76), "linear", delta),
                   strong_residual, models.STRONG_BOUND, "paper"),
    "continuous": (lambda delta: perturbed("id_w", 0.01, (0.1, 0.8), "log", delta,
                                           "continuous", (-0.3, 0.3)),
                   continuous_residual, models.CONTINUOUS_BOUND, "continuous"),
}


def fit_case(table, form):
    return models.fit_device(table, 1.0, FINGER, report=None, continuous=form == "continuous")


@pytest.mark.parametrize("name", CASES)
def test_fit_just_inside_its_bound_passes(name):
    build, residual_of, bound, form = CASES[name]
    fit_case(scaled(build, residual_of, 0.98 * bound), form)


@pytest.mark.parametrize("name", CASES)
def test_fit_just_past_its_bound_fails(name):
    build, residual_of, bound, form = CASES[name]
    with pytest.raises(models.ModelError, match=name):
        fit_case(scaled(build, residual_of, 1.02 * bound), form)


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
