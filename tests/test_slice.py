# ------------------------------------------------------------------------------
# test_slice.py   Slice floorplan, pins, inner names and keep-out
# ------------------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb
import pytest

from raptil.blocks import comparator, drivers
from raptil.blocks import slice as slice_block
from raptil.kits import get_kit
from raptil.layout_check import check
from raptil.sizes import SizeTableError

ROOT = Path(__file__).resolve().parents[1]
KIT = get_kit("sky130")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    layout = kdb.Layout()
    layout.dbu = KIT.DBU
    block = slice_block.build(layout, KIT)
    path = tmp_path_factory.mktemp("slice") / "sar_slice.gds"
    layout.write(str(path))
    return block, path, layout


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def test_committed_schematic_is_the_generated_one():
    assert (ROOT / "xschem/sky130/sar_slice.sch").read_text() == slice_block.schematic(KIT)
    assert (ROOT / "xschem/sky130/sar_slice.sym").read_text() == slice_block.symbol(KIT)


def test_schematic_joins_dvss_to_avss_and_vfb_to_vrefp():
    text = slice_block.schematic(KIT)
    assert "lab=DVSS" not in text
    assert "lab=VFB" not in text


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def test_every_pin_sits_on_the_slice_edge(built):
    block, _, _ = built
    box = block.cell.dbbox()
    names = slice_block.ports(drivers.load_table(KIT))
    assert sorted(block.pins) == sorted(names)
    for name, (_, x1, y1, x2, y2) in block.pins.items():
        on_edge = (abs(x1 - box.left) < 1e-6 or abs(x2 - box.right) < 1e-6
                   or abs(y1 - box.bottom) < 1e-6 or abs(y2 - box.top) < 1e-6)
        assert on_edge, name


def test_inner_nets_are_named_in_the_top_cell(built):
    block, path, _ = built
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell(slice_block.CELL)
    texts = set()
    for metal, text_layer in KIT.TEXT_LAYERS.items():
        index = layout.find_layer(*text_layer)
        if index is not None:
            texts |= {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}
    wanted = slice_block.inner_nets(drivers.load_table(KIT))
    assert len(wanted) == 43
    assert set(wanted) <= texts


def test_keep_out_agrees_with_the_placement(built):
    block, path, _ = built
    report = check(path)
    assert report.passed

    # The comparator's outer N-well is its cell's lower edge, and the strip's
    # highest shapes are its gate pins on its top edge, straight below.
    layout = kdb.Layout()
    layout.dbu = KIT.DBU
    sense_bottom = comparator.build(layout, KIT).cell.dbbox().bottom + block.placed["sar_comparator"][1]
    strip_top = drivers.build(layout, KIT).cell.dbbox().top + block.placed["sar_drivers"][1]
    assert report.keep_out_um == pytest.approx(sense_bottom - strip_top, abs=0.001)
    assert report.keep_out_um >= 10


def test_missing_table_fails(tmp_path):
    with pytest.raises(SizeTableError):
        slice_block.load_table(KIT, tmp_path / "slice.toml")
