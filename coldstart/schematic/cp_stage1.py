# ==============================================================================
#  cp_stage1.py -- stage 1 of the bulk-biased pump
# ==============================================================================

import tomllib

from .pump import Stage
from .xschem import GeneratorError

PORTS = ("VIN", "VD1", "CLK", "CLKB", "NWB", "VSS")


def load_sizes(path):
    try:
        with open(path, "rb") as stream:
            sizes = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise GeneratorError(f"cannot read sizes {path}: {error}")
    for group, keys in (("switch_n", "w l ng"), ("switch_p", "w l ng"), ("dscc_p", "w l ng"),
                        ("dscc_n", "w l ng"), ("flying", "units w l"), ("bulk_cap", "w l")):
        for key in keys.split():
            value = sizes.get(group, {}).get(key)
            if not isinstance(value, (int, float)) or value <= 0:
                raise GeneratorError(f"{path}: {group}.{key} missing or not positive")
    return sizes


def stage(sizes):
    """cp_stage1 as one stage of the pump's stage description.

    Its flying capacitors are cmim units alone, its DSCC low rail is VIN and
    its DSCC nmos sit on the substrate, as the signed-off layout draws them.
    """
    flying = sizes["flying"]
    stage_sizes = {key: sizes[key] for key in ("switch_n", "switch_p", "dscc_p", "dscc_n",
                                               "bulk_cap")}
    stage_sizes["capacitor"] = {"mim": {"w": flying["w"], "l": flying["l"],
                                        "count": int(flying["units"])}}
    return Stage("VIN", "VD1", stage_sizes, suffix="", pmos_gate="clock", dscc_bulk="VSS")


def devices(sizes):
    """Device list of stage 1: switches, DSCC, bulk and flying capacitors."""
    return stage(sizes).devices()
