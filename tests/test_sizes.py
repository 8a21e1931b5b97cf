# ------------------------------------------------------------------------------
# test_sizes.py   Size tables and kit lookup
# ------------------------------------------------------------------------------

import pytest

from raptil.kits import KitError, get_kit
from raptil.sizes import SizeTableError, load_sizes

DEFAULTS = """
[defaults]
rail_width   = 0.4
trunk_width  = 0.4
flank_gap    = 1.0
trunk_length = 3.2
"""

SIZE = """
[[size]]
cell       = "tile_a"
unit       = 2.5
rows       = 4
columns    = 4
dummy_ring = true
shield     = false
"""

GOOD = DEFAULTS + SIZE


def write(tmp_path, text):
    path = tmp_path / "table.toml"
    path.write_text(text)
    return path


def test_project_tables_load():
    cells = [size["cell"] for size in load_sizes("sky130", "mim_tile")]
    assert cells == ["mim_tile_2p5_4x4", "mim_tile_1p5_4x4", "mim_tile_4p0_2x2"]


def test_good_table(tmp_path):
    (size,) = load_sizes("sky130", "mim_tile", write(tmp_path, GOOD))
    assert size == {"cell": "tile_a", "unit": 2.5, "rows": 4, "columns": 4,
                    "dummy_ring": True, "shield": False, "rail_width": 0.4, "trunk_width": 0.4,
                    "flank_gap": 1.0, "trunk_length": 3.2}


def test_size_overrides_default(tmp_path):
    text = GOOD.replace("shield     = false", "shield     = false\nflank_gap  = 2.0")
    (size,) = load_sizes("sky130", "mim_tile", write(tmp_path, text))
    assert size["flank_gap"] == 2.0


def test_missing_table(tmp_path):
    with pytest.raises(SizeTableError, match="not found"):
        load_sizes("sky130", "mim_tile", tmp_path / "absent.toml")


def test_garbled_table(tmp_path):
    with pytest.raises(SizeTableError, match="not valid TOML"):
        load_sizes("sky130", "mim_tile", write(tmp_path, GOOD.replace("= 2.5", "= = 2.5")))


@pytest.mark.parametrize("text, message", [
    (GOOD.replace('rows       = 4\n', ''), "missing key 'rows'"),
    (GOOD.replace('rows       = 4', 'rows = 4.5'), "whole number"),
    (GOOD.replace('unit       = 2.5', 'unit = "big"'), "expected a number"),
    (GOOD.replace('shield     = false', 'shield = 0'), "expected bool"),
    (GOOD.replace('unit       = 2.5', 'unit = -1.0'), "must be positive"),
    (GOOD + "colour = 1\n", "unknown keys"),
    (GOOD + SIZE, "appears twice"),
    (GOOD.replace('"tile_a"', '"Tile A"'), "plain lower-case"),
    ("title = 1\n", "no \\[\\[size\\]\\]"),
    ("defaults = 3\n" + SIZE, "must be a table"),
    (SIZE, "missing key 'rail_width'"),
])
def test_bad_tables(tmp_path, text, message):
    with pytest.raises(SizeTableError, match=message):
        load_sizes("sky130", "mim_tile", write(tmp_path, text))


def test_unknown_primitive(tmp_path):
    with pytest.raises(SizeTableError, match="no schema"):
        load_sizes("sky130", "resistor", write(tmp_path, GOOD))


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        get_kit("nokit")


def test_kit_table_names_every_layer_it_uses(sky130):
    for name in ("capm", "met3", "via3", "met4", "via2", "met2", "via4", "met5"):
        assert name in sky130.LAYERS
    assert sky130.RULES["capm_bottom_spacing"] == 1.2
