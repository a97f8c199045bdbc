# ==============================================================================
#  cp_stage1.py -- stage 1 of the bulk-biased pump
# ==============================================================================

import tomllib

from .xschem import Device, GeneratorError

PORTS = ("VIN", "VD1", "CLK", "CLKB", "NWB", "VSS")


def _mos(name, model, nets, size):
    return Device(name, model, nets,
                  {"w": f"{size['w']}u", "l": f"{size['l']}u", "ng": size["ng"], "m": 1})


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


def devices(sizes):
    """Device list of stage 1: switches, DSCC, bulk and flying capacitors."""
    result = [
        # main switches
        _mos("MNX", "sg13_lv_nmos", ("X", "Y", "VIN", "BX"), sizes["switch_n"]),
        _mos("MNY", "sg13_lv_nmos", ("Y", "X", "VIN", "BY"), sizes["switch_n"]),
        _mos("MPX", "sg13_lv_pmos", ("X", "CLKB", "VD1", "BX"), sizes["switch_p"]),
        _mos("MPY", "sg13_lv_pmos", ("Y", "CLK", "VD1", "BY"), sizes["switch_p"]),
        # DSCC, high rail VD1 and low rail VIN
        _mos("MHX", "sg13_lv_pmos", ("BX", "X", "VD1", "NWB"), sizes["dscc_p"]),
        _mos("MHY", "sg13_lv_pmos", ("BY", "Y", "VD1", "NWB"), sizes["dscc_p"]),
        _mos("MLX", "sg13_lv_nmos", ("BX", "X", "VIN", "VSS"), sizes["dscc_n"]),
        _mos("MLY", "sg13_lv_nmos", ("BY", "Y", "VIN", "VSS"), sizes["dscc_n"]),
    ]

    # bulk-net capacitors, bulk net on the top plate
    bulk = sizes["bulk_cap"]
    for net in ("BX", "BY"):
        result.append(Device(f"C{net}", "cap_cmim", (net, "VSS"),
                             {"w": f"{bulk['w']}u", "l": f"{bulk['l']}u", "m": 1}))

    # flying capacitors, pump node on the top plate
    flying = sizes["flying"]
    for node, clock in (("X", "CLK"), ("Y", "CLKB")):
        for unit in range(1, int(flying["units"]) + 1):
            result.append(Device(f"C{node}{unit}", "cap_cmim", (node, clock),
                                 {"w": f"{flying['w']}u", "l": f"{flying['l']}u", "m": 1}))
    return result
