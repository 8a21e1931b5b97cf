# ------------------------------------------------------------------------------
# test_mim_tile.py   MIM tile generator
# ------------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from raptil.primitives import mim_tile
from raptil.sizes import load_sizes


def draw(kit, **size):
    layout = kdb.Layout()
    layout.dbu = kit.DBU
    base = {"cell": "tile", "unit": 2.5, "rows": 4, "columns": 4, "dummy_ring": True, "shield": True,
            "rail_width": 0.4, "trunk_width": 0.4, "flank_gap": 1.0, "trunk_length": 3.2}
    base.update(size)
    return layout, mim_tile.draw(layout, kit, base)


def region(layout, cell, kit, name, layers="LAYERS"):
    index = layout.layer(*getattr(kit, layers)[name])
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell, kit, metal):
    index = layout.layer(*kit.PIN_LAYERS[metal])
    return {shape.text.string for shape in cell.shapes(index).each() if shape.is_text()}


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
    capm = region(layout, cell, sky130, "capm")
    assert capm.count() == (size["rows"] + 2) * (size["columns"] + 2)
    expected = set(mim_tile.size_ports(size))
    assert labels(layout, cell, sky130, "met2") | labels(layout, cell, sky130, "met4") == expected


def test_straps_lie_over_their_plates(sky130):
    layout, cell = draw(sky130)
    met3 = region(layout, cell, sky130, "met3")
    capm = region(layout, cell, sky130, "capm")
    met4 = region(layout, cell, sky130, "met4")
    # every capm has its strap, and strap metal over a unit stays on that unit's plate
    strap_over_units = met4 & capm.sized(sky130.RULES["met3_enclosure_capm"] / sky130.DBU)
    assert (strap_over_units - met3).is_empty()
    assert (capm - met4).is_empty()


def test_bottom_plates_are_separate(sky130):
    layout, cell = draw(sky130, shield=False)
    plates = region(layout, cell, sky130, "met3")
    assert plates.count() == 36


def test_shield_only_when_asked(sky130):
    layout, cell = draw(sky130, shield=False)
    assert region(layout, cell, sky130, "met5").is_empty()
    layout, cell = draw(sky130, shield=True)
    assert region(layout, cell, sky130, "met5").count() == 1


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
