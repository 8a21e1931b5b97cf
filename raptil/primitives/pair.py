# ------------------------------------------------------------------------------
# pair.py   Common-centroid matched MOS pair with end dummies
# ------------------------------------------------------------------------------

from raptil.layout import Drawing
from raptil.primitives.fingers import Island, draw_row, join_tracks, route_row, strap_width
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
        raise SizeTableError(f"{cell}: {size['fingers']} fingers a device do not make whole ABBA groups "
                             "of two-finger units; give a multiple of 4")
    return size


def unit_order(fingers):
    """Device of each two-finger unit from left to right, ABBA repeated."""
    return "ABBA" * (fingers // 4)


def island(fingers):
    """Contacts and gates of the pair's diffusion. Each unit shares its
    drain between its two fingers and its sources with its neighbours, and
    a dummy finger with every terminal on S closes each end."""
    contacts = ["S", "S"]
    gates = ["S"]
    for device in unit_order(fingers):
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

def draw(layout, kit, size):
    check_size(size)
    rule = kit.RULES
    drawing = Drawing(layout, kit, size["cell"])
    row = draw_row(drawing, kit, size["kind"], 0, 0, size["w"], size["l"], [island(size["fingers"])])
    tracks = route_row(drawing, kit, row, below=["S", "D1", "D2"], above=["G1", "G2", "S"])

    # The dummies' gates reach S through a jumper past the left end.
    jumper_x = row.left - rule["diff_spacing"] - strap_width(kit) / 2
    join_tracks(drawing, kit, tracks, "S", jumper_x)

    # Ports sit mid-track, so both devices see the same wiring to them.
    middle = (row.left + row.right) / 2
    width = 0.3
    for side, nets in (("below", ("S", "D1", "D2")), ("above", ("G1", "G2"))):
        for net in nets:
            y = tracks[side][net][0]
            drawing.label("met2", net, middle - width / 2, y - width / 2, middle + width / 2, y + width / 2)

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
