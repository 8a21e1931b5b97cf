# ------------------------------------------------------------------------------
# pair.py   Common-centroid matched MOS pair with end dummies
# ------------------------------------------------------------------------------

from raptil.layout import Drawing, snap_up
from raptil.primitives.fingers import (Island, draw_row, jumper, jumper_pitch, route_row, strap_width,
                                      track_pitch)
from raptil.primitives.guard_ring import guard, label_ring
from raptil.sizes import SizeTableError

KINDS = ("nfet", "pfet")
DEVICE_PORTS = ("D1", "D2", "G1", "G2", "S", "B")


# ------------------------------------------------------------------------------
# Size table
# ------------------------------------------------------------------------------

def check_size(size):
    cell = size["cell"]
    if size["kind"] not in KINDS:
        raise SizeTableError(f"{cell}: kind '{size['kind']}' is neither nfet nor pfet")
    if size["fingers"] % 4:
        raise SizeTableError(f"{cell}: {size['fingers']} fingers a device do not split into two-finger "
                             "units evenly over two rows; give a multiple of 4")
    return size


def unit_orders(fingers):
    """Device of each two-finger unit, left to right, in the lower and the
    upper row. The rows alternate in opposite phase, so the pattern is
    common-centroid and each device has one unit at a row end in each row,
    where the outer source carries one finger instead of two."""
    units = fingers // 2
    lower = "AB" * (units // 2)
    upper = "BA" * (units // 2)
    return lower, upper


def island(order):
    """Contacts and gates of one row. Each unit shares its drain between its
    two fingers and its sources with its neighbours, and a dummy finger with
    every terminal on S closes each end."""
    contacts = ["S", "S"]
    gates = ["S"]
    for device in order:
        number = "1" if device == "A" else "2"
        contacts += [f"D{number}", "S"]
        gates += [f"G{number}", f"G{number}"]
    contacts.append("S")
    gates.append("S")
    return Island(tuple(contacts), tuple(gates))


def size_ports(size):
    ports = list(DEVICE_PORTS)
    if size["kind"] == "pfet":
        ports.append("SUB")
    return ports


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

BELOW = ("D1", "D2", "S")
ABOVE = ("G1", "G2")
TRACK = 0.3


class Flipped:
    """A drawing seen upside down about y = axis, for a row whose gates
    face down."""

    def __init__(self, drawing, axis):
        self.drawing = drawing
        self.cell = drawing.cell
        self.axis = axis

    def box(self, layer, x1, y1, x2, y2):
        self.drawing.box(layer, x1, 2 * self.axis - y2, x2, 2 * self.axis - y1)

    def centred_box(self, layer, x, y, width, height):
        self.drawing.centred_box(layer, x, 2 * self.axis - y, width, height)


def swapped(nets):
    return tuple(net.translate(str.maketrans("12", "21")) for net in nets)


def jumper_order(end):
    """Jumper nets from the row end outwards. The two ends take the devices
    in opposite order, so that each device's jumpers see the same
    neighbours in sum."""
    order = ("G1", "G2", "D1", "D2", "S")
    return order if end == 0 else swapped(order)


def draw(layout, kit, size):
    check_size(size)
    rule = kit.RULES
    drawing = Drawing(layout, kit, size["cell"])
    lower_order, upper_order = unit_orders(size["fingers"])

    # The upper row is the lower row upside down with the devices swapped,
    # gate tracks facing gate tracks. Each drain then has one track next to
    # the row and one next to the source track, and the sources lie outside.
    lower = draw_row(drawing, kit, size["kind"], 0, 0, size["w"], size["l"], [island(lower_order)])
    lower_tracks = route_row(drawing, kit, lower, below=BELOW, above=ABOVE, width=TRACK)
    top_track = max(y for y, _, _ in lower_tracks["above"].values())
    stub_end = rule["via1_size"] / 2 + rule["met1_enclosure_via1_end"]
    clearance = max(track_pitch(kit, TRACK), 2 * stub_end + rule["met1_spacing"])
    axis = snap_up(top_track + clearance / 2, kit.GRID / 2)
    flipped = Flipped(drawing, axis)
    upper = draw_row(flipped, kit, size["kind"], 0, 0, size["w"], size["l"], [island(upper_order)])
    local = route_row(flipped, kit, upper, below=swapped(BELOW), above=swapped(ABOVE), width=TRACK)
    upper_tracks = {side: {net: (round(2 * axis - y, 6), x1, x2) for net, (y, x1, x2) in nets.items()}
                    for side, nets in local.items()}

    # jumpers at both ends, tracks of a net joined across the rows
    step = jumper_pitch(kit)
    first = rule["diff_spacing"] + strap_width(kit) / 2
    side = {net: "below" for net in BELOW} | {net: "above" for net in ABOVE}
    for end, sign, edge in ((0, -1, lower.left), (1, 1, lower.right)):
        for index, net in enumerate(jumper_order(end)):
            x = edge + sign * (first + index * step)
            lower_tracks[side[net]][net], upper_tracks[side[net]][net] = jumper(
                drawing, kit, [lower_tracks[side[net]][net], upper_tracks[side[net]][net]], x, TRACK)

    # Ports sit mid-track on the lower row, so both devices see the same
    # wiring to them.
    middle = (lower.left + lower.right) / 2
    for net, where in side.items():
        y = lower_tracks[where][net][0]
        drawing.label("met2", net, middle - TRACK / 2, y - TRACK / 2, middle + TRACK / 2, y + TRACK / 2)

    boxes = guard(drawing, kit, size["kind"], size["ring_width"])
    if size["kind"] == "pfet":
        label_ring(drawing, "B", boxes["n"], size["ring_width"])
        label_ring(drawing, "SUB", boxes["p"], size["ring_width"])
    else:
        label_ring(drawing, "B", boxes["p"], size["ring_width"])
    drawing.boundary()
    return drawing.cell


# ------------------------------------------------------------------------------
# Schematic of one size
# ------------------------------------------------------------------------------

XSCHEM_CELLS = ("matched_pair_nfet", "matched_pair_pfet")


def size_netlist(kit, size):
    """Subcircuit of one size. The dummies are shorted and left out, and a
    pfet pair's SUB is a bare port."""
    check_size(size)
    lines = [
        f".subckt {size['cell']} {' '.join(size_ports(size))}",
        f"X0 {' '.join(DEVICE_PORTS)} matched_pair_{size['kind']} "
        f"W={size['w']:g} L={size['l']:g} NF={size['fingers']}",
        ".ends",
    ]
    return "\n".join(lines) + "\n"
