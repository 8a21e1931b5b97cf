# ------------------------------------------------------------------------------
# fingers.py   Multi-finger MOS rows and their metal-2 tracks
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

from raptil.layout import cut_count, snap, snap_up

IMPLANTS = {
    "nfet": "nsdm",
    "pfet": "psdm",
}


@dataclass(frozen=True)
class Island:
    """One diffusion strip: contact nets from left to right, and the gate net
    of each finger between them."""
    contacts: tuple
    gates: tuple

    def __post_init__(self):
        if len(self.contacts) != len(self.gates) + 1 or not self.gates:
            raise ValueError(f"an island of {len(self.gates)} gates needs {len(self.gates) + 1} contacts, "
                             f"not {len(self.contacts)}")


@dataclass
class Row:
    kind: str
    w: float
    l: float
    pitch: float
    diff_bottom: float
    diff_top: float
    gate_y: float
    left: float
    right: float
    contacts: list = field(default_factory=list)   # (x, net)
    gates: list = field(default_factory=list)      # (x, net)
    tied: list = field(default_factory=list)       # (x, net) of end gates tied on li
    strap_top: float = 0.0
    stub_top: float = 0.0
    strap: float = 0.0


# ------------------------------------------------------------------------------
# Pitches
# ------------------------------------------------------------------------------

def strap_width(kit):
    """Metal-1 strap that lands a via1 with its side enclosure."""
    rule = kit.RULES
    return snap_up(rule["via1_size"] + 2 * rule["met1_enclosure_via1"], 2 * kit.GRID)


def poly_pad_half(kit, l):
    rule = kit.RULES
    return max(l / 2, rule["licon_size"] / 2 + rule["poly_enclosure_licon"])


def finger_pitch(kit, l):
    """Gate-to-gate pitch of a row, set by the contact between gates, the
    gate pads above them and the metal-1 straps."""
    rule = kit.RULES
    contact = l + rule["licon_size"] + 2 * rule["licon_spacing_gate"]
    pads = 2 * poly_pad_half(kit, l) + rule["poly_spacing"]
    straps = strap_width(kit) + rule["met1_spacing"]
    gate_li = rule["li_width"] + rule["li_spacing"]
    gate_mcon = rule["mcon_size"] + rule["mcon_spacing"]
    return snap_up(max(contact, pads, straps, gate_li, gate_mcon), 2 * kit.GRID)


def island_width(kit, island, l, pitch):
    """Diffusion length of an island along the row."""
    return len(island.gates) * pitch + end_extension(kit, l, pitch) * 2 - (pitch - l)


def end_extension(kit, l, pitch):
    """Diffusion beyond the outer gate edge of an island."""
    rule = kit.RULES
    half_contact = (pitch - l) / 2 + rule["licon_size"] / 2 + rule["diff_enclosure_licon_end"]
    return snap_up(max(rule["diff_extension_poly"], half_contact), kit.GRID)


# ------------------------------------------------------------------------------
# Row
# ------------------------------------------------------------------------------

def draw_row(drawing, kit, kind, x, y, w, l, islands):
    """A row of islands on one y, fingers vertical, gate pads above the
    diffusion and source and drain straps on metal 1 that the caller runs
    down to its tracks. x is the row's left diffusion edge and y the middle
    of its diffusion. The well of a pfet row is the caller's."""
    if kind not in IMPLANTS:
        raise ValueError(f"unknown MOS kind '{kind}', known kinds: {', '.join(IMPLANTS)}")
    rule = kit.RULES
    grid = kit.GRID
    cell = drawing.cell.name
    if w < rule["gate_diff_width"]:
        raise ValueError(f"{cell}: W {w} um is below the {rule['gate_diff_width']} um gate width rule")
    if l < rule["poly_width"]:
        raise ValueError(f"{cell}: L {l} um is below the {rule['poly_width']} um poly width rule")

    pitch = finger_pitch(kit, l)
    extension = end_extension(kit, l, pitch)
    licon = rule["licon_size"]
    mcon = rule["mcon_size"]
    strap = strap_width(kit)
    diff_bottom, diff_top = y - w / 2, y + w / 2

    # Contact columns: licon, li and mcon share one height in every column.
    cut_bottom, cut_top = _cut_span(kit, diff_bottom, diff_top)
    li_bottom = cut_bottom - rule["li_enclosure_licon_end"]
    li_top = cut_top + rule["li_enclosure_licon_end"]
    mcon_rows = _mcon_rows(kit, li_bottom, li_top)
    met1_top = mcon_rows[-1] + mcon + rule["met1_enclosure_mcon_end"]

    licon_to_diff = rule["poly_licon_spacing_pdiff" if kind == "pfet" else "poly_licon_spacing_diff"]
    gate_y = snap_up(max(
        diff_top + licon_to_diff + licon / 2,
        diff_top + rule["poly_spacing_diff"] + rule["poly_enclosure_licon_end"] + licon / 2,
        li_top + rule["li_spacing"] + rule["li_enclosure_licon_end"] + licon / 2,
        met1_top + rule["met1_spacing"] + rule["met1_enclosure_mcon_end"] + mcon / 2,
        cut_top + rule["npc_spacing_diff_licon"] + rule["npc_enclosure_licon"] + licon / 2,
    ), grid)

    row = Row(kind=kind, w=w, l=l, pitch=pitch, diff_bottom=diff_bottom, diff_top=diff_top,
              gate_y=gate_y, left=x, right=x)
    ties = []
    island_x = x
    for island in islands:
        length = island_width(kit, island, l, pitch)
        drawing.box("diff", island_x, diff_bottom, island_x + length, diff_top)
        grow = rule["implant_enclosure_diff"]
        drawing.box(IMPLANTS[kind], island_x - grow, diff_bottom - grow,
                    island_x + length + grow, diff_top + grow)

        first_gate = island_x + extension + l / 2
        gates = [(snap(first_gate + index * pitch, grid), net) for index, net in enumerate(island.gates)]
        contacts = [(snap(first_gate - pitch / 2 + index * pitch, grid), net)
                    for index, net in enumerate(island.contacts)]
        row.gates += gates
        row.contacts += contacts
        for gate, contact in ((gates[0], contacts[0]), (gates[-1], contacts[-1])):
            if gate[1] == contact[1] and gate not in row.tied:
                row.tied.append(gate)
                ties.append((gate[0], contact[0]))
        island_x = snap(island_x + length + rule["diff_spacing"], grid)
    row.right = island_x - rule["diff_spacing"]

    # source and drain columns
    for column_x, _ in row.contacts:
        for cut_y in _steps(cut_bottom, cut_top, licon, rule["licon_spacing"]):
            drawing.box("licon", column_x - licon / 2, cut_y, column_x + licon / 2, cut_y + licon)
        drawing.box("li", column_x - licon / 2, li_bottom, column_x + licon / 2, li_top)
        for mcon_y in mcon_rows:
            drawing.box("mcon", column_x - mcon / 2, mcon_y, column_x + mcon / 2, mcon_y + mcon)

    # gates and their pads
    pad_half = poly_pad_half(kit, l)
    poly_top = gate_y + licon / 2 + rule["poly_enclosure_licon_end"]
    li_pad = licon / 2 + rule["li_enclosure_licon_end"]
    for gate_x, net in row.gates:
        drawing.box("poly", gate_x - l / 2, diff_bottom - rule["poly_extension_diff"], gate_x + l / 2, poly_top)
        drawing.box("poly", gate_x - pad_half, gate_y - licon / 2 - rule["poly_enclosure_licon_end"],
                    gate_x + pad_half, poly_top)
        drawing.centred_box("licon", gate_x, gate_y, licon, licon)
        drawing.box("li", gate_x - licon / 2, gate_y - li_pad, gate_x + licon / 2, gate_y + li_pad)
        if (gate_x, net) not in row.tied:
            drawing.centred_box("mcon", gate_x, gate_y, mcon, mcon)
    # An end gate on the same net as the outer contact, as a dummy's is,
    # joins that contact on li and gets no track.
    for gate_x, contact_x in ties:
        drawing.box("li", min(gate_x, contact_x) - licon / 2, gate_y - li_pad,
                    max(gate_x, contact_x) + licon / 2, gate_y + li_pad)
        drawing.box("li", contact_x - licon / 2, li_top - licon, contact_x + licon / 2, gate_y)

    npc = max(licon + 2 * rule["npc_enclosure_licon"], rule["npc_width"])
    gate_xs = [gate_x for gate_x, _ in row.gates]
    drawing.box("npc", min(gate_xs) - npc / 2, gate_y - npc / 2, max(gate_xs) + npc / 2, gate_y + npc / 2)

    row.strap_top = met1_top
    row.stub_top = gate_y - mcon / 2 - rule["met1_enclosure_mcon_end"]
    row.strap = strap
    return row


def _cut_span(kit, bottom, top):
    rule = kit.RULES
    licon = rule["licon_size"]
    rows = cut_count(top - bottom - 2 * rule["diff_enclosure_licon"], licon, rule["licon_spacing"])
    if rows < 1:
        raise ValueError(f"no room for a licon across a {top - bottom:.3f} um diffusion")
    span = rows * (licon + rule["licon_spacing"]) - rule["licon_spacing"]
    start = snap((bottom + top) / 2 - span / 2, kit.GRID)
    return start, start + span


def _mcon_rows(kit, li_bottom, li_top):
    rule = kit.RULES
    mcon = rule["mcon_size"]
    rows = cut_count(li_top - li_bottom, mcon, rule["mcon_spacing"])
    span = rows * (mcon + rule["mcon_spacing"]) - rule["mcon_spacing"]
    start = snap((li_bottom + li_top) / 2 - span / 2, kit.GRID)
    return [round(start + index * (mcon + rule["mcon_spacing"]), 6) for index in range(rows)]


def _steps(start, stop, size, spacing):
    positions = []
    position = start
    while position + size <= stop + 1e-9:
        positions.append(round(position, 6))
        position += size + spacing
    return positions


# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

def track_pitch(kit, width):
    return snap_up(width + kit.RULES["met2_spacing"], 2 * kit.GRID)


def route_row(drawing, kit, row, below, above, width=0.3, gap=0.3):
    """Metal-2 tracks below the row for its contacts and above it for its
    gates, nearest net first in each list. Each contact strap runs down on
    metal 1 to its net's track and each gate stub runs up, both landing
    with a via1. Returns {net: (y, x1, x2)} for each side."""
    rule = kit.RULES
    via = rule["via1_size"]
    if width < via + 2 * rule["met2_enclosure_via1"]:
        raise ValueError(f"{drawing.cell.name}: a {width} um track cannot land a via1")
    pitch = track_pitch(kit, width)
    strap = row.strap
    end = rule["met2_enclosure_via1_end"]

    routed_gates = [gate for gate in row.gates if gate not in row.tied]
    contact_nets = {net for _, net in row.contacts}
    gate_nets = {net for _, net in routed_gates}
    missing = (contact_nets - set(below)) | (gate_nets - set(above))
    if missing:
        raise ValueError(f"{drawing.cell.name}: no track for {', '.join(sorted(missing))}")

    lower = {}
    first_below = snap(row.diff_bottom - rule["poly_extension_diff"] - gap - width / 2, kit.GRID)
    for index, net in enumerate(below):
        lower[net] = snap(first_below - index * pitch, kit.GRID)
    upper = {}
    first_above = snap_up(row.gate_y + gap + width / 2, kit.GRID)
    for index, net in enumerate(above):
        upper[net] = snap(first_above + index * pitch, kit.GRID)

    spans = {}
    for column_x, net in row.contacts:
        track = lower[net]
        drawing.box("met1", column_x - strap / 2, track - via / 2 - rule["met1_enclosure_via1_end"],
                    column_x + strap / 2, row.strap_top)
        drawing.centred_box("via1", column_x, track, via, via)
        spans.setdefault(("below", net), []).append(column_x)
    for gate_x, net in routed_gates:
        track = upper[net]
        drawing.box("met1", gate_x - strap / 2, row.stub_top,
                    gate_x + strap / 2, track + via / 2 + rule["met1_enclosure_via1_end"])
        drawing.centred_box("via1", gate_x, track, via, via)
        spans.setdefault(("above", net), []).append(gate_x)

    tracks = {"below": {}, "above": {}}
    for (side, net), xs in spans.items():
        y = lower[net] if side == "below" else upper[net]
        x1 = min(xs) - via / 2 - end
        x2 = max(xs) + via / 2 + end
        drawing.box("met2", x1, y - width / 2, x2, y + width / 2)
        tracks[side][net] = (y, x1, x2)
    return tracks


def lower_track_depth(kit, count, width=0.3, gap=0.3):
    """Distance from a row's diffusion bottom down to the lower edge of the
    last of count tracks that route_row puts below it."""
    return kit.RULES["poly_extension_diff"] + gap + width + (count - 1) * track_pitch(kit, width)


def extend_track(drawing, kit, track, x, width=0.3):
    """Run a metal-2 track given as (y, x1, x2) out so that it can land a
    via1 at x. Returns the track as extended."""
    rule = kit.RULES
    y, x1, x2 = track
    reach = rule["via1_size"] / 2 + rule["met2_enclosure_via1_end"]
    x1, x2 = min(x1, x - reach), max(x2, x + reach)
    drawing.box("met2", x1, y - width / 2, x2, y + width / 2)
    return y, x1, x2


def jumper(drawing, kit, tracks, x, width=0.3):
    """Metal-1 jumper at x joining metal-2 tracks of one net, each run out
    to it. Returns the tracks as extended."""
    rule = kit.RULES
    via = rule["via1_size"]
    extended = []
    for track in tracks:
        extended.append(extend_track(drawing, kit, track, x, width))
        drawing.centred_box("via1", x, track[0], via, via)
    grow = via / 2 + rule["met1_enclosure_via1_end"]
    ys = [track[0] for track in tracks]
    strap = strap_width(kit)
    drawing.box("met1", x - strap / 2, min(ys) - grow, x + strap / 2, max(ys) + grow)
    return extended


def jumper_pitch(kit):
    return snap_up(strap_width(kit) + kit.RULES["met1_spacing"], 2 * kit.GRID)


# ------------------------------------------------------------------------------
# Mirrored rows
# ------------------------------------------------------------------------------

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
    """Nets of one device given as those of the other."""
    return tuple(net.translate(str.maketrans("12", "21")) for net in nets)


def mirrored_rows(drawing, kit, kind, w, l, islands, below, above, order, width=0.3):
    """Two rows of one device pair, the upper one the lower one upside down
    with the devices swapped, so that gate tracks face gate tracks and each
    device's tracks lie as the other's do. islands gives the lower and the
    upper row's islands, each in lower-row terms. Every net's tracks are
    joined by a metal-1 jumper at each row end, nets in order from the row
    end outwards at the left end and swapped at the right, so that each
    device's jumpers see the same neighbours in sum. Returns both rows, the
    axis of the upper one, and the tracks of each row by side and net."""
    rule = kit.RULES
    lower = draw_row(drawing, kit, kind, 0, 0, w, l, islands[0])
    lower_tracks = route_row(drawing, kit, lower, below=below, above=above, width=width)
    top_track = max(y for y, _, _ in lower_tracks["above"].values())
    stub_end = rule["via1_size"] / 2 + rule["met1_enclosure_via1_end"]
    clearance = max(track_pitch(kit, width), 2 * stub_end + rule["met1_spacing"])
    axis = snap_up(top_track + clearance / 2, kit.GRID / 2)

    flipped = Flipped(drawing, axis)
    upper = draw_row(flipped, kit, kind, 0, 0, w, l, islands[1])
    local = route_row(flipped, kit, upper, below=swapped(below), above=swapped(above), width=width)
    upper_tracks = {side: {net: (round(2 * axis - y, 6), x1, x2) for net, (y, x1, x2) in nets.items()}
                    for side, nets in local.items()}

    # jumpers, one per net at each end
    step = jumper_pitch(kit)
    first = rule["diff_spacing"] + strap_width(kit) / 2
    side = {net: "below" for net in below} | {net: "above" for net in above}
    for nets, sign, edge in ((order, -1, lower.left), (swapped(order), 1, lower.right)):
        for index, net in enumerate(nets):
            x = edge + sign * (first + index * step)
            lower_tracks[side[net]][net], upper_tracks[side[net]][net] = jumper(
                drawing, kit, [lower_tracks[side[net]][net], upper_tracks[side[net]][net]], x, width)
    return lower, upper, axis, lower_tracks, upper_tracks
