# ------------------------------------------------------------------------------
# logic_gate.py   Static CMOS inverter and two-input NOR
# ------------------------------------------------------------------------------

import klayout.db as kdb

from raptil.layout import Drawing, snap, snap_up
from raptil.primitives.clocked_switch import tie_to_ring
from raptil.primitives.fingers import Island, draw_row, extend_track, route_row
from raptil.primitives.guard_ring import extent, ring_around
from raptil.sizes import SizeTableError

# Each function: (inputs, pfet island, nfet island). M is the node between
# the NOR's series pfets.
FUNCTIONS = {
    "inverter": (("A",), Island(("AVDD", "Y"), ("A",)), Island(("AVSS", "Y"), ("A",))),
    "nor2":     (("A", "B"), Island(("AVDD", "M", "Y"), ("A", "B")), Island(("AVSS", "Y", "AVSS"), ("A", "B"))),
}


def finger_island(rail, fingers):
    """An inverter leg of several fingers, rail and output contacts in turn."""
    contacts = tuple(rail if index % 2 == 0 else "Y" for index in range(fingers + 1))
    return Island(contacts, ("A",) * fingers)


def islands(size):
    """Inputs and the two legs' islands of one size."""
    inputs, p_island, n_island = FUNCTIONS[size["function"]]
    if size["function"] == "inverter":
        p_island = finger_island("AVDD", size["p_fingers"])
        n_island = finger_island("AVSS", size["n_fingers"])
    return inputs, p_island, n_island

RAILS = {
    "pfet": "AVDD",
    "nfet": "AVSS",
}


# ------------------------------------------------------------------------------
# Size table
# ------------------------------------------------------------------------------

def check_size(size):
    if size["function"] not in FUNCTIONS:
        raise SizeTableError(f"{size['cell']}: function '{size['function']}' is not one of "
                             f"{', '.join(FUNCTIONS)}")
    size.setdefault("p_fingers", 1)
    size.setdefault("n_fingers", 1)
    for key in ("p_fingers", "n_fingers"):
        if size[key] < 1 or (size["function"] != "inverter" and size[key] != 1):
            raise SizeTableError(f"{size['cell']}: {key} = {size[key]} is not a finger count that "
                                 f"a {size['function']} takes")
    return size


def ports(size):
    inputs, _, _ = FUNCTIONS[size["function"]]
    return list(inputs) + ["Y", "AVDD", "AVSS"]


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def strap_width(kit):
    """Metal-3 strap that holds a via2 with its end enclosure on every side."""
    rule = kit.RULES
    return snap_up(max(rule["met3_width"], rule["via2_size"] + 2 * rule["met3_enclosure_via2"]), 2 * kit.GRID)


def via2_at(drawing, kit, x, y, width):
    """via2 on a metal-2 track with the track's end enclosure around it."""
    rule = kit.RULES
    size = rule["via2_size"]
    drawing.centred_box("via2", x, y, size, size)
    drawing.centred_box("met2", x, y, size + 2 * rule["met2_enclosure_via2_end"], width)


def draw_leg(layout, kit, name, kind, island, w, l, width):
    """One leg's row in its own cell, output track farthest below it."""
    drawing = Drawing(layout, kit, name)
    row = draw_row(drawing, kit, kind, 0, 0, w, l, [island])
    below = [RAILS[kind]] + [net for net in dict.fromkeys(island.contacts) if net not in (RAILS[kind], "Y")] + ["Y"]
    tracks = route_row(drawing, kit, row, below=below, above=list(dict.fromkeys(island.gates)), width=width)
    return drawing, row, tracks


def mirrored(track, dy):
    y, x1, x2 = track
    return (round(dy - y, 6), x1, x2)


def draw(layout, kit, size):
    check_size(size)
    rule = kit.RULES
    cell = size["cell"]
    width = size["track_width"]
    ring_width = size["ring_width"]
    inputs, p_island, n_island = islands(size)

    # pull-up leg in its N-well, AVDD tied to the N+ ring
    pfet, p_row, p_tracks = draw_leg(layout, kit, f"{cell}_pfet", "pfet", p_island, size["p_w"], size["l"], width)
    n_ring = ring_around(pfet, kit, "n", ring_width)
    well = rule["nwell_enclosure_ntap"]
    pfet.box("nwell", n_ring[0] - well, n_ring[1] - well, n_ring[2] + well, n_ring[3] + well)
    tie_to_ring(pfet, kit, p_tracks["below"]["AVDD"], n_ring, ring_width, width)

    # The pull-down leg is mirrored under the well, so that both output
    # tracks face each other and one metal-2 plate joins them.
    nfet, n_row, n_tracks = draw_leg(layout, kit, f"{cell}_nfet", "nfet", n_island, size["n_w"], size["l"], width)
    drawing = Drawing(layout, kit, cell)
    _, p_bottom, _, _ = extent(pfet)
    _, n_bottom, _, _ = extent(nfet)
    dy = snap(p_bottom - rule["nwell_spacing_ndiff"] + n_bottom, kit.GRID)
    drawing.place(pfet.cell, 0, 0)
    drawing.cell.insert(kdb.CellInstArray(nfet.cell.cell_index(), kdb.Trans(kdb.Trans.M0, 0, drawing.dbu(dy))))
    drawing.cell.flatten(-1, True)
    n_tracks = {side: {net: mirrored(track, dy) for net, track in nets.items()} for side, nets in n_tracks.items()}

    # output plate
    p_out, n_out = p_tracks["below"]["Y"], n_tracks["below"]["Y"]
    plate = (min(p_out[1], n_out[1]), n_out[0], max(p_out[2], n_out[2]), p_out[0])
    drawing.box("met2", *plate)

    # Each input's straps sit one metal-3 pitch apart, off the gates to the
    # outside, so two inputs fit beside each other.
    strap = strap_width(kit)
    pitch = snap_up(strap + rule["met3_spacing"], 2 * kit.GRID)
    gates = sorted({net: x for x, net in p_row.gates}.items(), key=lambda item: item[1])
    straps = {}
    if len(gates) == 1:
        straps[gates[0][0]] = gates[0][1]
    else:
        spread = snap_up(max(0.0, (pitch - (gates[-1][1] - gates[0][1])) / 2), kit.GRID)
        straps[gates[0][0]] = gates[0][1] - spread
        straps[gates[-1][0]] = gates[-1][1] + spread
    for net, x in straps.items():
        ends = []
        for tracks in (p_tracks, n_tracks):
            y = extend_track(drawing, kit, tracks["above"][net], x, width)[0]
            via2_at(drawing, kit, x, y, width)
            ends.append(y)
        drawing.box("met3", x - strap / 2, min(ends) - strap / 2, x + strap / 2, max(ends) + strap / 2)

    # substrate ring on AVSS around both legs
    p_ring = ring_around(drawing, kit, "p", ring_width)
    rail = tie_to_ring(drawing, kit, n_tracks["below"]["AVSS"], p_ring, ring_width, width)

    # The output also runs across the cell at the plate's middle, where no
    # other metal 2 lies, so the level above can land on it clear of the
    # input straps.
    plate_y = snap((plate[1] + plate[3]) / 2, kit.GRID)
    drawing.box("met2", p_ring[0] + ring_width / 2, plate_y - width / 2, p_ring[2] - ring_width / 2,
                plate_y + width / 2)

    # ports
    middle = (plate[0] + plate[2]) / 2
    for net, x in straps.items():
        y = n_tracks["above"][net][0]
        drawing.label("met2", net, x - width / 2, y - width / 2, x + width / 2, y + width / 2)
    drawing.label("met2", "Y", middle - width / 2, plate_y - width / 2, middle + width / 2, plate_y + width / 2)
    avdd = p_tracks["below"]["AVDD"][0]
    drawing.label("met2", "AVDD", middle - width / 2, avdd - width / 2, middle + width / 2, avdd + width / 2)
    drawing.label("met2", "AVSS", middle - width / 2, rail[0] - width / 2, middle + width / 2, rail[0] + width / 2)
    drawing.boundary()
    return drawing.cell


# ------------------------------------------------------------------------------
# Schematic of one size
# ------------------------------------------------------------------------------

XSCHEM_CELLS = ("inverter", "nor2")


def size_netlist(kit, size):
    check_size(size)
    lines = [
        f".subckt {size['cell']} {' '.join(ports(size))}",
        f"X0 {' '.join(ports(size))} {size['function']} WP={size['p_w'] * size['p_fingers']:g} "
        f"WN={size['n_w'] * size['n_fingers']:g} L={size['l']:g}",
        ".ends",
    ]
    return "\n".join(lines) + "\n"
