# ==============================================================================
#  test_layout.py -- cp_stage1 layout generator in batch KLayout
# ==============================================================================

import os
import subprocess

import klayout.db as db
import pytest

SCRIPT = "coldstart/layout/cp_stage1.py"
SIZES  = "designs/cp_stage1.toml"
PORTS  = {"VIN", "VD1", "CLK", "CLKB", "NWB", "VSS"}


def draw(sizes, out):
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = os.path.join(environment["PDK_ROOT"],
                                               "ihp-sg13g2/libs.tech/klayout")
    return subprocess.run(["klayout", "-zz", "-r", SCRIPT, "-rd", f"sizes={sizes}",
                           "-rd", f"out={out}"], env=environment, capture_output=True,
                          text=True, timeout=300)


def test_ports_labelled_in_top_cell(tmp_path):
    out = tmp_path / "cp_stage1.gds"
    assert draw(SIZES, out).returncode == 0
    layout = db.Layout()
    layout.read(str(out))
    top = layout.top_cell()
    assert top.name == "cp_stage1"
    texts = {shape.text.string for shape in top.shapes(layout.layer(30, 25)).each()
             if shape.is_text()}
    assert PORTS <= texts
    assert {"BX", "BY", "X", "Y"} <= texts


def test_garbled_sizes_fail(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text("[switch_n\nw = 10\n")
    out = tmp_path / "bad.gds"
    assert draw(bad, out).returncode != 0
    assert not out.exists()


def test_missing_group_fails(tmp_path):
    text = open(SIZES).read()
    bad = tmp_path / "noflying.toml"
    bad.write_text(text[:text.index("[flying]")])
    out = tmp_path / "noflying.gds"
    assert draw(bad, out).returncode != 0
    assert not out.exists()
