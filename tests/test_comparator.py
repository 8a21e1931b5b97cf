# ------------------------------------------------------------------------------
# test_comparator.py   Comparator block: table, layout and schematic
# ------------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import layer_region, pin_labels
from raptil.blocks import comparator
from raptil.build import xschem_netlist
from raptil.kits import get_kit
from raptil.primitives import clocked_switch, latch_pair, logic_gate
from raptil.sizes import SizeTableError, table_path

KIT = get_kit("sky130")
TABLE = comparator.load_table(KIT)
TEXT = table_path("sky130", "comparator").read_text()
SCHEMATIC = Path(__file__).resolve().parent.parent / "xschem" / "sky130" / "sar_comparator.sch"


@pytest.fixture(scope="module")
def block():
    layout = kdb.Layout()
    layout.dbu = KIT.DBU
    return layout, comparator.build(layout, KIT, TABLE)


def write(tmp_path, text):
    path = tmp_path / "comparator.toml"
    path.write_text(text)
    return path


def mirrored(box):
    x1, y1, x2, y2 = box
    return (round(-x2, 6), y1, round(-x1, 6), y2)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def test_project_table():
    assert (TABLE["input_pair"]["w"], TABLE["input_pair"]["l"], TABLE["input_pair"]["fingers"]) == (6.0, 0.5, 8)
    assert TABLE["lanes"]["clk"] == 0
    sizes = comparator.primitive_sizes(TABLE)
    assert sizes["tail"][1]["fingers"] * 2 == TABLE["tail"]["fingers"]
    assert sizes["load"][1]["kind"] == "pfet" and sizes["input"][1]["kind"] == "nfet"


@pytest.mark.parametrize("old, new, message", [
    ("[nor]", "[nor_gate]", "unknown sections \\['nor_gate'\\]"),
    ("[layout]\n", "[layout]\nspare = 1.0\n", "unknown keys \\['spare'\\]"),
    ("rail_width  = 0.6\n", "", "missing keys \\['rail_width'\\]"),
    ("cell_gap    = 0.6", "cell_gap    = 0", "must be positive"),
    ("cell_gap    = 0.6", "cell_gap    = -0.6", "must be positive"),
    ("fingers = 8", "fingers = 8.0", "expected a whole number"),
    ("fingers = 8", "fingers = \"8\"", "expected a whole number"),
    ("p_w     = 2.0", "p_w     = \"2\"", "expected a number"),
    ("[tail]\nw       = 8.0\nl       = 0.15\nfingers = 4", "[tail]\nw       = 8.0\nl       = 0.15\nfingers = 6",
     "\\[tail\\] fingers = 6 do not split"),
    ("latch = 3", "latch = 1", "gives two nets one lane"),
    ("clk   = 0", "clk   = -1", "below the centre line"),
    ("input = 2\n", "", "missing keys \\['input'\\]"),
    ("input = 2", "input = 2\nbias  = 4", "unknown keys \\['bias'\\]"),
    ("input = 2", "input = 2.0", "expected a whole number"),
])
def test_bad_table_fails(tmp_path, old, new, message):
    assert old in TEXT
    with pytest.raises(SizeTableError, match=message):
        comparator.load_table(KIT, write(tmp_path, TEXT.replace(old, new, 1)))


def test_missing_section_fails(tmp_path):
    start = TEXT.index("[precharge]")
    end = TEXT.index("[inverter]")
    with pytest.raises(SizeTableError, match="\\[precharge\\]: not a table"):
        comparator.load_table(KIT, write(tmp_path, TEXT[:start] + TEXT[end:]))


def test_missing_or_unreadable_table_fails(tmp_path):
    with pytest.raises(SizeTableError, match="table not found"):
        comparator.load_table(KIT, tmp_path / "absent.toml")
    with pytest.raises(SizeTableError, match="not valid TOML"):
        comparator.load_table(KIT, write(tmp_path, TEXT.replace("[layout]", "[layout")))


def test_latch_lane_too_close_to_the_centre_fails(tmp_path):
    text = TEXT.replace("drain = 1", "drain = 3").replace("latch = 3", "latch = 1")
    layout = kdb.Layout()
    layout.dbu = KIT.DBU
    with pytest.raises(ValueError, match="inverters come under"):
        comparator.build(layout, KIT, comparator.load_table(KIT, write(tmp_path, text)))


# ------------------------------------------------------------------------------
# Primitive sizes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("module, size, message", [
    (latch_pair, {"cell": "x", "kind": "nfet", "fingers": 6}, "multiple of 4"),
    (latch_pair, {"cell": "x", "kind": "resistor", "fingers": 4}, "neither nfet nor pfet"),
    (clocked_switch, {"cell": "x", "kind": "pfet", "fingers": 1, "drains": 3}, "do not pair up"),
    (clocked_switch, {"cell": "x", "kind": "nfet", "fingers": 3, "drains": 1}, "give 1 or an even count"),
    (logic_gate, {"cell": "x", "function": "nand3"}, "function 'nand3'"),
])
def test_bad_primitive_size_fails(module, size, message):
    with pytest.raises(SizeTableError, match=message):
        module.check_size(size)


def test_precharge_tracks_pair_the_outer_drains():
    size = {"cell": "x", "kind": "pfet", "fingers": 1, "drains": 4}
    assert clocked_switch.track_order(size) == ["D1", "D4", "D2", "D3"]
    assert [island.contacts for island in clocked_switch.islands(size)] == [("D1", "S", "D2"), ("D3", "S", "D4")]


def test_latch_pair_row_is_its_own_mirror_image():
    order = latch_pair.unit_order(8)
    assert order == order[::-1] and order.count("A") == order.count("B")


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def test_one_top_cell_and_no_device_at_the_top(block):
    layout, built = block
    assert [layout.cell(index).name for index in layout.each_top_cell()] == [comparator.CELL]
    for layer in ("diff", "poly"):
        assert built.cell.shapes(layout.layer(*KIT.LAYERS[layer])).is_empty(), layer
    names = {layout.cell(instance.cell_index).name for instance in built.cell.each_inst()}
    assert names == {f"{comparator.CELL}_{role}" for role in comparator.primitive_sizes(TABLE)}


def test_pins_on_their_metal_and_edge(block):
    layout, built = block
    cell = built.cell
    box = cell.dbbox()
    found = {}
    for metal in KIT.PIN_LAYERS:
        for name, text in pin_labels(layout, cell, KIT, metal).items():
            found[name] = metal
            point = kdb.Point(text.x, text.y)
            assert any(polygon.inside(point) for polygon in layer_region(layout, cell, KIT, metal).each()), name
    assert found == {"INP": "met4", "INN": "met4", "CLK": "met3", "OUTP": "met3", "OUTN": "met3",
                     "AVDD": "met4", "AVSS": "met3"}
    for name in ("INP", "INN"):
        assert built.pins[name][2] == pytest.approx(box.bottom)
    for name in ("CLK", "OUTP", "OUTN"):
        assert built.pins[name][4] == pytest.approx(box.top)
    assert built.pins["INP"][1] == pytest.approx(-built.pins["INN"][3])


def test_inner_nets_are_named_on_text_layers(block):
    layout, built = block
    names = set()
    for layer in KIT.TEXT_LAYERS.values():
        names |= {shape.text.string for shape in built.cell.shapes(layout.layer(*layer)).each() if shape.is_text()}
    assert names == set(comparator.INNER_NETS)


def ring_polygon(region, box):
    """The polygon of a merged region whose extent is the given box."""
    wanted = kdb.DBox(*box)
    found = [polygon for polygon in region.each() if polygon.bbox().to_dtype(KIT.DBU) == wanted]
    assert len(found) == 1, box
    return found[0]


def test_guard_rings_are_closed_around_every_device(block):
    layout, built = block
    cell = built.cell
    tap = layer_region(layout, cell, KIT, "tap")
    diff = layer_region(layout, cell, KIT, "diff")
    nwell = layer_region(layout, cell, KIT, "nwell")
    p_ring = ring_polygon(tap, built.rings["p"])
    n_ring = ring_polygon(tap, built.rings["n"])
    for ring in (p_ring, n_ring):
        assert ring.holes() == 1
    p_hole = kdb.Region(kdb.Polygon(list(p_ring.each_point_hole(0))))
    n_hole = kdb.Region(kdb.Polygon(list(n_ring.each_point_hole(0))))
    assert (diff - p_hole).is_empty()
    assert (tap - n_hole - kdb.Region(n_ring)).is_empty()

    # the outer well is an annulus on the N+ ring, and every pfet has its own well inside it
    outer = [polygon for polygon in nwell.each() if polygon.holes() == 1]
    assert len(outer) == 1 and n_ring.bbox().inside(outer[0].bbox())
    pdiff = diff & layer_region(layout, cell, KIT, "psdm")
    ndiff = diff & layer_region(layout, cell, KIT, "nsdm")
    inner_wells = nwell - kdb.Region(outer[0])
    assert not pdiff.is_empty() and (pdiff - inner_wells).is_empty()
    assert (ndiff & nwell).is_empty()


def test_missing_ring_is_seen(block):
    """The ring check above must notice a P+ ring with a gap."""
    layout, built = block
    tap = layer_region(layout, built.cell, KIT, "tap")
    x1, y1, x2, y2 = built.rings["p"]
    cut = kdb.Region(kdb.DBox(x1 - 1, (y1 + y2) / 2, x1 + 1, (y1 + y2) / 2 + 1).to_itype(KIT.DBU))
    broken = tap - cut
    assert not [polygon for polygon in broken.each()
                if polygon.bbox().to_dtype(KIT.DBU) == kdb.DBox(*built.rings["p"]) and polygon.holes() == 1]


@pytest.mark.parametrize("net, image", [("dn", "dp"), ("sn", "sp"), ("INP", "INN"), ("rp", "rn")])
def test_halves_carry_mirrored_wiring(block, net, image):
    _, built = block
    assert built.wires[net]
    assert sorted((layer, mirrored(box)) for layer, box in built.wires[net]) == sorted(built.wires[image])


def test_halves_place_mirrored_cells(block):
    _, built = block
    for name in ("tail", "precharge", "inverter", "nor"):
        assert mirrored(built.cells[f"{name}_p"].box) == built.cells[f"{name}_n"].box, name
    for name in ("input", "latch", "load"):
        box = built.cells[name].box
        assert box[0] == pytest.approx(-box[2]), name


def test_wiring_is_checked_for_asymmetry(block):
    """A lane moved by one grid step no longer mirrors its image."""
    _, built = block
    layer, (x1, y1, x2, y2) = built.wires["dn"][0]
    moved = [(layer, (x1 + KIT.GRID, y1, x2 + KIT.GRID, y2))] + built.wires["dn"][1:]
    assert sorted((layer, mirrored(box)) for layer, box in moved) != sorted(built.wires["dp"])


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def test_schematic_devices_and_pins(tmp_path):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    text = xschem_netlist(KIT, comparator.CELL, tmp_path)
    header = re.search(rf"^\.subckt {comparator.CELL} (.*)$", text, re.MULTILINE).group(1)
    assert sorted(header.split()) == sorted(comparator.PORTS)
    devices = [line.split() for line in text.splitlines() if line.startswith("XM")]
    assert len(devices) == 23
    by_name = {device[0]: device for device in devices}
    assert by_name["XM1"][1:5] == ["dn", "INP", "tail", "AVSS"] and "m=8" in by_name["XM1"]
    assert by_name["XM2"][1:5] == ["dp", "INN", "tail", "AVSS"] and "W=6" in by_name["XM2"]
    nets = {net for device in devices for net in device[1:5]}
    assert set(comparator.INNER_NETS) <= nets
