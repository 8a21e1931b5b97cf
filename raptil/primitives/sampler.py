# ------------------------------------------------------------------------------
# sampler.py   Bootstrapped sampling switch with its boost capacitor
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from raptil.layout import Drawing, snap, snap_down, snap_up
from raptil.primitives.fingers import Island, draw_row, extend_track, lower_track_depth, route_row, track_pitch
from raptil.primitives.guard_ring import extent, ring_around
from raptil.primitives.mim_tile import tile_geometry
from raptil.sizes import SizeTableError

PORTS = ("IN", "OUT", "BOOST", "BOOST_B", "TRACK_B", "AVDD", "AVSS")
INNER_NETS = ("G", "CT", "CB", "N")


# m4.5ab: metal 4 wider than 3 um keeps 0.4 um to other metal 4
WIDE_MET4_SPACING = 0.4


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    width: str       # size key of one finger's width
    fingers: str     # size key of the finger count, or "" for one finger
    length: str      # size key of the gate length


# Every MOS of the cell. CB is the boost capacitor's bottom plate, CT its top
# plate and the N-well of every pfet, G the switch gate and N the gate of the
# floating inverter that drives G.
DEVICES = (
    Device("top_charge",    "pfet", "AVDD", "G",       "CT",      "CT",   "finger_w", "top_charge_fingers",    "l"),
    Device("bottom_reset",  "nfet", "CB",   "BOOST_B", "AVSS",    "AVSS", "finger_w", "bottom_reset_fingers",  "l"),
    Device("bottom_pass_n", "nfet", "CB",   "BOOST",   "IN",      "AVSS", "finger_w", "bottom_pass_n_fingers", "l"),
    Device("bottom_pass_p", "pfet", "CB",   "BOOST_B", "IN",      "CT",   "finger_w", "bottom_pass_p_fingers", "l"),
    Device("gate_pass",     "pfet", "G",    "N",       "CT",      "CT",   "finger_w", "gate_pass_fingers",     "l"),
    Device("gate_reset",    "nfet", "G",    "N",       "CB",      "AVSS", "finger_w", "gate_reset_fingers",    "l"),
    Device("switch",        "nfet", "OUT",  "G",       "IN",      "AVSS", "finger_w", "switch_fingers",        "l"),
    Device("node_drive",    "nfet", "N",    "BOOST_B", "TRACK_B", "AVSS", "narrow_w", "",                      "node_drive_l"),
    Device("node_restore",  "pfet", "N",    "G",       "CT",      "CT",   "narrow_w", "",                      "l"),
    Device("node_keep",     "nfet", "N",    "G",       "CB",      "AVSS", "narrow_w", "",                      "node_keep_l"),
)

# MIM capacitors: (name, top plate, bottom plate, size key of the side).
# The first three share one bottom plate on CB.
CAPACITORS = (
    ("boost",     "CT",   "CB",      "boost_side"),
    ("damping",   "AVSS", "CB",      "damping_side"),
    ("node_hold", "N",    "CB",      "node_hold_side"),
    ("node_kick", "N",    "TRACK_B", "node_kick_side"),
    ("gate_hold", "G",    "IN",      "gate_hold_side"),
)


def fingers(device, size):
    return size[device.fingers] if device.fingers else 1


# ------------------------------------------------------------------------------
# Size table
# ------------------------------------------------------------------------------

def check_size(kit, size):
    cell = size["cell"]
    rule = kit.RULES
    for key in ("finger_w", "narrow_w"):
        if size[key] < rule["gate_diff_width"]:
            raise SizeTableError(f"{cell}: {key} {size[key]} um is under the {rule['gate_diff_width']} um "
                                 "gate width rule")
    for key in ("l", "node_drive_l", "node_keep_l"):
        if size[key] < rule["poly_width"]:
            raise SizeTableError(f"{cell}: {key} {size[key]} um is under the {rule['poly_width']} um poly rule")
    for _, _, _, key in CAPACITORS:
        if size[key] < rule["capm_width"]:
            raise SizeTableError(f"{cell}: {key} {size[key]} um is under the {rule['capm_width']} um capm rule")
    return size


def device_width(device, size):
    return size[device.width] * fingers(device, size)


def rows(size):
    """Devices grouped into rows of one kind, finger width and length, nfet
    rows first, in the order of DEVICES."""
    grouped = {}
    for device in DEVICES:
        key = (device.kind, size[device.width], size[device.length])
        grouped.setdefault(key, []).append(device)
    return sorted(grouped.items(), key=lambda item: item[0][0] != "nfet")


def island(device, size):
    """One island a device: sources at both ends for an even count, drains
    between them."""
    contacts = [device.source]
    for index in range(fingers(device, size)):
        contacts.append(device.drain if index % 2 == 0 else device.source)
    return Island(tuple(contacts), (device.gate,) * fingers(device, size))


def row_nets(devices, size):
    """Track nets of a row, nearest first. The switch's drain track comes
    first, which keeps the top plate's wiring short."""
    below, above = [], []
    for device in devices:
        for net in island(device, size).contacts:
            if net not in below:
                below.append(net)
        if device.gate not in above:
            above.append(device.gate)
    if "OUT" in below:
        below.insert(0, below.pop(below.index("OUT")))
    return below, above


# ------------------------------------------------------------------------------
# Rows and wells
# ------------------------------------------------------------------------------

def draw_stack(drawing, kit, groups, size, y):
    """Rows stacked upwards from y, each clear of the tracks of the one
    below. Returns each row's tracks as {net: [(y, x1, x2)]}."""
    rule = kit.RULES
    width = size["track_width"]
    pitch = track_pitch(kit, width)
    tracks = {}
    top = None
    for (kind, w, l), devices in groups:
        below, above = row_nets(devices, size)
        row_y = y if top is None else snap_up(
            top + pitch + rule["met1_spacing"] + lower_track_depth(kit, len(below), width) + w / 2, 2 * kit.GRID)
        row = draw_row(drawing, kit, kind, 0, row_y, w, l, [island(device, size) for device in devices])
        # The islands' implant gaps are under the implant spacing rule, so
        # one implant covers the whole row.
        grow = rule["implant_enclosure_diff"]
        drawing.box("nsdm" if kind == "nfet" else "psdm", row.left - grow, row.diff_bottom - grow,
                    row.right + grow, row.diff_top + grow)
        routed = route_row(drawing, kit, row, below=below, above=above, width=width)
        for side in routed.values():
            for net, track in side.items():
                tracks.setdefault(net, []).append(track)
        top = max(track[0] for side in routed.values() for track in side.values())
    return tracks


def moved(tracks, dx, dy):
    return {net: [(round(y + dy, 6), round(x1 + dx, 6), round(x2 + dx, 6)) for y, x1, x2 in found]
            for net, found in tracks.items()}


def land_on_ring(drawing, kit, track, ring, ring_width, track_width):
    """Extend a track over the right side of a ring and land it there."""
    rule = kit.RULES
    x = snap(ring[2] - ring_width / 2, kit.GRID)
    extend_track(drawing, kit, track, x, track_width)
    drawing.centred_box("via1", x, track[0], rule["via1_size"], rule["via1_size"])


# ------------------------------------------------------------------------------
# Routing channel
# ------------------------------------------------------------------------------

def strap_width(kit):
    """Metal-3 strap that holds via2 and via3 with their end enclosures on
    every side."""
    rule = kit.RULES
    return snap_up(max(rule["met3_width"], rule["via2_size"] + 2 * rule["met2_enclosure_via2_end"],
                       rule["via3_size"] + 2 * rule["met3_enclosure_via3_end"]), 2 * kit.GRID)


def strap_pitch(kit):
    return snap_up(strap_width(kit) + kit.RULES["met3_spacing"], 2 * kit.GRID)


def via2_on_track(drawing, kit, x, y, width):
    rule = kit.RULES
    drawing.centred_box("via2", x, y, rule["via2_size"], rule["via2_size"])
    drawing.centred_box("met2", x, y, rule["via2_size"] + 2 * rule["met2_enclosure_via2_end"], width)


def via3_at(drawing, kit, x, y):
    rule = kit.RULES
    drawing.centred_box("via3", x, y, rule["via3_size"], rule["via3_size"])
    pad = rule["via3_size"] + 2 * rule["met4_enclosure_via3"]
    drawing.centred_box("met4", x, y, pad, pad)


# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

def draw_plate(drawing, kit, x, y, side):
    """One capm of the given side with its top plate on metal 4, the box's
    lower left corner at (x, y)."""
    rule = kit.RULES
    drawing.box("capm", x, y, x + side, y + side)
    drawing.cut_array("via3", x, y, x + side, y + side, rule["via3_size"], rule["via3_spacing"],
                      rule["capm_enclosure_via3"])
    drawing.box("met4", x, y, x + side, y + side)


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def draw(layout, kit, size):
    check_size(kit, size)
    rule = kit.RULES
    grid = kit.GRID
    cell = size["cell"]
    width = size["track_width"]
    ring_width = size["ring_width"]
    groups = rows(size)
    nfet_groups = [group for group in groups if group[0][0] == "nfet"]
    pfet_groups = [group for group in groups if group[0][0] == "pfet"]

    # pfet rows in their N-well, with the N+ body ring on CT
    pfet = Drawing(layout, kit, f"{cell}_pfet")
    p_tracks = draw_stack(pfet, kit, pfet_groups, size, 0)
    n_ring = ring_around(pfet, kit, "n", ring_width)
    well = rule["nwell_enclosure_ntap"]
    pfet.box("nwell", n_ring[0] - well, n_ring[1] - well, n_ring[2] + well, n_ring[3] + well)
    ct_track = max(p_tracks["CT"], key=lambda track: track[0])
    land_on_ring(pfet, kit, ct_track, n_ring, ring_width, width)

    # nfet rows, with the pfet cell above them past the well spacing
    drawing = Drawing(layout, kit, cell)
    n_tracks = draw_stack(drawing, kit, nfet_groups, size, 0)
    n_top = extent(drawing)[3]
    p_left, p_bottom, p_right, _ = extent(pfet)
    n_left, _, n_right, _ = extent(drawing)
    dx = snap(n_left - p_left, grid)
    dy = snap_up(n_top + rule["nwell_spacing_ndiff"] + rule["met1_spacing"] - p_bottom, grid)
    drawing.place(pfet.cell, dx, dy)
    drawing.cell.flatten(-1, True)
    tracks = dict(n_tracks)
    for net, found in moved(p_tracks, dx, dy).items():
        tracks.setdefault(net, []).extend(found)

    # substrate ring on AVSS around every device
    p_ring = ring_around(drawing, kit, "p", ring_width)
    avss_track = min(tracks["AVSS"], key=lambda track: track[0])
    land_on_ring(drawing, kit, avss_track, p_ring, ring_width, width)

    # --------------------------------------------------------------------------
    # Channel: one metal-3 strap a net, right of the ring
    # --------------------------------------------------------------------------

    nets = list(PORTS) + list(INNER_NETS)
    strap = strap_width(kit)
    pitch = strap_pitch(kit)
    first_x = snap_up(p_ring[2] + rule["met2_spacing"] + strap / 2 + 0.5, 2 * grid)
    strap_x = {net: snap(first_x + index * pitch, grid) for index, net in enumerate(nets)}
    cell_bottom = p_ring[1]
    cell_top = p_ring[3]

    # capacitors right of the channel, in one column from the bottom
    geometry = tile_geometry(kit, size["boost_side"])
    enclosure = geometry.plate_enclosure
    clearance = rule["capm_spacing_met3"] + enclosure
    cap_x = snap_up(strap_x[nets[-1]] + strap / 2 + clearance, grid)
    spans = {net: [] for net in nets}
    plate_gap = rule["capm_spacing"]
    bottom_gap = max(rule["capm_bottom_spacing"], rule["capm_spacing_met3"]) + 2 * enclosure
    cap_y = cell_bottom + enclosure
    plates = {}
    shared = [entry for entry in CAPACITORS if entry[2] == "CB"]
    single = [entry for entry in CAPACITORS if entry[2] != "CB"]
    for group in [shared] + [[entry] for entry in single]:
        sides = [size[key] for _, _, _, key in group]
        plate_width = max(sides)
        group_bottom = cap_y
        y = cap_y
        for (name, top, bottom, key), side in zip(group, sides):
            draw_plate(drawing, kit, cap_x, y, side)
            plates[name] = (cap_x, y, cap_x + side, y + side)
            y = snap_up(y + side + plate_gap, grid)
        group_top = y - plate_gap
        drawing.box("met3", cap_x - enclosure, group_bottom - enclosure,
                    cap_x + plate_width + enclosure, group_top + enclosure)
        # The bottom plate's metal-3 tab lands a via3 between the channel and
        # the plates' metal 4, low on the first plate, where no top-plate run
        # passes. Metal 4 over 3 um wide keeps the wider spacing.
        _, first_y1, _, first_y2 = plates[group[0][0]]
        tab_y = snap(first_y1 + (first_y2 - first_y1) / 4, grid)
        pad = rule["via3_size"] + 2 * rule["met4_enclosure_via3"]
        tab_x = snap_down(cap_x - WIDE_MET4_SPACING - pad / 2, grid)
        reach = rule["via3_size"] / 2 + rule["met3_enclosure_via3_end"]
        drawing.box("met3", tab_x - reach, tab_y - strap / 2, cap_x, tab_y + strap / 2)
        via3_at(drawing, kit, tab_x, tab_y)
        spans[group[0][2]].append(("met4", tab_y, tab_x))
        for name, top, _, _ in group:
            x1, y1, x2, y2 = plates[name]
            spans[top].append(("met4", snap(y1 + (y2 - y1) * 0.7, grid), x1))
        cap_y = snap_up(group_top + enclosure + bottom_gap, grid)
    cell_top = max(cell_top, cap_y)

    # Metal-4 runs from the plates to the channel cannot cross each other,
    # so the bottom-plate tab of a group sits between its plates' runs.
    for net, runs in spans.items():
        for layer, y, x_end in runs:
            x = strap_x[net]
            drawing.box("met4", x - strap / 2, y - strap / 2, x_end, y + strap / 2)
            via3_at(drawing, kit, x, y)

    # tracks out to their straps
    for net, found in tracks.items():
        for track in found:
            x = strap_x[net]
            extend_track(drawing, kit, track, x, width)
            via2_on_track(drawing, kit, x, track[0], width)
            spans[net].append(("met2", track[0], x))

    # Straps run from their lowest to their highest landing, and a port's
    # strap on to the cell's top edge. OUT ends at the bottom edge instead, next
    # to the switch row, which keeps the top plate's wiring short.
    for net in nets:
        ys = [y for _, y, _ in spans[net]]
        if not ys:
            raise ValueError(f"{cell}: net {net} reaches no device")
        x = strap_x[net]
        bottom, top = min(ys) - strap / 2, max(ys) + strap / 2
        if net == "OUT":
            bottom = cell_bottom
        elif net in PORTS:
            top = cell_top
        drawing.box("met3", x - strap / 2, bottom, x + strap / 2, top)
        if net == "OUT":
            drawing.label("met3", net, x - strap / 2, bottom, x + strap / 2, bottom + strap)
        elif net in PORTS:
            drawing.label("met3", net, x - strap / 2, top - strap, x + strap / 2, top)
    drawing.boundary()
    return drawing.cell


# ------------------------------------------------------------------------------
# Schematic of one size
# ------------------------------------------------------------------------------

XSCHEM_CELLS = ("bootstrap_switch",)

# Parameter of the xschem cell for each size key
PARAMETERS = (
    ("WF",  "finger_w"),
    ("WN",  "narrow_w"),
    ("L",   "l"),
    ("NS",  "switch_fingers"),
    ("NC",  "top_charge_fingers"),
    ("NB",  "bottom_reset_fingers"),
    ("NTN", "bottom_pass_n_fingers"),
    ("NTP", "bottom_pass_p_fingers"),
    ("NP",  "gate_pass_fingers"),
    ("ND",  "gate_reset_fingers"),
    ("LND", "node_drive_l"),
    ("LK",  "node_keep_l"),
    ("SB",  "boost_side"),
    ("SD",  "damping_side"),
    ("SN",  "node_hold_side"),
    ("SK",  "node_kick_side"),
    ("SI",  "gate_hold_side"),
)


def size_netlist(kit, size):
    check_size(kit, size)
    values = " ".join(f"{name}={size[key]:g}" for name, key in PARAMETERS)
    lines = [
        f".subckt {size['cell']} {' '.join(PORTS)}",
        f"X0 {' '.join(PORTS)} bootstrap_switch {values}",
        ".ends",
    ]
    return "\n".join(lines) + "\n"
