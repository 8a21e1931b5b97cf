# ------------------------------------------------------------------------------
# slice.py   The SAR slice drawn whole from its four blocks
# ------------------------------------------------------------------------------

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from raptil.blocks import cdac, comparator, drivers, ref_buffer
from raptil.blocks.cdac import read_entries
from raptil.blocks.comparator import Router, text_label
from raptil.layout import Drawing, snap, snap_up
from raptil.sizes import read_sections, table_path

CELL = "sar_slice"

SECTIONS = {
    "floorplan": {"strip_gap": float, "comparator_floor": float, "column_width": float,
                  "bottom_channel": float, "left_margin": float},
    "routing":   {"vrefp_width": float, "ground_width": float, "bus_width": float, "top_plate_y": float},
}


def load_table(kit, path=None):
    path = Path(path) if path else table_path(kit.NAME, "slice")
    data = read_sections(path, SECTIONS)
    return {name: read_entries(data.get(name), keys, f"{path}: [{name}]") for name, keys in SECTIONS.items()}


def ports(driver_table):
    """Ports in the order of the schematic's pins."""
    selects = [drivers.select_net(side, name) for side in drivers.SIDES for name in driver_table["groups"]]
    return (["VINP", "VINN", "VREF_IN", "IBIAS", "CLK", "OUTP", "OUTN"] + selects + list(drivers.CONTROLS)
            + ["AVDD", "DVDD", "AVSS"])


def inner_nets(driver_table):
    """Nets that benches read inside the slice, labelled in its top cell."""
    gates = [net for side in drivers.SIDES for name in driver_table["groups"]
             for net in drivers.gate_pair(side, name)]
    return ["TOPP", "TOPN", "VREFP"] + gates


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Block:
    cell: object
    pins: dict
    inner: dict
    placed: dict       # block name: (cell, x, y, mirrored) in slice coordinates
    rings: dict        # comparator and strip rings in slice coordinates


def moved(box, dx, dy):
    return (round(box[0] + dx, 6), round(box[1] + dy, 6), round(box[2] + dx, 6), round(box[3] + dy, 6))


def pin_box(pins, name, dx=0.0, dy=0.0):
    metal, *box = pins[name]
    return metal, moved(box, dx, dy)


def middle(box):
    return round((box[0] + box[2]) / 2, 6), round((box[1] + box[3]) / 2, 6)


def bottom_label(layout, kit, cell, name):
    """Pin shape of the lowest label called name in a block's own cell."""
    found = []
    for metal, pin_layer in kit.PIN_LAYERS.items():
        index = layout.find_layer(*pin_layer)
        if index is None:
            continue
        texts = [shape.text for shape in cell.shapes(index).each() if shape.is_text() and shape.text.string == name]
        boxes = [shape.box for shape in cell.shapes(index).each() if shape.is_box()]
        for text in texts:
            point = kdb.Point(text.x, text.y)
            found += [(box.bottom, box) for box in boxes if box.contains(point)]
    if not found:
        raise ValueError(f"{cell.name} has no pin labelled {name}")
    box = min(found, key=lambda item: item[0])[1].to_dtype(layout.dbu)
    return (box.left, box.bottom, box.right, box.top)


def symbol_pins(kit, symbol):
    """(x, y) of every pin of an xschem symbol, by name."""
    path = Path(__file__).resolve().parents[2] / "xschem" / kit.NAME / f"{symbol}.sym"
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["B", "5"] and "name=" in line:
            name = line.split("name=")[1].split()[0].rstrip("}")
            x1, y1, x2, y2 = (float(word) for word in words[2:6])
            found[name] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if not found:
        raise ValueError(f"{path}: no pins")
    return found


def build(layout, kit, table=None):
    table = table or load_table(kit)
    plan = table["floorplan"]
    routing = table["routing"]
    rule = kit.RULES
    grid = kit.GRID

    array = cdac.build(layout, kit)
    sense = comparator.build(layout, kit)
    reference = ref_buffer.build(layout, kit)
    driver_table = drivers.load_table(kit)
    targets = {net: round((box[1] + box[3]) / 2, 6) for net, box in array.pins.items()
               if net.endswith(("_GP", "_GN"))}
    strip = drivers.build(layout, kit, driver_table, targets)

    drawing = Drawing(layout, kit, CELL)
    router = Router(drawing, kit, 0.3)
    wire = router.wire

    # --------------------------------------------------------------------------
    # Placement
    # --------------------------------------------------------------------------

    # The array sits at the origin. The strip's gate pins already lie at the
    # x of the array's, so it only moves down.
    array_box = array.cell.dbbox()
    drawing.place(array.cell, 0, 0)

    strip_box = strip.cell.dbbox()
    strip_dy = snap(array_box.bottom - plan["strip_gap"] - strip_box.top, grid)
    drawing.place(strip.cell, 0, strip_dy)
    strip_top = strip_box.top + strip_dy
    strip_bottom = strip_box.bottom + strip_dy

    # comparator in the cavity, centred between the trunks
    sense_box = sense.cell.dbbox()
    sense_x = snap((array.pins["TOPP"][1] + array.pins["TOPN"][3]) / 2, grid)
    sense_dy = snap(plan["comparator_floor"] - sense_box.bottom, grid)
    drawing.place(sense.cell, sense_x, sense_dy)

    # buffer left of the strip, its bottom level with the strip's
    reference_box = reference.cell.dbbox()
    column_right = strip_box.left
    reference_dx = snap(column_right - plan["column_width"] - reference_box.right, grid)
    reference_dy = snap(strip_bottom - reference_box.bottom, grid)
    drawing.place(reference.cell, reference_dx, reference_dy)

    bottom_edge = snap(strip_bottom - plan["bottom_channel"], grid)
    left_edge = snap(reference_box.left + reference_dx - plan["left_margin"], grid)
    top_edge = snap(reference_box.top + reference_dy, grid)

    def at(block, name):
        offsets = {"array": (0, 0), "strip": (0, strip_dy), "sense": (sense_x, sense_dy),
                   "reference": (reference_dx, reference_dy)}
        pins = {"array": array.pins, "strip": strip.pins, "sense": sense.pins, "reference": reference.pins}
        return pin_box(pins[block], name, *offsets[block])

    inner = {}

    # --------------------------------------------------------------------------
    # Switch gates: strip to array, pin for pin
    # --------------------------------------------------------------------------

    for net in targets:
        _, low = at("strip", net)
        _, high = at("array", net)
        x = middle(high)[0]
        drawing.box("met4", x - wire / 2, low[1], x + wire / 2, high[3])
        inner[net] = ("met4", (x - wire / 2, low[3], x + wire / 2, high[1]))

    # --------------------------------------------------------------------------
    # Comparator: top plates in, AVSS to the trunk's shield
    # --------------------------------------------------------------------------

    # Each top plate already leaves its trunk on metal 3 towards its sampler
    # at top_plate_y. The comparator's feed runs inward from the trunk's
    # line on the same track and rises to the input pin.
    feed_y = routing["top_plate_y"]
    for name, trunk in (("INP", "TOPP"), ("INN", "TOPN")):
        _, pin = at("sense", name)
        _, line = at("array", trunk)
        x = middle(pin)[0]
        line_x = middle(line)[0]
        router.horizontal(trunk, feed_y, x, line_x, layer="met3")
        router.via3(line_x, feed_y)
        router.via3(x, feed_y)
        drawing.box("met4", x - wire / 2, feed_y - wire / 2, x + wire / 2, pin[3])
        inner[trunk] = ("met3", (min(x, line_x), feed_y - wire / 2, max(x, line_x), feed_y + wire / 2))

    # The inner shield of the P trunk is AVSS, and the array's AVSS pin sits
    # on its top end.
    _, ground = at("array", "AVSS")
    _, rail = at("sense", "AVSS")
    shield_x = middle(ground)[0]
    rail_y = middle(rail)[1]
    router.horizontal("AVSS", rail_y, shield_x, middle(rail)[0], layer="met3")
    router.via3(shield_x, rail_y)

    # --------------------------------------------------------------------------
    # Top: controls, inputs and outputs
    # --------------------------------------------------------------------------

    # TRACK and BOOST rise left of the array on metal 4 and cross above it to
    # the samplers' pins. The inner one turns lower, so that the two never
    # cross on one metal.
    array_top = array_box.top
    turns = {"BOOST": snap_up(array_top + 1.5, grid), "TRACK": snap_up(array_top + 1.5 + router.pitch, grid)}
    for name in drivers.CONTROLS:
        _, source = at("strip", drivers.control_output(name))
        _, sink = at("array", name)
        x, y = middle(source)[0], turns[name]
        sink_x = middle(sink)[0]
        router.vertical(name, x, source[1] + wire / 2, y, layer="met4")
        router.horizontal(name, y, x, sink_x, layer="met4")
        router.via3(sink_x, y)
        drawing.box("met3", sink[0], sink[1], sink[2], y + wire / 2)

    # signals up to the top edge on metal 3
    for block, name in (("array", "VINP"), ("array", "VINN"), ("sense", "CLK"), ("sense", "OUTP"),
                        ("sense", "OUTN")):
        _, pin = at(block, name)
        drawing.box("met3", pin[0], pin[1], pin[2], top_edge)

    # --------------------------------------------------------------------------
    # AVDD: metal-5 bus from the buffer's pad to the array and the comparator
    # --------------------------------------------------------------------------

    bus = routing["bus_width"]
    _, pad = at("reference", "AVDD")
    bus_y = snap(middle(pad)[1], grid)
    _, array_avdd = at("array", "AVDD")
    _, sense_avdd = at("sense", "AVDD")
    bus_right = middle(sense_avdd)[0] + bus / 2
    drawing.box("met5", middle(pad)[0] - bus / 2, bus_y - bus / 2, bus_right, bus_y + bus / 2)
    via4 = rule["via4_size"]
    landing = snap_up(via4 + 2 * rule["met4_enclosure_via4"], 2 * grid)

    def via4_at(x, y):
        drawing.centred_box("via4", x, y, via4, via4)
        drawing.centred_box("met4", x, y, landing, landing)

    via4_at(middle(pad)[0], bus_y)

    x = middle(array_avdd)[0]
    drawing.box("met3", array_avdd[0], array_avdd[1], array_avdd[2], bus_y)
    router.via3(x, bus_y)
    via4_at(x, bus_y)

    x = middle(sense_avdd)[0]
    drawing.box("met4", sense_avdd[0], sense_avdd[1], sense_avdd[2], bus_y)
    via4_at(x, bus_y)

    # --------------------------------------------------------------------------
    # VREFP and AVSS between the strip and the array, down the column
    # --------------------------------------------------------------------------

    # Both leave the array's bottom-left pins on metal 4 and turn onto
    # metal 3 in the gap above the strip, VREFP nearer the array, so that
    # AVSS's metal 4 passes over VREFP's metal 3.
    gap_low, gap_high = strip_top, array_box.bottom
    vrefp_y = snap(gap_high - 0.9, grid)
    ground_y = snap(gap_low + 0.6, grid)
    column_left = reference_box.right + reference_dx
    vrefp_x = snap(column_left + 0.5 + routing["vrefp_width"] / 2, grid)
    ground_x = snap(column_right - 0.5 - routing["ground_width"] / 2, grid)
    sense_line_x = snap((vrefp_x + routing["vrefp_width"] / 2 + ground_x - routing["ground_width"] / 2) / 2, grid)

    _, vrefp_pin = at("array", "VREFP")
    x = middle(vrefp_pin)[0]
    drawing.box("met4", vrefp_pin[0], vrefp_y - 0.5, vrefp_pin[2], vrefp_pin[3])
    drawing.box("met3", vrefp_x - routing["vrefp_width"] / 2, vrefp_y - 0.5, vrefp_pin[2], vrefp_y + 0.5)
    drawing.cut_array("via3", vrefp_pin[0], vrefp_y - 0.5, vrefp_pin[2], vrefp_y + 0.5, rule["via3_size"],
                      rule["via3_spacing"], rule["met4_enclosure_via3"])
    _, vrefp_pad = at("reference", "VREFP")
    drawing.box("met3", vrefp_pad[0], vrefp_pad[1], vrefp_x + routing["vrefp_width"] / 2, vrefp_pad[3])
    drawing.box("met3", vrefp_x - routing["vrefp_width"] / 2, vrefp_pad[1], vrefp_x + routing["vrefp_width"] / 2,
                vrefp_y + 0.5)
    inner["VREFP"] = ("met3", (vrefp_x - routing["vrefp_width"] / 2, vrefp_y - 0.5, vrefp_pin[0], vrefp_y + 0.5))

    # array's AVSS at its bottom-left corner
    ground_pin = bottom_label(layout, kit, array.cell, "AVSS")
    drawing.box("met4", ground_pin[0], ground_y - wire / 2, ground_pin[2], ground_pin[3])
    router.via3(0.0, ground_y)
    router.horizontal("AVSS", ground_y, 0.0, ground_x, layer="met3")
    router.via3(ground_x, ground_y)
    ground = routing["ground_width"]
    drawing.box("met4", ground_x - ground / 2, bottom_edge, ground_x + ground / 2, ground_y + wire / 2)

    # buffer's AVSS pad along the bottom channel to the ground pin
    _, ground_pad = at("reference", "AVSS")
    drawing.box("met4", ground_pad[0], bottom_edge, ground_pad[2], ground_pad[3])
    drawing.box("met4", ground_pad[0], bottom_edge, ground_x + ground / 2, bottom_edge + ground)

    # VFB from the buffer's left edge, down the margin and along the channel
    # to VREFP where it leaves the column for the array
    _, feedback = at("reference", "VFB")
    margin_x = snap(left_edge + wire / 2 + 0.3, grid)
    channel_y = snap(bottom_edge + ground + rule["met3_spacing"] + wire, grid)
    y = middle(feedback)[1]
    router.horizontal("VFB", y, margin_x, middle(feedback)[0], layer="met4")
    router.via3(margin_x, y)
    router.vertical("VFB", margin_x, channel_y, y, layer="met3")
    router.horizontal("VFB", channel_y, margin_x, sense_line_x, layer="met2")
    router.via2(margin_x, channel_y)
    router.via2(sense_line_x, channel_y)
    router.vertical("VFB", sense_line_x, channel_y, vrefp_y, layer="met3")

    # DVSS leaves the strip's ring on metal 4 straight down, and meets AVSS
    # only here, in the ground pin at the slice's bottom edge.
    _, dvss = at("strip", "DVSS")
    x = middle(dvss)[0]
    router.via3(x, middle(dvss)[1])
    drawing.box("met4", x - wire / 2, bottom_edge, x + wire / 2, middle(dvss)[1])
    drawing.box("met4", ground_x, bottom_edge, x + wire / 2, bottom_edge + wire)

    # --------------------------------------------------------------------------
    # Pins and inner names
    # --------------------------------------------------------------------------

    pins = {}
    for block, name in (("array", "VINP"), ("array", "VINN"), ("sense", "CLK"), ("sense", "OUTP"),
                        ("sense", "OUTN")):
        _, pin = at(block, name)
        pins[name] = ("met3", (pin[0], top_edge - wire, pin[2], top_edge))
    for name in ("VREF_IN", "IBIAS"):
        _, pin = at("reference", name)
        drawing.box("met4", left_edge, pin[1], pin[2], pin[3])
        pins[name] = ("met4", (left_edge, pin[1], left_edge + wire, pin[3]))
    for name in [drivers.select_net(side, group) for side in drivers.SIDES for group in driver_table["groups"]] \
            + list(drivers.CONTROLS):
        _, pin = at("strip", name)
        drawing.box("met4", pin[0], bottom_edge, pin[2], pin[3])
        pins[name] = ("met4", (pin[0], bottom_edge, pin[2], bottom_edge + wire))
    _, dvdd = at("strip", "DVDD")
    drawing.box("met3", dvdd[0], bottom_edge, dvdd[2], dvdd[3])
    pins["DVDD"] = ("met3", (dvdd[0], bottom_edge, dvdd[2], bottom_edge + wire))
    pins["AVDD"] = ("met4", (pad[0], top_edge - wire, pad[2], top_edge))
    pins["AVSS"] = ("met4", (ground_x - ground / 2, bottom_edge, ground_x + ground / 2, bottom_edge + wire))

    for name in ports(driver_table):
        metal, box = pins[name]
        drawing.label(metal, name, *box)
    for name in inner_nets(driver_table):
        metal, box = inner[name]
        text_label(drawing, metal, name, *middle(box))

    drawing.boundary()
    rings = {
        "comparator": tuple(round(value, 6) for value in moved(sense.rings["n"], sense_x, sense_dy)),
        "strip": tuple(round(value, 6) for value in moved(strip.rings["p"], 0, strip_dy)),
    }
    placed = {"sar_cdac": (0.0, 0.0), "sar_drivers": (0.0, strip_dy), "sar_comparator": (sense_x, sense_dy),
              "ref_buffer": (reference_dx, reference_dy)}
    return Block(drawing.cell, {name: (metal, *box) for name, (metal, box) in pins.items()}, inner, placed, rings)


def draw(layout, kit, table=None):
    return build(layout, kit, table).cell


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def schematic(kit):
    """xschem schematic of the slice: the four blocks by symbol, DVSS joined
    to AVSS and VFB to VREFP."""
    driver_table = drivers.load_table(kit)
    array_table = cdac.load_table(kit)
    names = ports(driver_table)

    array_nets = {net: net for net in cdac.ports(array_table)}
    array_nets.update({"TRACK": "TRACK_G", "BOOST": "BOOST_G"})
    sense_nets = {"INP": "TOPP", "INN": "TOPN", "CLK": "CLK", "OUTP": "OUTP", "OUTN": "OUTN",
                  "AVDD": "AVDD", "AVSS": "AVSS"}
    reference_nets = {"VREF_IN": "VREF_IN", "VFB": "VREFP", "IBIAS": "IBIAS", "AVDD": "AVDD", "AVSS": "AVSS",
                      "VREFP": "VREFP"}
    driver_nets = {net: net for net in drivers.ports(driver_table)}
    driver_nets["DVSS"] = "AVSS"
    blocks = (
        ("XCDAC", "sar_cdac", cdac.ports(array_table), array_nets),
        ("XCMP", "sar_comparator", list(comparator.PORTS), sense_nets),
        ("XBUF", "ref_buffer", list(ref_buffer.PORTS), reference_nets),
        ("XDRV", "sar_drivers", drivers.ports(driver_table), driver_nets),
    )

    lines = [
        "v {xschem version=3.4.7 file_version=1.2", "}", "G {}",
        "K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=X1"', "}",
        "V {}", "S {}", "E {}",
        f"T {{Written by raptil.blocks.slice from the four blocks' ports}} 0 -200 0 0 0.3 0.3 {{}}",
    ]
    for index, name in enumerate(names):
        lines.append(f"C {{iopin.sym}} -600 {index * 40} 0 1 {{name=p{index + 1} lab={name}}}")
    for column, (instance, symbol, block_ports, nets) in enumerate(blocks):
        x = 800 * column
        places = symbol_pins(kit, symbol)
        lines.append(f"C {{{symbol}.sym}} {x} 0 0 0 {{name={instance}}}")
        for index, port in enumerate(block_ports):
            px, py = places[port]
            lines.append(f"C {{lab_pin.sym}} {x + px:g} {py:g} 0 1 "
                         f"{{name=l{column}_{index} sig_type=std_logic lab={nets[port]}}}")
    return "\n".join(lines) + "\n"


def symbol(kit):
    return drivers.port_symbol(ports(drivers.load_table(kit)))


def main(argv=None):
    from raptil.kits import get_kit

    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] in (["schematic"], ["symbol"]):
        kit = get_kit(argv[1] if len(argv) > 1 else "sky130")
        sys.stdout.write((schematic if argv[0] == "schematic" else symbol)(kit))
        return 0
    kit = get_kit(argv[0] if argv else "sky130")
    layout = kdb.Layout()
    layout.dbu = kit.DBU
    try:
        block = build(layout, kit)
    except ValueError as error:
        print(f"slice: {error}", file=sys.stderr)
        return 1
    box = block.cell.dbbox()
    print(f"{CELL}: {box.width():.2f} um x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
