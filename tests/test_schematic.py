# ==============================================================================
#  test_schematic.py -- cp_stage1 schematic generator
# ==============================================================================

import pytest

from coldstart.schematic import cp_stage1, xschem

SIZES = "designs/cp_stage1.toml"


def test_device_list():
    devices = cp_stage1.devices(cp_stage1.load_sizes(SIZES))
    names = [device.name for device in devices]
    assert len(names) == len(set(names))
    assert sum(device.model == "cap_cmim" for device in devices) == 34
    assert sum(device.model == "sg13_lv_nmos" for device in devices) == 4


def test_top_plate_is_pump_node():
    for device in cp_stage1.devices(cp_stage1.load_sizes(SIZES)):
        if device.model == "cap_cmim":
            assert (device.nets[0], device.nets[1]) in (("X", "CLK"), ("Y", "CLKB"),
                                                       ("BX", "VSS"), ("BY", "VSS"))


def test_missing_sizes_fail(tmp_path):
    with pytest.raises(xschem.GeneratorError):
        cp_stage1.load_sizes(tmp_path / "none.toml")


def test_garbled_sizes_fail(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[switch_n\nw = 10\n")
    with pytest.raises(xschem.GeneratorError):
        cp_stage1.load_sizes(path)


def test_zero_width_fails(tmp_path):
    text = open(SIZES).read().replace("w  = 10.0", "w  = 0.0", 1)
    path = tmp_path / "zero.toml"
    path.write_text(text)
    with pytest.raises(xschem.GeneratorError):
        cp_stage1.load_sizes(path)


def test_unknown_model_fails(tmp_path):
    device = xschem.Device("R1", "nokit_resistor", ("A", "B"))
    with pytest.raises(xschem.GeneratorError):
        xschem.schematic(tmp_path / "r.sch", ("A", "B"), [device], "test")


def test_wrong_net_count_fails(tmp_path):
    device = xschem.Device("M1", "sg13_lv_nmos", ("D", "G", "S"))
    with pytest.raises(xschem.GeneratorError):
        xschem.schematic(tmp_path / "m.sch", ("D",), [device], "test")


def test_committed_schematic_is_current(tmp_path):
    devices = cp_stage1.devices(cp_stage1.load_sizes(SIZES))
    xschem.schematic(tmp_path / "cp_stage1.sch", cp_stage1.PORTS, devices, "coldstart generate")
    assert (tmp_path / "cp_stage1.sch").read_text() == open("xschem/cp_stage1.sch").read()
