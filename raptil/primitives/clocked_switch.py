# ------------------------------------------------------------------------------
# clocked_switch.py   MOS switches on one gate, sources tied to the body
# ------------------------------------------------------------------------------

from raptil.layout import Drawing
from raptil.primitives.fingers import Island, draw_row, extend_track, route_row
from raptil.primitives.guard_ring import guard, label_ring
from raptil.sizes import SizeTableError

KINDS = ("nfet", "pfet")


# ------------------------------------------------------------------------------
# Size table
# ------------------------------------------------------------------------------

def check_size(size):
    cell = size["cell"]
    if size["kind"] not in KINDS:
        raise SizeTableError(f"{cell}: kind '{size['kind']}' is neither nfet nor pfet")
    if size["fingers"] == 1:
        if size["drains"] % 2:
            raise SizeTableError(f"{cell}: single-finger switches share a source in twos; "
                                 f"{size['drains']} drains do not pair up")
    elif size["fingers"] % 2:
        raise SizeTableError(f"{cell}: {size['fingers']} fingers would end a switch on its drain; "
                             "give 1 or an even count")
    return size


def drain_names(size):
    return [f"D{index + 1}" for index in range(size["drains"])]


def islands(size):
    """Single-finger switches in twos around a shared source, wider ones an
    island each with sources at both ends."""
    drains = drain_names(size)
    if size["fingers"] == 1:
        return [Island((drains[index], "S", drains[index + 1]), ("G", "G")) for index in range(0, len(drains), 2)]
    found = []
    for drain in drains:
        contacts = ["S"]
        for index in range(size["fingers"]):
            contacts.append(drain if index % 2 == 0 else "S")
        found.append(Island(tuple(contacts), ("G",) * size["fingers"]))
    return found


def track_order(size):
    """Drain tracks nearest first. The right half of the row takes the left
    half's order mirrored, so that D1 and the last drain sit at one height."""
    drains = drain_names(size)
    half = len(drains) // 2
    order = []
    for left, right in zip(drains[:half], reversed(drains[half:])):
        order += [left, right]
    if len(drains) % 2:
        order.append(drains[half])
    return order


def ports(size):
    names = drain_names(size) + ["G", "S"]
    if size["kind"] == "pfet":
        names.append("SUB")
    return names


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def tie_to_ring(drawing, kit, track, ring, ring_width, width):
    """Run a track out over both sides of a ring and land it on each with a
    via1, which keeps the cell its own mirror image."""
    rule = kit.RULES
    via = rule["via1_size"]
    y = track[0]
    for x in (ring[0] + ring_width / 2, ring[2] - ring_width / 2):
        track = extend_track(drawing, kit, track, x, width)
        drawing.centred_box("via1", x, y, via, via)
    return track


def draw(layout, kit, size):
    check_size(size)
    rule = kit.RULES
    width = size["track_width"]
    ring_width = size["ring_width"]
    drawing = Drawing(layout, kit, size["cell"])

    row = draw_row(drawing, kit, size["kind"], 0, 0, size["w"], size["l"], islands(size))
    grow = rule["implant_enclosure_diff"]
    implant = "nsdm" if size["kind"] == "nfet" else "psdm"
    drawing.box(implant, row.left - grow, row.diff_bottom - grow, row.right + grow, row.diff_top + grow)
    tracks = route_row(drawing, kit, row, below=["S"] + track_order(size), above=["G"], width=width)

    # Drain and gate tracks span the row, so the level above can land on
    # them anywhere.
    for side in tracks.values():
        for net, track in side.items():
            if net != "S":
                track = extend_track(drawing, kit, track, row.left, width)
                side[net] = extend_track(drawing, kit, track, row.right, width)

    # rings, with the source tied to the body ring
    boxes = guard(drawing, kit, size["kind"], ring_width)
    body = boxes["n"] if size["kind"] == "pfet" else boxes["p"]
    source = tie_to_ring(drawing, kit, tracks["below"]["S"], body, ring_width, width)

    middle = (row.left + row.right) / 2
    for side in tracks.values():
        for net, (y, _, _) in side.items():
            if net != "S":
                drawing.label("met2", net, middle - width / 2, y - width / 2, middle + width / 2, y + width / 2)
    drawing.label("met2", "S", middle - width / 2, source[0] - width / 2, middle + width / 2, source[0] + width / 2)
    if size["kind"] == "pfet":
        label_ring(drawing, "SUB", boxes["p"], ring_width)
    drawing.boundary()
    return drawing.cell


# ------------------------------------------------------------------------------
# Schematic of one size
# ------------------------------------------------------------------------------

XSCHEM_CELLS = ("clocked_switch_nfet", "clocked_switch_pfet")


def size_netlist(kit, size):
    """Subcircuit of one size: one switch cell a drain, each with its source
    on S, which is also the body."""
    check_size(size)
    lines = [f".subckt {size['cell']} {' '.join(ports(size))}"]
    for index, drain in enumerate(drain_names(size)):
        lines.append(f"X{index} {drain} G S S clocked_switch_{size['kind']} "
                     f"W={size['w']:g} L={size['l']:g} NF={size['fingers']}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
