# ------------------------------------------------------------------------------
# latch_pair.py   Common-centroid MOS pair with split sources
# ------------------------------------------------------------------------------

from raptil.layout import Drawing
from raptil.primitives.fingers import Island, draw_row, extend_track, route_row
from raptil.primitives.guard_ring import guard_pair
from raptil.sizes import SizeTableError

KINDS = ("nfet", "pfet")
DEVICE_PORTS = ("D1", "D2", "G1", "G2", "S1", "S2", "B")

BELOW = ("S1", "S2", "D1", "D2")
ABOVE = ("G1", "G2")


# ------------------------------------------------------------------------------
# Size table
# ------------------------------------------------------------------------------

def check_size(size):
    cell = size["cell"]
    if size["kind"] not in KINDS:
        raise SizeTableError(f"{cell}: kind '{size['kind']}' is neither nfet nor pfet")
    if size["fingers"] % 4:
        raise SizeTableError(f"{cell}: {size['fingers']} fingers a device do not split into two-finger "
                             "units placed ABBA; give a multiple of 4")
    return size


def unit_order(fingers):
    """Device of each two-finger unit, left to right: ABBA repeated, so the
    row is common-centroid and its own mirror image."""
    return "ABBA" * (fingers // 4)


def island(device):
    """One two-finger unit: a drain between two sources of its own, which
    the other device cannot share."""
    number = "1" if device == "A" else "2"
    return Island((f"S{number}", f"D{number}", f"S{number}"), (f"G{number}", f"G{number}"))


def size_ports(size):
    ports = list(DEVICE_PORTS)
    if size["kind"] == "pfet":
        ports.append("SUB")
    return ports


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def draw(layout, kit, size):
    check_size(size)
    rule = kit.RULES
    width = size["track_width"]
    drawing = Drawing(layout, kit, size["cell"])

    # one row of units
    row = draw_row(drawing, kit, size["kind"], 0, 0, size["w"], size["l"],
                   [island(device) for device in unit_order(size["fingers"])])
    grow = rule["implant_enclosure_diff"]
    implant = "nsdm" if size["kind"] == "nfet" else "psdm"
    drawing.box(implant, row.left - grow, row.diff_bottom - grow, row.right + grow, row.diff_top + grow)
    tracks = route_row(drawing, kit, row, below=BELOW, above=ABOVE, width=width)

    # Every track spans the row, so the level above can land on it anywhere.
    for side in tracks.values():
        for net, track in side.items():
            track = extend_track(drawing, kit, track, row.left, width)
            side[net] = extend_track(drawing, kit, track, row.right, width)

    middle = (row.left + row.right) / 2
    for side in tracks.values():
        for net, (y, _, _) in side.items():
            drawing.label("met2", net, middle - width / 2, y - width / 2, middle + width / 2, y + width / 2)

    guard_pair(drawing, kit, size["kind"], size["ring_width"])
    drawing.boundary()
    return drawing.cell


# ------------------------------------------------------------------------------
# Schematic of one size
# ------------------------------------------------------------------------------

XSCHEM_CELLS = ("latch_pair_nfet", "latch_pair_pfet")


def size_netlist(kit, size):
    """Subcircuit of one size; a pfet pair's SUB is a bare port."""
    check_size(size)
    lines = [
        f".subckt {size['cell']} {' '.join(size_ports(size))}",
        f"X0 {' '.join(DEVICE_PORTS)} latch_pair_{size['kind']} "
        f"W={size['w']:g} L={size['l']:g} NF={size['fingers']}",
        ".ends",
    ]
    return "\n".join(lines) + "\n"
