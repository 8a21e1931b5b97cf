# ------------------------------------------------------------------------------
# switch.py   Bottom-plate switch with separate reference and ground legs
# ------------------------------------------------------------------------------

import klayout.db as kdb

from raptil.layout import Drawing, snap
from raptil.primitives.fingers import Island, draw_row, route_row
from raptil.primitives.guard_ring import extent, ring_around
from raptil.sizes import SizeTableError

PORTS = ("OUT", "GP", "GN", "VREFP", "VREFN")

# Leg of each MOS kind: (gate, rail)
LEGS = {
    "pfet": ("GP", "VREFP"),
    "nfet": ("GN", "VREFN"),
}


# ------------------------------------------------------------------------------
# Size table
# ------------------------------------------------------------------------------

def check_size(size):
    cell = size["cell"]
    for key in ("p_fingers", "n_fingers"):
        if size[key] % 2:
            raise SizeTableError(f"{cell}: {key} = {size[key]} is odd, so a row would end on a drain; "
                                 "give an even count so that both outer contacts are sources")
    return size


def island(fingers, gate, rail):
    """Contacts and gates of one leg's row. The active fingers alternate
    drain and source from a source at each end, and a dummy finger with
    every terminal on the rail closes each end."""
    contacts = [rail, rail]
    gates = [rail]
    for index in range(fingers):
        contacts.append("OUT" if index % 2 == 0 else rail)
        gates.append(gate)
    contacts.append(rail)
    gates.append(rail)
    return Island(tuple(contacts), tuple(gates))


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def draw_leg(layout, kit, name, kind, w, l, fingers, track_width):
    """One leg's row in its own cell, with the drains' track farthest below
    the row. The dummies' gates are tied to the rail on li."""
    gate, rail = LEGS[kind]
    drawing = Drawing(layout, kit, name)
    row = draw_row(drawing, kit, kind, 0, 0, w, l, [island(fingers, gate, rail)])
    tracks = route_row(drawing, kit, row, below=[rail, "OUT"], above=[gate], width=track_width)
    return drawing, row, tracks


def tie_to_ring(drawing, kit, track, ring, ring_width, track_width):
    """Run a track left to the ring's left side and land it there with a
    via1 on the ring's metal 1. The via sits off the ring's middle where
    that keeps the track's end enclosure inside the ring's outer edge."""
    rule = kit.RULES
    via = rule["via1_size"]
    end = rule["met2_enclosure_via1_end"]
    offset = snap(max(ring_width / 2, via / 2 + end), kit.GRID)
    y, x1, x2 = track
    x = ring[0] + offset
    drawing.box("met2", x - via / 2 - end, y - track_width / 2, min(x2, x1 + track_width), y + track_width / 2)
    drawing.centred_box("via1", x, y, via, via)


def label_track(drawing, name, track, width, x=None):
    y, x1, x2 = track
    x = (x1 + x2) / 2 if x is None else x
    drawing.label("met2", name, x - width / 2, y - width / 2, x + width / 2, y + width / 2)


def moved(track, dx, dy):
    """A track of the mirrored nfet cell, in the top cell."""
    y, x1, x2 = track
    return (round(dy - y, 6), round(x1 + dx, 6), round(x2 + dx, 6))


def draw(layout, kit, size):
    check_size(size)
    rule = kit.RULES
    cell = size["cell"]
    ring_width = size["ring_width"]
    track_width = size["track_width"]

    # reference leg in its N-well with the N+ body ring on VREFP
    pfet, _, p_tracks = draw_leg(layout, kit, f"{cell}_pfet", "pfet", size["p_w"], size["l"],
                                 size["p_fingers"], track_width)
    n_ring = ring_around(pfet, kit, "n", ring_width)
    well = rule["nwell_enclosure_ntap"]
    pfet.box("nwell", n_ring[0] - well, n_ring[1] - well, n_ring[2] + well, n_ring[3] + well)
    tie_to_ring(pfet, kit, p_tracks["below"]["VREFP"], n_ring, ring_width, track_width)

    # ground leg
    nfet, _, n_tracks = draw_leg(layout, kit, f"{cell}_nfet", "nfet", size["n_w"], size["l"],
                                 size["n_fingers"], track_width)

    # The ground leg is mirrored under the well, so that both drain tracks
    # face each other across the gap and one metal-2 plate joins them.
    drawing = Drawing(layout, kit, cell)
    p_left, p_bottom, p_right, _ = extent(pfet)
    n_left, n_bottom, n_right, _ = extent(nfet)
    dx = snap((p_left + p_right) / 2 - (n_left + n_right) / 2, kit.GRID)
    dy = snap(p_bottom - rule["nwell_spacing_ndiff"] + n_bottom, kit.GRID)
    drawing.place(pfet.cell, 0, 0)
    drawing.cell.insert(kdb.CellInstArray(nfet.cell.cell_index(),
                                          kdb.Trans(kdb.Trans.M0, drawing.dbu(dx), drawing.dbu(dy))))
    drawing.cell.flatten(-1, True)
    n_tracks = {side: {net: moved(track, dx, dy) for net, track in nets.items()}
                for side, nets in n_tracks.items()}

    # drain plate
    p_out = p_tracks["below"]["OUT"]
    n_out = n_tracks["below"]["OUT"]
    plate_left, plate_right = min(p_out[1], n_out[1]), max(p_out[2], n_out[2])
    drawing.box("met2", plate_left, n_out[0], plate_right, p_out[0])

    # substrate ring on VREFN around both legs
    p_ring = ring_around(drawing, kit, "p", ring_width)
    tie_to_ring(drawing, kit, n_tracks["below"]["VREFN"], p_ring, ring_width, track_width)

    # ports
    plate_middle = (plate_left + plate_right) / 2
    label_track(drawing, "OUT", ((n_out[0] + p_out[0]) / 2, plate_left, plate_right), track_width)
    label_track(drawing, "GP", p_tracks["above"]["GP"], track_width)
    label_track(drawing, "GN", n_tracks["above"]["GN"], track_width)
    label_track(drawing, "VREFP", p_tracks["below"]["VREFP"], track_width, plate_middle)
    label_track(drawing, "VREFN", n_tracks["below"]["VREFN"], track_width, plate_middle)
    drawing.boundary()
    return drawing.cell


# ------------------------------------------------------------------------------
# Schematic of one size
# ------------------------------------------------------------------------------

XSCHEM_CELLS = ("bottom_plate_switch",)


def size_netlist(kit, size):
    """Subcircuit of one size; the dummies are shorted and left out."""
    check_size(size)
    lines = [
        f".subckt {size['cell']} {' '.join(PORTS)}",
        f"X0 {' '.join(PORTS)} bottom_plate_switch WP={size['p_w']:g} NFP={size['p_fingers']} "
        f"WN={size['n_w']:g} NFN={size['n_fingers']} L={size['l']:g}",
        ".ends",
    ]
    return "\n".join(lines) + "\n"
