# ------------------------------------------------------------------------------
# pair.py   Common-centroid matched MOS pair with end dummies
# ------------------------------------------------------------------------------

from raptil.layout import Drawing
from raptil.primitives.fingers import Island, mirrored_rows
from raptil.primitives.guard_ring import guard_pair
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

BELOW   = ("D1", "S", "D2")
ABOVE   = ("G1", "G2")
JUMPERS = ("G1", "G2", "D1", "S", "D2")
TRACK   = 0.3


def draw(layout, kit, size):
    check_size(size)
    drawing = Drawing(layout, kit, size["cell"])
    lower_order, upper_order = unit_orders(size["fingers"])

    # Each drain has one track next to its row and one next to the source
    # track, which shields the drains from each other.
    lower, _, _, lower_tracks, _ = mirrored_rows(
        drawing, kit, size["kind"], size["w"], size["l"], ([island(lower_order)], [island(upper_order)]),
        BELOW, ABOVE, JUMPERS, TRACK)

    # ports mid-track on the lower row
    middle = (lower.left + lower.right) / 2
    for net, where in [(net, "below") for net in BELOW] + [(net, "above") for net in ABOVE]:
        y = lower_tracks[where][net][0]
        drawing.label("met2", net, middle - TRACK / 2, y - TRACK / 2, middle + TRACK / 2, y + TRACK / 2)

    guard_pair(drawing, kit, size["kind"], size["ring_width"])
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
