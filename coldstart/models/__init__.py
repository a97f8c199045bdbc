# ==============================================================================
#  __init__.py -- equation models and fitted device parameters
# ==============================================================================

from .corners import leakiest, slowest
from .equations import (VSB_MIN, ModelError, OnResistance, continuous_current,
                        continuous_on_resistance, cpfom, knee_frequency, on_resistance,
                        plateau_current, slope_factor, slow_clock_current, specific_current,
                        subthreshold_current, thermal_voltage, threshold, vce, weak_limit)
from .fit import (CONTINUOUS_BOUND, STRONG_BOUND, THRESHOLD_BOUND, WEAK_BOUND, Device,
                  Residual, check, fit_device)
