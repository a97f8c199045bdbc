# ==============================================================================
#  test_extract.py -- klayout-pex netlist conversion
# ==============================================================================

import pytest

from coldstart import extract

CASE      = "tests/cases/kpex/pex.spice"
SCHEMATIC = "tests/cases/kpex/schematic.spice"
PORTS     = ["IN", "OUT", "CLK", "NWB", "VSS"]


def cards_of(text):
    return [line.split() for line in text.splitlines() if line and not line.startswith("*")]


def capacitance(text, first, second):
    total = 0.0
    for fields in cards_of(text):
        if fields[0].startswith("Cw") and sorted(fields[1:3]) == sorted((first, second)):
            total += float(fields[3])
    return total


# ------------------------------------------------------------------------------
#  Normal conversion
# ------------------------------------------------------------------------------

def test_ports_in_cell_order():
    text, _ = extract.convert(CASE, PORTS)
    assert ".subckt cell IN OUT CLK NWB VSS" in text


def test_isolbox_and_mos_kept():
    text, _ = extract.convert(CASE, PORTS)
    assert "X1 BX NWB VSS isolbox w=1.31e-05 l=1.119e-05" in text
    mos = [fields for fields in cards_of(text) if "sg13_lv_nmos" in fields]
    assert len(mos) == 1 and "pre_layout=0" in mos[0]
    assert "pd=5.38e-06" in mos[0]


def test_parallel_capacitors_summed():
    text, _ = extract.convert(CASE, PORTS)
    assert capacitance(text, "BX", "VSS") == pytest.approx(7e-15)


def test_floating_net_joins_strongest_neighbour():
    text, notes = extract.convert(CASE, PORTS)
    assert "I7" not in text
    assert capacitance(text, "NWB", "VSS") == pytest.approx(1e-15)
    assert any("I7 joined to NWB" in note for note in notes)


def test_floating_net_in_the_other_order(tmp_path):
    swapped = open(CASE).read().replace("Cext_1 \\$I7 NWB 2f", "Cext_1 \\$I7 NWB 0.5f")
    path = tmp_path / "swapped.spice"
    path.write_text(swapped)
    _, notes = extract.convert(path, PORTS)
    assert any("I7 joined to VSS" in note for note in notes)


def test_mim_unit_back_from_schematic():
    text, _ = extract.convert(CASE, PORTS, SCHEMATIC)
    assert "XC1 X CLK cap_cmim w=10u l=10u m=1" in text
    # 1.5 fF/um2 * 100 um2 + 40 aF/um * 40 um = 151.6 fF, worked by hand
    assert capacitance(text, "CLK", "X") == pytest.approx(0.4e-15, abs=1e-18)


# ------------------------------------------------------------------------------
#  Faulty input
# ------------------------------------------------------------------------------

def write_case(tmp_path, old, new):
    path = tmp_path / "case.spice"
    path.write_text(open(CASE).read().replace(old, new))
    return path


def test_plate_just_short_of_the_unit_fails(tmp_path):
    path = write_case(tmp_path, "Cext_5 X CLK 152f", "Cext_5 X CLK 151.5f")
    with pytest.raises(extract.ExtractError):
        extract.convert(path, PORTS, SCHEMATIC)


def test_missing_port_fails():
    with pytest.raises(extract.ExtractError):
        extract.convert(CASE, PORTS + ["VD1"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(extract.ExtractError):
        extract.convert(tmp_path / "none.spice", PORTS)


def test_garbled_value_fails(tmp_path):
    path = write_case(tmp_path, "Cext_6 OUT VSS 0.5f", "Cext_6 OUT VSS 0.5ff")
    with pytest.raises(extract.ExtractError):
        extract.convert(path, PORTS)


def test_resistor_fails(tmp_path):
    path = write_case(tmp_path, "Cext_6 OUT VSS 0.5f", "R1 OUT VSS 10")
    with pytest.raises(extract.ExtractError):
        extract.convert(path, PORTS)


def test_two_subcircuits_fail(tmp_path):
    path = write_case(tmp_path, ".ENDS cell", ".ENDS cell\n.SUBCKT other A\n.ENDS other")
    with pytest.raises(extract.ExtractError):
        extract.convert(path, PORTS)


def test_multiplied_mim_fails(tmp_path):
    path = tmp_path / "schematic.spice"
    path.write_text(open(SCHEMATIC).read().replace("l=10u m=1", "l=10u m=2"))
    with pytest.raises(extract.ExtractError):
        extract.convert(CASE, PORTS, path)
