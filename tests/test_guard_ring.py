# ------------------------------------------------------------------------------
# test_guard_ring.py   Guard ring generator and its size table
# ------------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from raptil.primitives import guard_ring
from raptil.sizes import SizeTableError, load_sizes

SIZES = load_sizes("sky130", "guard_ring")

TABLE = """
[[size]]
cell         = "ring_p"
tap          = "p"
inner_width  = 3.0
inner_height = 3.0
ring_width   = 0.29
device_w     = 1.0
device_l     = 0.15

[[size]]
cell         = "ring_n"
tap          = "n"
inner_width  = 4.6
inner_height = 4.6
ring_width   = 0.29
inner_cell   = "{inner}"
"""


def write(tmp_path, text):
    path = tmp_path / "guard_ring.toml"
    path.write_text(text)
    return path


def draw(kit, size, sizes=SIZES):
    layout = kdb.Layout()
    layout.dbu = kit.DBU
    return layout, guard_ring.draw(layout, kit, size, sizes)


def own_region(layout, cell, kit, name):
    return kdb.Region(cell.shapes(layout.layer(*kit.LAYERS[name]))).merged()


def opening(ring):
    return kdb.Region(kdb.Polygon(list(ring.each_point_hole(0))))


def labels(layout, cell, kit):
    index = layout.layer(*kit.PIN_LAYERS["met1"])
    return [shape.text.string for shape in cell.shapes(index).each() if shape.is_text()]


# ------------------------------------------------------------------------------
# Drawn sizes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("size", SIZES, ids=lambda size: size["cell"])
def test_every_size_draws(sky130, size):
    layout, cell = draw(sky130, size)
    assert cell.name == size["cell"]
    assert sorted(labels(layout, cell, sky130)) == sorted(guard_ring.size_ports(size))


@pytest.mark.parametrize("size", SIZES, ids=lambda size: size["cell"])
def test_tap_ring_is_closed(sky130, size):
    layout, cell = draw(sky130, size)
    tap = own_region(layout, cell, sky130, "tap")
    assert tap.count() == 1
    (ring,) = tap.each()
    assert ring.holes() == 1


@pytest.mark.parametrize("size", [size for size in SIZES if size["tap"] == "n"], ids=lambda size: size["cell"])
def test_n_ring_is_an_annular_well_around_its_inner_cell(sky130, size):
    layout, cell = draw(sky130, size)
    well = own_region(layout, cell, sky130, "nwell")
    assert well.count() == 1
    (ring,) = well.each()
    assert ring.holes() == 1
    children = [layout.cell(index).name for index in cell.each_child_cell()]
    assert children == [size["inner_cell"]]

    # the inner p ring lies wholly in the well's hole
    all_tap = kdb.Region(cell.begin_shapes_rec(layout.layer(*sky130.LAYERS["tap"])))
    inner_tap = all_tap - own_region(layout, cell, sky130, "tap")
    assert not inner_tap.is_empty()
    assert (inner_tap - opening(ring)).is_empty()


def test_device_sits_inside_the_opening(sky130):
    (size,) = [size for size in SIZES if size["cell"] == "guard_ring_p_3x3"]
    layout, cell = draw(sky130, size)
    diff = own_region(layout, cell, sky130, "diff")
    tap = own_region(layout, cell, sky130, "tap")
    (ring,) = tap.each()
    assert diff.count() == 1
    assert (diff - opening(ring)).is_empty()
    spacing = sky130.RULES["diff_spacing"] / sky130.DBU
    assert diff.separation_check(tap, spacing).is_empty()


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def test_netlists_take_the_device_of_the_p_size(sky130):
    by_cell = {size["cell"]: size for size in SIZES}
    for size in SIZES:
        text = guard_ring.size_netlist(sky130, size, SIZES)
        header, device, end = text.splitlines()
        assert header == f".subckt {size['cell']} {' '.join(guard_ring.size_ports(size))}"
        p_size = by_cell[size.get("inner_cell", size["cell"])]
        assert device == (f"X0 D G S RING guard_ring_nfet W={p_size['device_w']:g} L={p_size['device_l']:g}")
        assert end == ".ends"


def test_n_ports_add_the_well_ring():
    assert guard_ring.size_ports({"tap": "p"}) == ["D", "G", "S", "RING"]
    assert guard_ring.size_ports({"tap": "n"}) == ["D", "G", "S", "RING", "NRING"]


# ------------------------------------------------------------------------------
# Bad tables and sizes
# ------------------------------------------------------------------------------

def test_missing_key_fails(tmp_path):
    text = TABLE.format(inner="ring_p").replace('ring_width   = 0.29\ndevice_w', 'device_w', 1)
    with pytest.raises(SizeTableError, match="missing key 'ring_width'"):
        load_sizes("sky130", "guard_ring", write(tmp_path, text))


def test_garbled_toml_fails(tmp_path):
    text = TABLE.format(inner="ring_p").replace('tap          = "p"', 'tap = "p', 1)
    with pytest.raises(SizeTableError, match="not valid TOML"):
        load_sizes("sky130", "guard_ring", write(tmp_path, text))


def test_table_from_file_draws(sky130, tmp_path):
    sizes = load_sizes("sky130", "guard_ring", write(tmp_path, TABLE.format(inner="ring_p")))
    layout, cell = draw(sky130, sizes[1], sizes)
    assert cell.name == "ring_n"


def test_unknown_inner_cell_fails(sky130, tmp_path):
    sizes = load_sizes("sky130", "guard_ring", write(tmp_path, TABLE.format(inner="ring_absent")))
    message = "inner_cell 'ring_absent' is not a p size of the table"
    with pytest.raises(SizeTableError, match=message):
        draw(sky130, sizes[1], sizes)
    with pytest.raises(SizeTableError, match=message):
        guard_ring.size_netlist(sky130, sizes[1], sizes)


def test_inner_cell_must_be_a_p_size(sky130, tmp_path):
    sizes = load_sizes("sky130", "guard_ring", write(tmp_path, TABLE.format(inner="ring_n")))
    with pytest.raises(SizeTableError, match="not a p size"):
        draw(sky130, sizes[1], sizes)


@pytest.mark.parametrize("change, message", [
    ({"tap": "x"}, "neither 'p' nor 'n'"),
    ({"device_w": None}, "needs device_w"),
    ({"inner_cell": "ring_p"}, "takes no inner_cell"),
    ({"ring_width": 0.2}, "below the 0.29 um tap width"),
    ({"inner_width": 1.0}, "enlarge the inner size"),
    ({"device_w": 0.3}, "below the 0.42 um gate width"),
])
def test_bad_p_sizes_fail(sky130, change, message):
    size = {"cell": "ring_p", "tap": "p", "inner_width": 3.0, "inner_height": 3.0,
            "ring_width": 0.29, "device_w": 1.0, "device_l": 0.15}
    size.update(change)
    size = {key: value for key, value in size.items() if value is not None}
    with pytest.raises(ValueError, match=message):
        draw(sky130, size, [size])


def test_n_ring_too_tight_fails(sky130):
    inner = {"cell": "ring_p", "tap": "p", "inner_width": 3.0, "inner_height": 3.0,
             "ring_width": 0.29, "device_w": 1.0, "device_l": 0.15}
    outer = {"cell": "ring_n", "tap": "n", "inner_width": 3.9, "inner_height": 4.6,
             "ring_width": 0.29, "inner_cell": "ring_p"}
    with pytest.raises(ValueError, match="enlarge the inner size"):
        draw(sky130, outer, [inner, outer])
