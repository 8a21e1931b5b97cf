# ------------------------------------------------------------------------------
# test_mim_tile.py   MIM tile generator
# ------------------------------------------------------------------------------

import hashlib

import klayout.db as kdb
import pytest

from raptil.primitives import mim_tile
from raptil.sizes import load_sizes
from tests.conftest import layer_region, pin_labels


def draw(kit, **size):
    layout = kdb.Layout()
    layout.dbu = kit.DBU
    base = {"cell": "tile", "unit": 2.5, "rows": 4, "columns": 4, "dummy_ring": True, "shield": True,
            "rail_width": 0.4, "trunk_width": 0.4, "flank_gap": 1.0, "trunk_length": 3.2}
    base.update(size)
    return layout, mim_tile.draw(layout, kit, base)


def test_pitch_keeps_bottom_plates_apart(sky130):
    geometry = mim_tile.tile_geometry(sky130, 2.5)
    rule = sky130.RULES
    plate_gap_x = geometry.pitch_x - 2.5 - 2 * rule["met3_enclosure_capm"]
    assert plate_gap_x == pytest.approx(rule["capm_bottom_spacing"])
    # tab of the unit above to the capm below: Magic's unrelated-metal-3 rule
    assert geometry.pitch_y - 2.5 - geometry.tab >= rule["capm_spacing_met3"] - 1e-9


@pytest.mark.parametrize("size", load_sizes("sky130", "mim_tile"), ids=lambda size: size["cell"])
def test_every_size_draws(sky130, size):
    layout = kdb.Layout()
    layout.dbu = sky130.DBU
    cell = mim_tile.draw(layout, sky130, size)
    capm = layer_region(layout, cell, sky130, "capm")
    assert capm.count() == (size["rows"] + 2) * (size["columns"] + 2)
    expected = set(mim_tile.size_ports(size))
    assert set(pin_labels(layout, cell, sky130, "met2")) | set(pin_labels(layout, cell, sky130, "met4")) == expected


def test_straps_lie_over_their_plates(sky130):
    layout, cell = draw(sky130)
    met3 = layer_region(layout, cell, sky130, "met3")
    capm = layer_region(layout, cell, sky130, "capm")
    met4 = layer_region(layout, cell, sky130, "met4")
    # every capm has its strap, and strap metal over a unit stays on that unit's plate
    strap_over_units = met4 & capm.sized(sky130.RULES["met3_enclosure_capm"] / sky130.DBU)
    assert (strap_over_units - met3).is_empty()
    assert (capm - met4).is_empty()


def test_bottom_plates_are_separate(sky130):
    layout, cell = draw(sky130, shield=False)
    plates = layer_region(layout, cell, sky130, "met3")
    assert plates.count() == 36


def test_shield_only_when_asked(sky130):
    layout, cell = draw(sky130, shield=False)
    assert layer_region(layout, cell, sky130, "met5").is_empty()
    layout, cell = draw(sky130, shield=True)
    assert layer_region(layout, cell, sky130, "met5").count() == 1


def test_netlist_ports_follow_the_size(sky130):
    size = {"cell": "tile", "unit": 4.0, "rows": 2, "columns": 2, "dummy_ring": True, "shield": False}
    text = mim_tile.size_netlist(sky130, size)
    assert text.splitlines()[0] == ".subckt tile TOP B0 B1 B2 B3 AVSS"
    assert text.count("mim_unit W=4 L=4") == 16
    assert text.count("XD") == 12


@pytest.mark.parametrize("size, message", [
    ({"columns": 3}, "columns must be even"),
    ({"unit": 0.5}, "below the capm width"),
    ({"unit": 1.0, "rows": 6}, "do not fit"),
    ({"dummy_ring": False, "shield": True}, "shield"),
    ({"trunk_length": 2.0}, "no room for the shield"),
])
def test_bad_sizes_fail(sky130, size, message):
    with pytest.raises(ValueError, match=message):
        draw(sky130, **size)


# ------------------------------------------------------------------------------
# Group maps and sides
# ------------------------------------------------------------------------------

# Digests of every layer of the three sizes as the generator drew them at
# commit 143da8d, before it took group maps
UNCHANGED = {
    "mim_tile_2p5_4x4": "9a7cd0f7dd18c8a0",
    "mim_tile_1p5_4x4": "e685778eedc1673d",
    "mim_tile_4p0_2x2": "50315fc4b3792f44",
}


def digest(layout, cell, kit):
    found = hashlib.sha256()
    layers = {**kit.LAYERS, **{f"{name}_pin": layer for name, layer in kit.PIN_LAYERS.items()}}
    for name, (layer, datatype) in sorted(layers.items()):
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        polygons = sorted(str(polygon) for polygon in kdb.Region(cell.begin_shapes_rec(index)).merged().each())
        texts = sorted(f"{shape.text.string} {shape.text.x} {shape.text.y}"
                       for shape in cell.shapes(index).each() if shape.is_text())
        if polygons or texts:
            found.update(f"{name}\n".encode())
            found.update("\n".join(polygons + texts).encode())
    return found.hexdigest()[:16]


def draw_sides(kit, rows, columns, sides, unit=2.5):
    layout = kdb.Layout()
    layout.dbu = kit.DBU
    cell = mim_tile.draw_mim_tile(layout, kit, "sides", unit, rows, columns, True, True, 0.4, 0.4, 1.0, 3.2,
                                  sides)
    return layout, cell


def nets_from(rows):
    """Nets of a map given as drawn, top row first, one character a unit."""
    return tuple("".join(reversed(rows)))


@pytest.mark.parametrize("size", load_sizes("sky130", "mim_tile"), ids=lambda size: size["cell"])
def test_old_sizes_draw_unchanged(sky130, size):
    layout = kdb.Layout()
    layout.dbu = sky130.DBU
    cell = mim_tile.draw(layout, sky130, size)
    assert digest(layout, cell, sky130) == UNCHANGED[size["cell"]]


def test_digest_sees_a_moved_shape(sky130):
    layout, cell = draw(sky130)
    before = digest(layout, cell, sky130)
    shapes = cell.shapes(layout.layer(*sky130.LAYERS["met2"]))
    shape = next(iter(shapes.each()))
    shapes.replace(shape, shape.bbox().moved(5, 0))
    assert digest(layout, cell, sky130) != before


@pytest.mark.parametrize("unit, wires", [(2.5, 7), (1.5, 4), (4.0, 10), (1.0, 3)])
def test_max_wires_follows_the_track_pitch(sky130, unit, wires):
    assert mim_tile.max_wires(sky130, unit) == wires


def test_column_nets_in_order_from_the_switch_side():
    nets = nets_from(["BA",
                      "AC",
                      "CA",
                      "AB"])
    assert mim_tile.column_nets(nets, 4, 2, 0) == ["A", "C", "B"]
    assert mim_tile.column_nets(nets, 4, 2, 1) == ["B", "A", "C"]


def test_seven_wires_fit_and_eight_do_not(sky130):
    columns = ["ABCDEFGA", "ABCDEFGH"]
    nets = tuple(columns[column][row] for row in range(8) for column in range(2))
    with pytest.raises(ValueError, match="column 1 carries 8 bottom-plate wires, which do not fit"):
        mim_tile.check_wires(sky130, "tile", 2.5, 8, 2, nets)
    fitting = tuple(columns[0][row] for row in range(8) for column in range(2))
    mim_tile.check_wires(sky130, "tile", 2.5, 8, 2, fitting)
    with pytest.raises(ValueError, match="15 bottom-plate nets for 8 x 2 units"):
        mim_tile.check_wires(sky130, "tile", 2.5, 8, 2, fitting[1:])


def test_units_of_a_group_share_their_column_wire(sky130):
    nets = nets_from(["AB",
                      "AA",
                      "BA",
                      "AB"])
    side = mim_tile.Side("TOP", nets)
    wires = mim_tile.bottom_plate_wires(sky130, 2.5, 4, 2, [side], 1)
    assert [(wire.net, len(wire.vias)) for wire in wires] == [("A", 3), ("B", 1), ("B", 2), ("A", 2)]
    layout, cell = draw_sides(sky130, 4, 2, [side])
    assert layer_region(layout, cell, sky130, "via2").count() == 8
    assert layer_region(layout, cell, sky130, "met2").count() == 4
    assert sorted(text for text in pin_labels(layout, cell, sky130, "met2")) == ["A", "B"]


def test_plain_side_keeps_one_wire_a_unit(sky130):
    side = mim_tile.plain_side(2, 2)
    assert side.nets == ("B0", "B1", "B2", "B3") and side.top == "TOP" and not side.mirrored
    wires = mim_tile.bottom_plate_wires(sky130, 4.0, 2, 2, [side], 1)
    assert [wire.net for wire in wires] == ["B0", "B2", "B1", "B3"]


def test_two_sides_draw_as_mirror_images(sky130):
    rows = ["ABCA",
            "CBAB"]
    mirrored = ["".join(reversed(row)) for row in rows]
    sides = [mim_tile.Side("TOPP", nets_from(rows)), mim_tile.Side("TOPN", nets_from(mirrored), True)]
    layout, cell = draw_sides(sky130, 2, 4, sides)
    box = cell.bbox()
    middle = (box.left + box.right) // 2
    for name in ("capm", "met2", "via2", "met3", "via3", "met4", "met5", "via4"):
        shapes = layer_region(layout, cell, sky130, name)
        left = shapes & kdb.Region(kdb.Box(box.left, box.bottom, middle, box.top))
        right = shapes & kdb.Region(kdb.Box(middle, box.bottom, box.right, box.top))
        flipped = left.transformed(kdb.Trans(kdb.Trans.M90, 2 * middle, 0))
        assert (flipped ^ right).is_empty(), name

    # each side's ladder and trunk stays apart from the other's
    met4 = layer_region(layout, cell, sky130, "met4")
    pins = cell.shapes(layout.layer(*sky130.PIN_LAYERS["met4"]))
    points = {shape.text.string: kdb.Point(shape.text.x, shape.text.y) for shape in pins.each() if shape.is_text()}
    assert set(points) == {"TOPP", "TOPN", "AVSS"}
    owners = {name: [index for index, polygon in enumerate(met4.each()) if polygon.inside(point)]
              for name, point in points.items()}
    assert len({tuple(owner) for owner in owners.values()}) == 3
    assert layer_region(layout, cell, sky130, "met5").count() == 2


def test_side_with_too_many_wires_fails(sky130):
    nets = tuple("ABCDEFGH"[row] for row in range(8) for _ in range(2))
    with pytest.raises(ValueError, match="do not fit"):
        draw_sides(sky130, 8, 2, [mim_tile.Side("TOP", nets)])
