# ==============================================================================
#  rules.py -- MIM rules of the kit and cap_cmim units
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path
import json
import math

from ..gmid import GmidError, mim
from .design import GRID, Mim, SizingError

RULE_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


@dataclass(frozen=True)
class MimRules:
    unit_max:  float        # um2, MIM.g, one device
    total_max: float        # um2, MIM.gR, the whole chip


@dataclass(frozen=True)
class MimDensity:
    area: float             # F/um2
    edge: float             # F/um of perimeter

    def capacitance(self, unit):
        """Capacitance of every unit of a Mim entry, in F."""
        return unit.count * (self.area * unit.w * unit.l + self.edge * 2.0 * (unit.w + unit.l))


# ------------------------------------------------------------------------------
#  Kit
# ------------------------------------------------------------------------------

def mim_rules(pdk_root, kit):
    """MIM.g and MIM.gR from the kit's DRC rule values."""
    path = Path(pdk_root) / kit / RULE_FILE
    try:
        rules = json.loads(path.read_text())["drc_rules"]
        unit_max, total_max = float(rules["Mim_g"]), float(rules["Mim_gR"])
    except OSError:
        raise SizingError(f"no DRC rule file {path}")
    except (ValueError, KeyError, TypeError) as error:
        raise SizingError(f"{path}: no MIM.g or MIM.gR value ({error})")
    if not (unit_max > 0 and total_max > unit_max):
        raise SizingError(f"{path}: MIM.g {unit_max:g} um2 and MIM.gR {total_max:g} um2 "
                          f"are not usable")
    return MimRules(unit_max, total_max)


def mim_density(runs, limits):
    """{corner: MimDensity} from the cap_cmim AC runs of two unit sizes at every corner."""
    try:
        measured = mim.measure(runs, limits)
    except GmidError as error:
        raise SizingError(str(error))
    (large_w, large_l), (small_w, small_l) = mim.SIZES
    large_ratio = 2.0 * (large_w + large_l) / (large_w * large_l)
    small_ratio = 2.0 * (small_w + small_l) / (small_w * small_l)
    found = {}
    for corner, (_, (large, small)) in measured.items():
        edge = (small - large) / (small_ratio - large_ratio)
        found[corner] = MimDensity(large - edge * large_ratio, edge)
        if not found[corner].area > 0:
            raise SizingError(f"cap_cmim at {corner}: {found[corner].area:g} F/um2")
    return found


# ------------------------------------------------------------------------------
#  Units and the chip limit
# ------------------------------------------------------------------------------

def units(area, unit_max):
    """Square cmim units of at most UNIT_MAX each, together at most AREA."""
    if area <= 0:
        return None
    count = math.ceil(area / unit_max - 1e-9)
    side = math.floor(math.sqrt(area / count) / GRID + 1e-9) * GRID
    side = round(side, 2)
    if side <= 0:
        return None
    return Mim(side, side, count)


def check_unit(where, unit, rules):
    if unit is not None and unit.w * unit.l > rules.unit_max + 1e-9:
        raise SizingError(f"{where}: a cmim unit of {unit.w:g} um by {unit.l:g} um is above "
                          f"rule MIM.g, {rules.unit_max:g} um2")


def check_total(total, rules, what="the cell"):
    """MIM of the whole cell against rule MIM.gR."""
    if total > rules.total_max:
        raise SizingError(f"{what} holds {total:.1f} um2 of MIM, above rule MIM.gR "
                          f"({rules.total_max:.1f} um2)")
    return total
