# ==============================================================================
#  test_pump.py -- stage description and cp_dbb generator
# ==============================================================================

import json

import pytest

from coldstart.schematic import cp_stage1, pump, xschem

SIZED = "tests/cases/pump/sized.json"


def _sized(edit=None):
    sized = json.load(open(SIZED))
    if edit:
        edit(sized)
    return sized


def _write(tmp_path, sized):
    path = tmp_path / "sized.json"
    path.write_text(json.dumps(sized))
    return path


# ------------------------------------------------------------------------------
#  Device list
# ------------------------------------------------------------------------------

def test_cell_ports_and_unique_names():
    cell = pump.cp_dbb(_sized())
    assert cell.ports == ("VIN", "VOUT", "CLK", "CLKB", "EN", "VNEG", "NWC", "VSS")
    names = [device.name for device in cell.devices]
    assert len(names) == len(set(names))


def test_both_stages_from_one_description():
    cell = pump.cp_dbb(_sized())
    by_name = {device.name: device for device in cell.devices}
    assert by_name["MNX1"].nets == ("X1", "Y1", "VD0", "BX1")
    assert by_name["MNX2"].nets == ("X2", "Y2", "VD1", "BX2")
    # stage-1 PMOS on the clocks, stage 2 cross-coupled
    assert by_name["MPX1"].nets == ("X1", "CLKB", "VD1", "BX1")
    assert by_name["MPX2"].nets == ("X2", "Y2", "VD2", "BX2")
    # DSCC rails are the adjacent pump nodes
    assert by_name["MHX2"].nets == ("BX2", "X2", "VD2", "NWB")
    assert by_name["MLX2"].nets == ("BX2", "X2", "VD1", "VD1")


def test_capacitor_constructions():
    cell = pump.cp_dbb(_sized(lambda s: s["stage2"]["capacitor"].update(construction="pmos")))
    by_name = {device.name: device for device in cell.devices}
    # nmos: gate on the pump node, source, drain and p-well on the clock
    assert by_name["MCX1_1"].nets == ("CLK", "X1", "CLK", "CLK")
    # pmos: gate on the clock, source, drain and n-well on the pump node
    assert by_name["MCY2_1"].nets == ("Y2", "CLKB", "Y2", "Y2")
    count = _sized()["stage1"]["capacitor"]["count"]
    assert sum(name.startswith("MCX1_") for name in by_name) == count


def test_stage1_capacitor_isolbox_on_the_capacitor_well_net():
    cell = pump.cp_dbb(_sized())
    boxes = {box.name: box for box in cell.isolboxes}
    assert (boxes["IMCX1"].pwell, boxes["IMCX1"].nwell) == ("CLK", "NWC")
    assert (boxes["IMNX1"].pwell, boxes["IMNX1"].nwell) == ("BX1", "NWB")
    for box in cell.isolboxes:
        if not box.name.startswith("IMC"):
            assert box.nwell == "NWB"


def test_output_and_input_switch():
    by_name = {device.name: device for device in pump.cp_dbb(_sized()).devices}
    assert by_name["MOUT"].nets == ("VOUT", "GSW", "VD2", "NWB")
    assert by_name["MIN"].nets == ("VD0", "GSW", "VIN", "NWI")


def test_selector_passes_vin_through_one_device():
    devices = [device for device in pump.cp_dbb(_sized()).devices if device.name.startswith("MS")]
    assert len(devices) == 6
    vin = [device for device in devices if "VIN" in (device.nets[0], device.nets[2])]
    assert len(vin) == 1 and vin[0].nets[0] == "NWB"


# ------------------------------------------------------------------------------
#  Junctions and margins
# ------------------------------------------------------------------------------

def test_junctions_of_each_kind():
    cell = pump.cp_dbb(_sized())
    pairs = pump.junctions(cell)
    assert ("BX1", "X1") in pairs          # nmos bulk over drain
    assert ("X1", "BX1") in pairs          # pmos drain over n-well
    assert ("VSS", "BX1") in pairs         # n-well over substrate
    assert ("CLK", "NWC") in pairs         # capacitor p-well over its NWell
    assert ("VD0", "NWI") in pairs         # input switch, VD0 side
    assert len(pairs) == len(set(pairs))
    assert all(p != n for p, n in pairs)


def test_margins_are_isolbox_wells():
    margins = pump.margins(pump.cp_dbb(_sized()))
    assert ("NWB", "BX2") in margins and ("NWC", "CLKB") in margins
    assert len(margins) == len(set(margins))


# ------------------------------------------------------------------------------
#  Bad inputs
# ------------------------------------------------------------------------------

def test_missing_sized_file_fails(tmp_path):
    with pytest.raises(xschem.GeneratorError):
        pump.load_sized(tmp_path / "none.json")


def test_garbled_sized_file_fails(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text('{"stage1": {')
    with pytest.raises(xschem.GeneratorError):
        pump.load_sized(path)


def test_sized_file_without_stage_fails(tmp_path):
    path = _write(tmp_path, _sized(lambda s: s.pop("stage2")))
    with pytest.raises(xschem.GeneratorError, match="stage2"):
        pump.load_sized(path)


@pytest.mark.parametrize("size", [{"w": 0.0, "l": 1.0, "ng": 1},
                                  {"w": 40.0, "l": 1.0, "ng": 2},
                                  {"w": 10.005, "l": 1.0, "ng": 1},
                                  {"w": 10.0, "l": 1.0, "ng": 1.5},
                                  {"w": "10", "l": 1.0, "ng": 1}])
def test_bad_switch_size_fails(size):
    with pytest.raises(xschem.GeneratorError):
        pump.cp_dbb(_sized(lambda s: s["stage1"].update(switch_n=size)))


def test_finger_at_the_limit_passes():
    pump.cp_dbb(_sized(lambda s: s["stage1"].update(switch_n={"w": 20.0, "l": 1.0, "ng": 2})))


def test_cmim_side_over_limit_fails():
    with pytest.raises(xschem.GeneratorError):
        pump.cp_dbb(_sized(lambda s: s["stage1"]["capacitor"]["mim"].update(w=75.01)))


def test_unknown_construction_fails():
    with pytest.raises(xschem.GeneratorError):
        pump.cp_dbb(_sized(lambda s: s["stage2"]["capacitor"].update(construction="nokit")))


# ------------------------------------------------------------------------------
#  Netlists
# ------------------------------------------------------------------------------

def test_isolbox_netlist_holds_every_device_once(tmp_path):
    cell = pump.cp_dbb(_sized())
    path = tmp_path / "cp_dbb_isolbox.spice"
    pump.isolbox_netlist(cell, path, "test")
    lines = path.read_text().splitlines()
    assert lines[0] == "* made by: test"
    devices = [line for line in lines if line.startswith("X") and " isolbox " not in line]
    boxes = [line for line in lines if " isolbox " in line]
    assert len(devices) == len(cell.devices) and len(boxes) == len(cell.isolboxes)
    assert "XIMCX1 CLK NWC VSS isolbox" in "\n".join(boxes)


def test_isolbox_netlist_matches_xschem(tmp_path):
    cell = pump.cp_dbb(_sized())
    xschem.schematic(tmp_path / "cp_dbb.sch", cell.ports, cell.devices, "test")
    xschem.netlist(tmp_path / "cp_dbb.sch", tmp_path / "cp_dbb.spice")
    pump.isolbox_netlist(cell, tmp_path / "iso.spice", "test")
    ours = sorted(line for line in (tmp_path / "iso.spice").read_text().splitlines()
                  if line.startswith("X") and " isolbox " not in line)
    theirs = sorted(line for line in (tmp_path / "cp_dbb.spice").read_text().splitlines()
                    if line.startswith("X"))
    assert ours == theirs


def test_cp_stage1_is_one_stage():
    stage = cp_stage1.stage(cp_stage1.load_sizes("designs/cp_stage1.toml"))
    assert (stage.low, stage.high, stage.suffix) == ("VIN", "VD1", "")
    assert len(stage.devices()) == 8 + 2 + 32


def test_dscc_pwell_one_stage_below():
    cell = pump.cp_dbb(_sized(lambda s: s["stage2"].update(dscc_n_bulk="below")))
    by_name = {device.name: device for device in cell.devices}
    boxes = {box.name: box for box in cell.isolboxes}
    assert by_name["MLX2"].nets == ("BX2", "X2", "VD1", "VD0")
    assert (boxes["IMLX2"].pwell, boxes["IMLX2"].nwell) == ("VD0", "NWB")


def test_aux_pwells_on_vd0():
    boxes = {box.name: box for box in pump.cp_dbb(_sized()).isolboxes}
    assert boxes["IMNX3"].pwell == boxes["IMNY3"].pwell == "VD0"


@pytest.mark.parametrize("plate, net", [("VSS", "VSS"), ("low", "VD1")])
def test_bulk_capacitor_plate_and_count(plate, net):
    cell = pump.cp_dbb(_sized(lambda s: s["stage2"]["bulk_cap"].update(to=plate, count=2)))
    units = [device for device in cell.devices if device.name.startswith("CBX2")]
    assert len(units) == 2 and all(unit.nets == ("BX2", net) for unit in units)


def test_bulk_capacitor_on_unknown_plate_fails():
    with pytest.raises(xschem.GeneratorError):
        pump.cp_dbb(_sized(lambda s: s["stage1"]["bulk_cap"].update(to="VOUT")))


# ------------------------------------------------------------------------------
#  Committed views against the sized file of this build
# ------------------------------------------------------------------------------

# make runs coldstart size before the tests, so the sized file is this build's
def test_committed_pump_views_are_current(tmp_path):
    from coldstart import cli
    assert cli.main(["generate", "--out", str(tmp_path / "xschem"),
                     "--isolbox-netlist", str(tmp_path / "iso.spice"),
                     "--benches", str(tmp_path / "benches")]) == 0
    for name in ("cp_dbb.sch", "cp_dbb.sym"):
        assert (tmp_path / "xschem" / name).read_text() == open(f"xschem/{name}").read(), name
    for name in ("pump_rl500", "pump_load2u", "pump_rl100"):
        ours = (tmp_path / "benches" / f"{name}.spice").read_text()
        assert ours == open(f"benches/{name}.spice").read(), name


def test_reservoir_carries_its_cmim_units():
    def edit(sized):
        sized["reservoir"]["mim"] = {"w": 69.28, "l": 69.28, "count": 4}
    units = [device for device in pump.cp_dbb(_sized(edit)).devices if device.name.startswith("CR_")]
    assert len(units) == 4 and all(unit.nets == ("VD0", "VSS") for unit in units)


# ------------------------------------------------------------------------------
#  MIM of the generated cell
# ------------------------------------------------------------------------------

def test_mim_area_against_hand():
    # the hand-made case: 4 x 5 flying units of 70 um, two bulk units of 36.5 um,
    # two of 70 um and two auxiliary units of 16.5 um
    cell = pump.cp_dbb(_sized())
    expected = 20 * 70.0 ** 2 + 2 * 36.5 ** 2 + 2 * 70.0 ** 2 + 2 * 16.5 ** 2
    assert pump.mim_area(cell) == pytest.approx(expected, rel=1e-12)


# 8 flying units a node of 71.10 um hold 174,775.7 um2 with the other 13,009 um2
# of the case, and of 71.11 um 174,821.2 um2, just past rule MIM.gR
@pytest.mark.parametrize("side, fails", [(71.10, False), (71.11, True)])
def test_mim_just_either_side_of_the_rule(side, fails):
    def edit(sized):
        for stage in ("stage1", "stage2"):
            sized[stage]["capacitor"]["mim"].update(w=side, l=side, count=8)
    cell = pump.cp_dbb(_sized(edit))
    if fails:
        with pytest.raises(xschem.GeneratorError, match="MIM.gR"):
            pump.check_mim(cell, 174800.0)
    else:
        assert pump.check_mim(cell, 174800.0) == pytest.approx(174775.72, abs=0.01)


def test_generate_refuses_a_sized_file_over_mim_gr(tmp_path, capsys):
    from coldstart import cli
    def edit(sized):
        sized["stage1"]["capacitor"]["mim"]["count"] = 30
    path = _write(tmp_path, _sized(edit))
    out = tmp_path / "xschem"
    status = cli.main(["generate", "--sized", str(path), "--out", str(out),
                       "--isolbox-netlist", str(tmp_path / "iso.spice"),
                       "--benches", str(tmp_path / "benches")])
    error = capsys.readouterr().err
    assert status == 2 and len(error.splitlines()) == 1 and "MIM.gR" in error
    assert not out.exists() and not (tmp_path / "benches").exists()


@pytest.mark.parametrize("key, value", [("finger_w", "10"), ("ng", 2.5), ("count", 0)])
def test_garbled_reservoir_fails(key, value):
    with pytest.raises(xschem.GeneratorError, match="reservoir"):
        pump.cp_dbb(_sized(lambda s: s["reservoir"].update({key: value})))
