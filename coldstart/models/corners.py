# ==============================================================================
#  corners.py -- worst corner for drive and for leakage
# ==============================================================================

from .equations import ModelError


def _highest(values, what):
    if not values:
        raise ModelError(f"no corner to pick the {what} from")
    return max(values, key=lambda corner: values[corner])


def slowest(on_resistance):
    """Corner of the highest on resistance, from {corner: RON}."""
    return _highest(on_resistance, "slowest corner")


def leakiest(off_current):
    """Corner of the highest off current, from {corner: current}."""
    return _highest(off_current, "leakiest corner")
