# ------------------------------------------------------------------------------
# test_cdac.py   Capacitor DAC block: table, map, layout and schematic
# ------------------------------------------------------------------------------

import re
import shutil
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from raptil.analysis.sar import read_steps
from raptil.blocks import cdac
from raptil import build
from raptil.build import xschem_netlist
from raptil.kits import get_kit
from raptil.primitives import sampler
from raptil.sizes import SizeTableError, load_sizes, table_path

KIT = get_kit("sky130")
TABLE = cdac.load_table(KIT)
TEXT = table_path("sky130", "cdac").read_text()
SCHEMATIC = Path(__file__).resolve().parent.parent / "xschem" / "sky130" / "sar_cdac.sch"


@pytest.fixture(scope="module")
def block():
    layout = kdb.Layout()
    layout.dbu = KIT.DBU
    return layout, cdac.build(layout, KIT, TABLE)


def write(tmp_path, text):
    path = tmp_path / "cdac.toml"
    path.write_text(text)
    return path


def map_lines(keys=None, rows=TABLE.rows, columns=TABLE.columns):
    """A side's keys as the table writes them, top row first."""
    keys = TABLE.keys if keys is None else keys
    return ["".join(keys[row * columns:(row + 1) * columns]) for row in reversed(range(rows))]


def with_map(lines):
    start = TEXT.index("[map]")
    rows = "".join(f'    "{line}",\n' for line in lines)
    return TEXT[:start] + f"[map]\nrows = [\n{rows}]\n"


def swapped(lines, first, second):
    """The map with two units exchanged, each given as (row, column) as drawn."""
    grid = [list(line) for line in lines]
    (row_a, column_a), (row_b, column_b) = first, second
    grid[row_a][column_a], grid[row_b][column_b] = grid[row_b][column_b], grid[row_a][column_a]
    return ["".join(row) for row in grid]


def wires_in(lines, column):
    return len({line[column] for line in lines})


# ------------------------------------------------------------------------------
# Table and map
# ------------------------------------------------------------------------------

def test_project_table():
    # the layout's groups follow the step weights of the SAR logic
    steps = read_steps()
    assert [(group.name, group.units, group.reset) for group in TABLE.groups] == [
        (name.upper(), steps.units(name), "VREFP" if steps.at_vrefp_in_reset(name) else "VREFN")
        for name in steps.groups]
    assert (TABLE.rows, TABLE.columns) == (8, 16)
    assert Counter(TABLE.keys)[TABLE.array["dummy"]] == 1
    assert sum(group.units for group in TABLE.groups) == 127


def test_map_is_common_centroid():
    """Every unit but the odd leftovers has its point image about the
    side's middle in its own group, and the leftovers sit in the middle
    two rows and columns."""
    rows, columns = TABLE.rows, TABLE.columns
    key = {(row, column): TABLE.keys[row * columns + column] for row in range(rows) for column in range(columns)}
    middle = {(rows // 2 - 1 + row, columns // 2 - 1 + column) for row in (0, 1) for column in (0, 1)}
    leftovers = [place for place in key if key[place] != key[(rows - 1 - place[0], columns - 1 - place[1])]]
    assert set(leftovers) == middle
    odd = {group.key for group in TABLE.groups if group.units % 2} | {TABLE.array["dummy"]}
    assert {key[place] for place in leftovers} == odd


def test_largest_groups_reach_every_column():
    for group in TABLE.groups[:4]:
        assert all(group.key in line for line in zip(*map_lines())), group.name


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "7 rows, not 8"),
    (lambda lines: lines + [lines[0]], "9 rows, not 8"),
    (lambda lines: [lines[0][:-1]] + lines[1:], "row 1 has 15 units, not 16"),
    (lambda lines: lines[:3] + [lines[3] + "A"] + lines[4:], "row 4 has 17 units, not 16"),
    (lambda lines: [lines[0].replace("F", "?", 1)] + lines[1:], "unknown keys \\?"),
    (lambda lines: [lines[0].lower()] + lines[1:], "unknown keys"),
    (lambda lines: "".join(lines), "not a list of rows"),
    (lambda lines: [1] + lines[1:], "not a list of rows"),
])
def test_garbled_map_fails(change, message):
    with pytest.raises(SizeTableError, match=message):
        cdac.read_map(change(map_lines()), TABLE.rows, TABLE.columns, TABLE.groups, TABLE.array["dummy"])


@pytest.mark.parametrize("old, new, message", [
    ("A", "B", "A has 29 units, not 30; B has 31 units, not 30"),
    ("B", "A", "A has 31 units, not 30; B has 29 units, not 30"),
    ("J", "X", "J has 0 units, not 1; X has 2 units, not 1"),
    ("X", "J", "J has 2 units, not 1; X has 0 units, not 1"),
])
def test_wrong_unit_count_fails(old, new, message):
    lines = map_lines()
    row = next(index for index, line in enumerate(lines) if old in line)
    lines[row] = lines[row].replace(old, new, 1)
    with pytest.raises(SizeTableError, match=f"unit counts are wrong: {message}"):
        cdac.read_map(lines, TABLE.rows, TABLE.columns, TABLE.groups, TABLE.array["dummy"])


def test_groups_over_the_side_fail():
    groups = TABLE.groups[:-1] + (cdac.Group("J", "1", 3, "VREFP", "switch_1u", 0.5),)
    with pytest.raises(SizeTableError, match="hold 129 units, over the 128"):
        cdac.read_map(map_lines(), TABLE.rows, TABLE.columns, groups, TABLE.array["dummy"])


def test_unit_moved_to_a_dummy_reads_when_the_table_agrees(tmp_path):
    lines = map_lines()
    row = next(index for index, line in enumerate(lines) if "A" in line)
    lines[row] = lines[row].replace("A", "X", 1)
    text = with_map(lines).replace('name   = "60A"\nunits  = 30', 'name   = "60A"\nunits  = 29')
    table = cdac.load_table(KIT, write(tmp_path, text))
    assert Counter(table.keys)["A"] == 29 and Counter(table.keys)["X"] == 2


def test_column_wires_up_to_the_limit(tmp_path):
    """A column of the project map carries six wires. Each swap brings it
    a group that it lacks for a unit of a group that it holds twice, and
    the group counts stay. Seven wires load and eight fail."""
    lines = map_lines()
    column = 0
    assert wires_in(lines, column) == 6
    for wanted in (7, 8):
        held = Counter(line[column] for line in lines)
        inside = next(row for row, line in enumerate(lines) if held[line[column]] > 1)
        outside = next((row, other) for row, line in enumerate(lines) for other in range(1, TABLE.columns)
                       if line[other] not in held)
        lines = swapped(lines, (inside, column), outside)
        assert wires_in(lines, column) == wanted
        if wanted == 7:
            assert Counter(cdac.load_table(KIT, write(tmp_path, with_map(lines))).keys) == Counter(TABLE.keys)
    with pytest.raises(ValueError, match=f"column {column} carries 8 bottom-plate wires, which do not fit"):
        cdac.load_table(KIT, write(tmp_path, with_map(lines)))


@pytest.mark.parametrize("old, new, message", [
    ("[sampler]", "[sampling]", "unknown sections \\['sampling'\\]"),
    ("margin       = 1.0", "margin       = 1.0\nheight       = 30.0", "unknown keys \\['height'\\]"),
    ("supply_width = 0.6\n", "", "missing keys \\['supply_width'\\]"),
    ("line_width   = 0.3", "line_width   = 0", "must be positive"),
    ('cell         = "sampler_2p0"', "cell         = 2", "expected"),
    ("gate_width = 0.4", "gate_width = 0.4\nlength = 1", "unknown keys \\['length'\\]"),
    ("row_gap    = 1.0\n", "", "missing keys \\['row_gap'\\]"),
    ("columns      = 16", "columns      = 16.0", "expected a whole number"),
    ("unit         = 2.5", "unit         = \"2.5\"", "expected a number"),
    ("rows         = 8", "rows         = -8", "must be positive"),
    ('dummy        = "X"', 'dummy        = "A"', "dummy key 'A' must be one character of its own"),
    ('reset  = "VREFN"', 'reset  = "AVDD"', "resets to 'AVDD'"),
    ('key    = "J"', 'key    = "JJ"', "not one character"),
    ('key    = "J"', 'key    = "I"', "group key I appears twice"),
    ('["16", "8", "5", "3", "2", "1"]', '["16", "8", "5", "3", "2"]', "place every group's switch once"),
    ('["16", "8", "5", "3", "2", "1"]', '["16", "8", "5", "3", "2", "1", "1"]', "place every group's switch once"),
    ('["16", "8", "5", "3", "2", "1"]', '["16", "8", "5", "3", "2", "1"], 1', "place every group's switch once"),
])
def test_bad_table_fails(tmp_path, old, new, message):
    assert old in TEXT
    with pytest.raises(SizeTableError, match=message):
        cdac.load_table(KIT, write(tmp_path, TEXT.replace(old, new, 1)))


def test_missing_or_unreadable_table_fails(tmp_path):
    with pytest.raises(SizeTableError, match="table not found"):
        cdac.load_table(KIT, tmp_path / "absent.toml")
    with pytest.raises(SizeTableError, match="not valid TOML"):
        cdac.load_table(KIT, write(tmp_path, TEXT.replace("[map]", "[map")))
    with pytest.raises(SizeTableError, match="\\[map\\] must hold rows"):
        cdac.load_table(KIT, write(tmp_path, TEXT[:TEXT.index("[map]")]))


def test_unknown_switch_fails():
    groups = TABLE.groups[:-1] + (cdac.Group("J", "1", 1, "VREFP", "switch_9u", 0.5),)
    table = cdac.Table(TABLE.array, TABLE.sampler, TABLE.channel, TABLE.switches, groups, TABLE.keys)
    layout = kdb.Layout()
    layout.dbu = KIT.DBU
    with pytest.raises(SizeTableError, match="no switch size 'switch_9u'"):
        cdac.build(layout, KIT, table)


# ------------------------------------------------------------------------------
# Nets and ports
# ------------------------------------------------------------------------------

def test_n_side_is_the_mirror_image():
    columns = TABLE.columns
    n_keys = cdac.side_keys(TABLE, "N")
    for row in range(TABLE.rows):
        line = TABLE.keys[row * columns:(row + 1) * columns]
        assert n_keys[row * columns:(row + 1) * columns] == line[::-1]
    assert cdac.side_nets(TABLE, "N").count("BN60A") == 30
    assert cdac.side_nets(TABLE, "P").count("AVSS") == 1


def test_ports():
    ports = cdac.ports(TABLE)
    controls = [name for name in sampler.PORTS if name not in ("IN", "OUT", "AVDD", "AVSS")]
    assert list(cdac.sampler_controls()) == controls
    assert len(ports) == len(set(ports)) == 67 + len(controls)
    assert ports[:4] == ["TOPP", "TOPN", "BP60A", "BP60B"]
    assert ports[11:14] == ["BP1", "BN60A", "BN60B"]
    assert ports[22:24] == ["P60A_GP", "P60A_GN"]
    assert ports[60:64] == ["N1_GP", "N1_GN", "VINP", "VINN"]
    assert ports[64:] == controls + ["AVDD", "VREFP", "AVSS"]


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def instances(text):
    """Instance name and attributes of each component of an xschem file."""
    return {match.group(2): (match.group(1), match.group(3))
            for match in re.finditer(r"^C \{([^}]*)\} [-\d. ]+\{name=(\S+)([^}]*)\}", text, re.MULTILINE)}


def attribute(attributes, name):
    match = re.search(rf"\b{name}=(\S+)", attributes)
    return match.group(1) if match else None


def test_schematic_pins_match_the_block(tmp_path):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    text = xschem_netlist(KIT, "sar_cdac", tmp_path)
    header = re.search(r"^\.subckt sar_cdac (.*?)\n\*", text, re.MULTILINE | re.DOTALL).group(1)
    assert header.replace("\n+", " ").split() == cdac.ports(TABLE)
    assert "IS MISSING" not in text
    symbol = SCHEMATIC.with_suffix(".sym").read_text()
    assert re.findall(r"^B 5 [-\d. ]+\{name=(\S+) dir=inout\}", symbol, re.MULTILINE) == cdac.ports(TABLE)


def test_schematic_groups_and_switches_follow_the_tables():
    found = instances(SCHEMATIC.read_text())
    sizes = {size["cell"]: size for size in load_sizes("sky130", "switch")}
    dummies = TABLE.rows * TABLE.columns - sum(group.units for group in TABLE.groups)
    for side in cdac.SIDES:
        for group in TABLE.groups:
            symbol, attributes = found[f"XC{side}{group.name}"]
            assert symbol == "./mim_unit.sym" and attribute(attributes, "m") == str(group.units)
            symbol, attributes = found[f"XS{side}{group.name}"]
            size = sizes[group.switch]
            assert symbol == "./bottom_plate_switch.sym"
            assert [attribute(attributes, key) for key in ("WP", "NFP", "WN", "NFN", "L")] == [
                f"{size['p_w']:g}", str(size["p_fingers"]), f"{size['n_w']:g}", str(size["n_fingers"]),
                f"{size['l']:g}"]
        assert attribute(found[f"XC{side}D"][1], "m") == str(dummies)
    ring = (TABLE.rows + 2) * (2 * TABLE.columns + 2) - 2 * TABLE.rows * TABLE.columns
    assert attribute(found["XCRING"][1], "m") == str(ring)


def test_schematic_samplers_follow_the_sampler_table():
    found = instances(SCHEMATIC.read_text())
    size = next(size for size in load_sizes("sky130", "sampler") if size["cell"] == TABLE.sampler["cell"])
    for side in cdac.SIDES:
        symbol, attributes = found[f"XSAMP{side}"]
        assert symbol == "./bootstrap_switch.sym"
        for name, key in sampler.PARAMETERS:
            assert attribute(attributes, name) == f"{size[key]:g}", (side, name)


def test_schematic_joins_each_sampler_to_its_side(tmp_path):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    text = xschem_netlist(KIT, "sar_cdac", tmp_path)
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("XSAMP")}
    for side in cdac.SIDES:
        nets = dict(zip(sampler.PORTS, lines[f"XSAMP{side}"][1:1 + len(sampler.PORTS)]))
        assert nets.pop("IN") == f"VIN{side}" and nets.pop("OUT") == f"TOP{side}"
        assert nets == {name: name for name in sampler.PORTS if name not in ("IN", "OUT")}


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def region(layout, cell, layer):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def test_block_labels_every_port_on_its_metal(block):
    layout, built = block
    cell = built.cell
    assert [layout.cell(index).name for index in layout.each_top_cell()] == ["sar_cdac"]
    found = []
    for metal, pin_layer in KIT.PIN_LAYERS.items():
        metal_region = region(layout, cell, KIT.LAYERS[metal])
        pins = cell.shapes(layout.layer(*pin_layer))
        boxes = kdb.Region([shape.bbox() for shape in pins.each() if not shape.is_text()])
        assert (boxes - metal_region).is_empty(), metal
        for shape in pins.each():
            if shape.is_text():
                found.append(shape.text.string)
                point = kdb.Point(shape.text.x, shape.text.y)
                assert any(box.inside(point) for box in boxes.each()), shape.text.string
    assert sorted(set(found)) == sorted(cdac.ports(TABLE))
    for child in layout.each_cell():
        if child.name != "sar_cdac":
            for pin_layer in KIT.PIN_LAYERS.values():
                assert child.shapes(layout.layer(*pin_layer)).is_empty(), child.name


def test_block_holds_every_unit_and_switch(block):
    layout, built = block
    cell = built.cell
    plates = region(layout, layout.cell("sar_cdac_sampler"), KIT.LAYERS["capm"]).count()
    units = (TABLE.rows + 2) * (2 * TABLE.columns + 2)
    assert region(layout, cell, KIT.LAYERS["capm"]).count() == units + 2 * plates
    side = layout.cell("sar_cdac_side")
    placed = Counter(layout.cell(instance.cell_index).name for instance in side.each_inst())
    assert placed == Counter([f"sar_cdac_{group.switch}" for group in TABLE.groups] + ["sar_cdac_sampler"])
    assert [instance.cell_index for instance in cell.each_inst()].count(side.cell_index()) == 2
    wells = region(layout, layout.cell("sar_cdac_sampler"), KIT.LAYERS["nwell"]).count()
    assert region(layout, cell, KIT.LAYERS["nwell"]).count() == 2 * (len(TABLE.groups) + wells)


def test_block_is_mirror_symmetric(block):
    layout, built = block
    cell = built.cell
    box = cell.bbox()
    middle = (box.left + box.right) // 2
    for name in ("capm", "met2", "met3", "met4", "met5", "diff", "poly"):
        shapes = region(layout, cell, KIT.LAYERS[name])
        flipped = shapes.transformed(kdb.Trans(kdb.Trans.M90, 2 * middle, 0))
        assert (flipped ^ shapes).is_empty(), name


def test_pins_at_the_block_edges(block):
    layout, built = block
    box = built.cell.dbbox()
    for name in ("TOPP", "TOPN", "VINP", "VINN", "AVDD") + cdac.sampler_controls():
        assert built.pins[name][4] == pytest.approx(box.top), name
    for side in cdac.SIDES:
        for group in TABLE.groups:
            for net in cdac.gate_nets(side, group):
                assert built.pins[net][2] == pytest.approx(box.bottom), net
    assert built.pins["VREFP"][2] == pytest.approx(box.bottom)
    frame = cdac.tile_frame(KIT, TABLE)
    assert built.pins["VINN"][1:] == cdac.mirrored(built.pins["VINP"][1:], frame.middle)
    assert built.pins["VINP"][3] < frame.trunk_x


# ------------------------------------------------------------------------------
# Sampler
# ------------------------------------------------------------------------------

def um_region(layout, boxes):
    return kdb.Region([kdb.DBox(*box).to_itype(layout.dbu) for box in boxes])


def new_layout():
    layout = kdb.Layout()
    layout.dbu = KIT.DBU
    return layout


def test_samplers_sit_outside_the_flanks_above_the_array(block):
    layout, built = block
    frame = cdac.tile_frame(KIT, TABLE)
    extent = built.cell.dbbox()
    (p_left, p_bottom, p_right, p_top), (n_left, n_bottom, n_right, n_top) = built.samplers
    flank = frame.flank_outer + TABLE.sampler["margin"]
    assert p_right == pytest.approx(frame.trunk_x - flank)
    assert n_left == pytest.approx(2 * frame.middle - frame.trunk_x + flank)
    assert p_left >= extent.left and n_right <= extent.right
    assert min(p_bottom, n_bottom) > frame.array_top and max(p_top, n_top) < extent.top

    # OUT faces the trunk
    side = layout.cell("sar_cdac_side")
    instance = next(instance for instance in side.each_inst() if instance.cell_index == built.plan.cell.cell_index())
    assert instance.cell_inst.trans.is_mirror() == built.plan.flip
    assert built.plan.drop[0] > (p_left + p_right) / 2


def test_out_lands_on_the_trunk_alone(block):
    """The metal 3 under the sampler's OUT reaches, through via3, exactly
    one metal-4 shape: the one that carries the TOPP label."""
    layout, built = block
    cell = built.cell
    met3 = region(layout, cell, KIT.LAYERS["met3"])
    via3 = region(layout, cell, KIT.LAYERS["via3"])
    met4 = region(layout, cell, KIT.LAYERS["met4"])
    joined = met3.interacting(um_region(layout, [built.plan.drop]))
    assert joined.count() == 1
    reached = met4.interacting(via3.interacting(joined))
    assert reached.count() == 1
    label = built.pins["TOPP"][1:]
    point = kdb.DPoint((label[0] + label[2]) / 2, (label[1] + label[3]) / 2).to_itype(layout.dbu)
    assert next(reached.each()).inside(point)


def test_lines_cross_the_trunks_only_under_the_patch(block):
    """Above the array, the band between a trunk's outer flank edges holds
    metal 2 only under the grounded patch, and metal 3 only as the patch
    and OUT's leg."""
    layout, built = block
    cell = built.cell
    frame = cdac.tile_frame(KIT, TABLE)
    plan = built.plan
    band = (frame.trunk_x - frame.flank_outer, frame.array_top, frame.trunk_x + frame.flank_outer,
            cell.dbbox().top)
    for boxes in ((band, plan.patch, plan.leg), tuple(cdac.mirrored(box, frame.middle)
                                                      for box in (band, plan.patch, plan.leg))):
        window, patch, leg = (um_region(layout, [box]) for box in boxes)
        met2 = region(layout, cell, KIT.LAYERS["met2"]) & window
        met3 = region(layout, cell, KIT.LAYERS["met3"]) & window
        assert met2.count() == len(plan.lines)
        assert (met2 - patch).is_empty()
        assert (met3 - patch - leg).is_empty()
        flanks = region(layout, cell, KIT.LAYERS["met4"]).interacting(patch) - um_region(layout, [
            (frame.trunk_x - 0.5, frame.array_top, frame.trunk_x + 0.5, cell.dbbox().top),
            (2 * frame.middle - frame.trunk_x - 0.5, frame.array_top, 2 * frame.middle - frame.trunk_x + 0.5,
             cell.dbbox().top)])
        assert (region(layout, cell, KIT.LAYERS["via3"]) & patch & flanks).count() >= 2


def test_leg_keeps_the_least_distances(block):
    layout, built = block
    frame = cdac.tile_frame(KIT, TABLE)
    rule = KIT.RULES
    plan = built.plan
    assert plan.leg[1] - frame.capm_top == pytest.approx(rule["capm_spacing_met3"])
    met3 = kdb.Region(plan.cell.begin_shapes_rec(layout.layer(*KIT.LAYERS["met3"]))).bbox()
    assert plan.dy + met3.bottom * layout.dbu - plan.leg[3] == pytest.approx(rule["met3_spacing"])


def fake_sampler(layout, out_x, labels=None, out_on_top=False):
    """A 10 um cell of metal-3 straps, one a port, OUT's from the bottom
    edge and the others' from the top edge, and a metal-3 plate at the
    bottom edge."""
    cell = layout.create_cell("fake")
    met3 = layout.layer(*KIT.LAYERS["met3"])
    pin = layout.layer(*KIT.PIN_LAYERS["met3"])
    cell.shapes(met3).insert(kdb.DBox(9.4, 0.0, 9.8, 2.0).to_itype(layout.dbu))
    for index, name in enumerate(labels or sampler.PORTS):
        x = out_x if name == "OUT" else 3.0 + 0.8 * index
        low, high = (0.0, 2.0) if name == "OUT" and not out_on_top else (3.0, 10.0)
        cell.shapes(met3).insert(kdb.DBox(x, low, x + 0.4, high).to_itype(layout.dbu))
        mark = kdb.DBox(x, low, x + 0.4, low + 0.4) if name == "OUT" and not out_on_top \
            else kdb.DBox(x, high - 0.4, x + 0.4, high)
        mark = mark.to_itype(layout.dbu)
        cell.shapes(pin).insert(mark)
        cell.shapes(pin).insert(kdb.Text(name, kdb.Trans(mark.center().x, mark.center().y)))
    cell.shapes(layout.layer(*KIT.LAYERS["boundary"])).insert(kdb.DBox(0, 0, 10, 10).to_itype(layout.dbu))
    return cell


@pytest.mark.parametrize("out_x, flip", [(1.0, True), (8.6, False)])
def test_out_is_turned_towards_the_trunk(out_x, flip):
    layout = new_layout()
    frame = cdac.tile_frame(KIT, TABLE)
    found = cdac.read_sampler(layout, KIT, fake_sampler(layout, out_x))
    plan = cdac.plan_sampler(KIT, TABLE, frame, found)
    assert plan.flip == flip
    assert plan.box[2] == pytest.approx(frame.trunk_x - frame.flank_outer - TABLE.sampler["margin"])
    assert plan.box[2] - plan.drop[2] == pytest.approx(1.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_lowest_takes_the_lowest_shape_in_the_window(order):
    layout = new_layout()
    boxes = [kdb.DBox(0, 2, 1, 3), kdb.DBox(2, 1, 3, 3)]
    shapes = kdb.Region([boxes[index].to_itype(layout.dbu) for index in order])
    shapes.insert(kdb.DBox(5, 0, 6, 3).to_itype(layout.dbu))
    assert cdac.lowest(shapes, 0, 4, layout.dbu) == 1.0
    assert cdac.lowest(shapes, 0, 1, layout.dbu) == 2.0
    assert cdac.lowest(shapes, 7, 8, layout.dbu) is None
    assert cdac.lowest(kdb.Region(), 0, 8, layout.dbu) is None


@pytest.mark.parametrize("labels, message", [
    ([name for name in sampler.PORTS if name != "AVDD"], "do not match the ports"),
    ([name if name != "AVDD" else "VDD" for name in sampler.PORTS], "do not match the ports"),
    (list(sampler.PORTS) + ["AVDD"], "labelled more than once"),
])
def test_garbled_sampler_labels_fail(labels, message):
    layout = new_layout()
    with pytest.raises(ValueError, match=message):
        cdac.read_sampler(layout, KIT, fake_sampler(layout, 1.0, labels))


def test_sampler_out_away_from_the_bottom_fails():
    layout = new_layout()
    with pytest.raises(ValueError, match="OUT does not reach the cell's lowest metal 3"):
        cdac.read_sampler(layout, KIT, fake_sampler(layout, 1.0, out_on_top=True))


def test_sampler_port_off_metal_3_fails():
    layout = new_layout()
    cell = fake_sampler(layout, 1.0)
    pins = cell.shapes(layout.layer(*KIT.PIN_LAYERS["met3"]))
    text = next(shape for shape in pins.each() if shape.is_text() and shape.text.string == "AVDD")
    point = kdb.Point(text.text.x, text.text.y)
    mark = next(shape for shape in pins.each() if not shape.is_text() and shape.bbox().contains(point))
    box = mark.bbox()
    pins.erase(text)
    pins.erase(mark)
    cell.shapes(layout.layer(*KIT.LAYERS["met4"])).insert(box)
    met4_pins = cell.shapes(layout.layer(*KIT.PIN_LAYERS["met4"]))
    met4_pins.insert(box)
    met4_pins.insert(kdb.Text("AVDD", kdb.Trans(box.center().x, box.center().y)))
    with pytest.raises(ValueError, match="metal-3 ports only, not AVDD on met4"):
        cdac.read_sampler(layout, KIT, cell)


@pytest.mark.parametrize("key, value, message", [
    ("cell", "sampler_9p9", "no sampler size 'sampler_9p9'"),
    ("line_width", 0.275, "line_width of 0.275 um cannot hold a via2"),
    ("supply_width", 0.275, "supply_width of 0.275 um cannot hold a via2"),
])
def test_bad_sampler_entry_fails(key, value, message):
    table = cdac.Table(TABLE.array, {**TABLE.sampler, key: value}, TABLE.channel, TABLE.switches, TABLE.groups,
                       TABLE.keys)
    with pytest.raises(SizeTableError, match=message):
        cdac.build(new_layout(), KIT, table)


def test_lines_at_the_via2_limit_draw():
    table = cdac.Table(TABLE.array, {**TABLE.sampler, "line_width": 0.28, "supply_width": 0.28}, TABLE.channel,
                       TABLE.switches, TABLE.groups, TABLE.keys)
    built = cdac.build(new_layout(), KIT, table)
    assert all(line[3] - line[1] == pytest.approx(0.28) for line in built.plan.lines.values())


# ------------------------------------------------------------------------------
# Metal-4 lines
# ------------------------------------------------------------------------------

def line(name, y_low, y_high, x_low, x_high, preferred, width=0.4):
    return cdac.Line(name, width, y_low, y_high, x_low, x_high, preferred)


def test_lines_that_overlap_keep_apart():
    first = line("a", 0, 10, 0, 5, 2.0)
    second = line("b", 5, 20, 0, 5, 2.0)
    cdac.place_lines([first, second], 0.3, 0.01)
    assert abs(first.x - second.x) == pytest.approx(0.7)


def test_lines_apart_in_height_share_an_x():
    first = line("a", 0, 10, 0, 5, 2.0)
    second = line("b", 10.5, 20, 0, 5, 2.0)
    cdac.place_lines([first, second], 0.3, 0.01)
    assert first.x == second.x == 2.0
    third = line("c", 10.2, 20, 0, 5, 2.0)
    cdac.place_lines([line("a", 0, 10, 0, 5, 2.0), third], 0.3, 0.01)
    assert third.x != 2.0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_room_is_placed_first(order):
    narrow = line("narrow", 0, 10, 1.8, 2.2, 2.0)
    wide = line("wide", 0, 10, 0, 5, 2.0)
    lines = [narrow, wide]
    cdac.place_lines([lines[index] for index in order], 0.3, 0.01)
    assert narrow.x == 2.0 and abs(wide.x - 2.0) == pytest.approx(0.7)


def test_line_without_room_fails():
    with pytest.raises(ValueError, match="no room for the metal-4 line b"):
        cdac.place_lines([line("a", 0, 10, 0, 1, 0.5), line("b", 0, 10, 0, 1, 0.5)], 0.3, 0.01)


# ------------------------------------------------------------------------------
# Channel resistance
# ------------------------------------------------------------------------------

def route(wires, drop_x=0.0):
    group = cdac.Group("A", "60A", 30, "VREFP", "switch_30u", 1.0)
    drop = cdac.Line("drop", 1.0, 0.0, 10.0, 0, 0, 0, x=drop_x)
    return cdac.Route(group, (9.5, 10.5), 0.14, wires=wires, drop=drop, drop_bottom=-10.0, via3_cuts=4,
                      out_via2_cuts=10)


def test_one_wire_of_two_units():
    """Drop 20 um of metal 4 at 1 um, a bus of 10 um at 1 um to one wire
    with two units 14 um and 28 um above the bus."""
    parts = cdac.path_resistance(route([(10.0, [24.0, 38.0], 2)]))
    assert parts["drop"] == pytest.approx(0.047 * 20)
    assert parts["bus"] == pytest.approx(0.047 * 10)
    assert parts["wires"] == pytest.approx(0.125 / 0.14 * (14 + 14 / 4))
    assert parts["vias"] == pytest.approx(3.41 * 2 / 4 + 3.41 / 10 + 3.41 / 2 + 3.41 * 2 / 4)


@pytest.mark.parametrize("near, far", [(5.0, 10.0), (10.0, 5.0)])
def test_bus_share_falls_past_each_wire(near, far):
    wires = [(near, [11.0], 1), (far, [11.0], 1), (-5.0, [11.0], 1), (-5.0 - 5.0, [11.0], 1)]
    parts = cdac.path_resistance(route(wires))
    per_um = 0.047
    assert parts["bus"] == pytest.approx(2 * per_um * (5 * (2 / 4) ** 2 + 5 * (1 / 4) ** 2))


def test_route_without_units_fails():
    with pytest.raises(ValueError, match="no units"):
        cdac.path_resistance(route([]))


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def test_build_writes_the_block_and_its_netlist(tmp_path):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    assert build.build_block(KIT, "cdac", cdac, tmp_path) == "sar_cdac"
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / "sar_cdac.gds"))
    assert [layout.cell(index).name for index in layout.each_top_cell()] == ["sar_cdac"]
    text = (tmp_path / "netlist" / "sar_cdac.spice").read_text()
    assert text.startswith("* sar_cdac: written by raptil.build from xschem/sky130/sar_cdac.sch\n")
    for subcircuit in ("sar_cdac", "mim_unit", "bottom_plate_switch", "bootstrap_switch"):
        assert re.search(rf"^\.subckt {subcircuit} ", text, re.MULTILINE), subcircuit


def test_build_refuses_a_second_top_cell(tmp_path):
    class Stray:
        CELL = "sar_cdac"

        @staticmethod
        def draw(layout, kit):
            layout.create_cell("stray")
            return layout.create_cell("sar_cdac")

    with pytest.raises(build.BuildError, match="only top cell must be sar_cdac"):
        build.build_block(KIT, "stray", Stray, tmp_path)


def test_rows_wider_than_the_array_move_the_edge_lines_out():
    """A row over the side's half of the array, as the spacing-cut fault
    makes it, still draws: the supply lines move out past the switches."""
    switches = {**TABLE.switches, "gap": 2.5}
    table = cdac.Table(TABLE.array, TABLE.sampler, TABLE.channel, switches, TABLE.groups, TABLE.keys)
    layout = kdb.Layout()
    layout.dbu = KIT.DBU
    built = cdac.build(layout, KIT, table)
    avss, vrefp = built.pins["AVSS"], built.pins["VREFP"]
    assert vrefp[1] < 0
    side = layout.cell("sar_cdac_side")
    left = min(instance.dbbox().left for instance in side.each_inst())
    assert vrefp[3] + table.switches["gap"] <= left + 1e-6
    ring = round(cdac.tile_frame(KIT, table).ring_x / layout.dbu)
    outside = [polygon for polygon in region(layout, side, KIT.LAYERS["met4"]).each() if polygon.bbox().left < ring]
    assert any(polygon.bbox().right >= ring for polygon in outside)


# ------------------------------------------------------------------------------
# N side drawn apart
# ------------------------------------------------------------------------------

def with_sides(p_lines, n_lines, units='units  = 30'):
    text = with_map(p_lines) + "n_rows = [\n" + "".join(f'    "{line}",\n' for line in n_lines) + "]\n"
    return text.replace('name   = "60A"\nunits  = 30', f'name   = "60A"\n{units}')


def p_unit_to_dummy(lines):
    """The P map with the 60A unit in the dummy's column, top row, moved to
    the dummy key, which keeps that column's wires and their order."""
    column = next(line.index("X") for line in lines if "X" in line)
    assert lines[0][column] == "A"
    return [lines[0][:column] + "X" + lines[0][column + 1:]] + lines[1:]


def test_n_side_drawn_apart_keeps_its_own_units(tmp_path):
    lines = map_lines()
    mirrored = [line[::-1] for line in lines]
    table = cdac.load_table(KIT, write(tmp_path, with_sides(p_unit_to_dummy(lines), mirrored, "units  = [29, 30]")))
    assert Counter(cdac.side_keys(table, "P"))["A"] == 29
    assert Counter(cdac.side_keys(table, "N"))["A"] == 30
    assert Counter(cdac.side_nets(table, "P"))["AVSS"] == 2
    assert Counter(cdac.side_nets(table, "N"))["AVSS"] == 1


def test_n_side_equal_to_the_mirror_changes_nothing(tmp_path):
    lines = map_lines()
    table = cdac.load_table(KIT, write(tmp_path, with_sides(lines, [line[::-1] for line in lines])))
    assert cdac.side_keys(table, "N") == cdac.side_keys(TABLE, "N")


def test_side_counts_must_match_their_own_map(tmp_path):
    lines = map_lines()
    mirrored = [line[::-1] for line in lines]
    with pytest.raises(SizeTableError, match="A has 30 units, not 29"):
        cdac.load_table(KIT, write(tmp_path, with_sides(lines, mirrored, "units  = [29, 30]")))
    with pytest.raises(SizeTableError, match="A has 30 units, not 29"):
        cdac.load_table(KIT, write(tmp_path, with_sides(mirrored[::-1], lines, "units  = [30, 29]")))


def test_n_side_with_other_column_wires_fails(tmp_path):
    lines = map_lines()
    mirrored = [line[::-1] for line in lines]
    swapped_n = swapped(mirrored, (7, 0), (7, 1))
    with pytest.raises(SizeTableError, match="N map column"):
        cdac.load_table(KIT, write(tmp_path, with_sides(lines, swapped_n)))


@pytest.mark.parametrize("units, message", [
    ("units  = [29]", "not \\[P, N\\]"),
    ("units  = [29, 30, 31]", "not \\[P, N\\]"),
    ("units  = [30, 0]", "must be positive"),
    ('units  = [30, "x"]', "N side's units"),
])
def test_garbled_side_units_fail(tmp_path, units, message):
    lines = map_lines()
    with pytest.raises(SizeTableError, match=message):
        cdac.load_table(KIT, write(tmp_path, with_sides(lines, [line[::-1] for line in lines], units)))


def test_map_with_unknown_entry_fails(tmp_path):
    text = with_map(map_lines()) + 'p_rows = ["A"]\n'
    with pytest.raises(SizeTableError, match="\\[map\\] must hold rows"):
        cdac.load_table(KIT, write(tmp_path, text))
