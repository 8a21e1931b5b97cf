# ------------------------------------------------------------------------------
# test_build.py   Netlisting and layout helpers
# ------------------------------------------------------------------------------

import shutil

import klayout.db as kdb
import pytest

from raptil.build import BuildError, symbol_defaults, xschem_netlist
from raptil.layout import Drawing, cut_count


def test_symbol_defaults_drop_the_name(tmp_path):
    symbol = tmp_path / "cell.sym"
    symbol.write_text('K {type=subcircuit\ntemplate="name=X1 W=2.5 L=2.5"\n}\n')
    assert symbol_defaults(symbol) == "W=2.5 L=2.5"
    symbol.write_text("K {type=subcircuit}\n")
    assert symbol_defaults(symbol) == ""


def test_xschem_cell_gets_its_parameters(sky130, tmp_path):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    text = xschem_netlist(sky130, "mim_unit", tmp_path)
    assert ".subckt mim_unit TOP BOT W=2.5 L=2.5" in text
    assert "sky130_fd_pr__cap_mim_m3_1 W=W L=L" in text


def test_missing_schematic_fails(sky130, tmp_path):
    with pytest.raises(BuildError, match="missing"):
        xschem_netlist(sky130, "no_such_cell", tmp_path)


@pytest.mark.parametrize("span, count", [(0.17, 1), (0.17 - 1e-12, 1), (0.169, 0), (0.51, 2), (0.53, 2)])
def test_cut_count(span, count):
    assert cut_count(span, 0.17, 0.17) == count


def test_cut_array_is_centred_and_on_grid(sky130):
    layout = kdb.Layout()
    layout.dbu = sky130.DBU
    drawing = Drawing(layout, sky130, "cuts")
    extent = drawing.cut_array("via3", 0, 0, 2.5, 2.5, 0.2, 0.2, 0.14)
    assert extent == pytest.approx((0.15, 0.15, 2.35, 2.35))
    assert drawing.cell.shapes(drawing.layer("via3")).size() == 36


def test_empty_box_fails(sky130):
    layout = kdb.Layout()
    layout.dbu = sky130.DBU
    drawing = Drawing(layout, sky130, "empty")
    with pytest.raises(ValueError, match="empty met1 box"):
        drawing.box("met1", 0, 0, 0, 1)
    with pytest.raises(ValueError, match="no room for via3"):
        drawing.cut_array("via3", 0, 0, 0.3, 0.3, 0.2, 0.2, 0.14)
