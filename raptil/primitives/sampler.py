# ------------------------------------------------------------------------------
# sampler.py   Bootstrapped sampling switch with its boost capacitor
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from raptil.layout import Drawing, snap, snap_down, snap_up
from raptil.primitives.fingers import Island, draw_row, extend_track, lower_track_depth, route_row, track_pitch
from raptil.primitives.guard_ring import extent, ring_around
from raptil.primitives.mim_tile import tile_geometry
from raptil.sizes import SizeTableError

PORTS = ("IN", "OUT", "TRACK", "BOOST", "AVDD", "AVSS")
INNER_NETS = ("G", "CT", "CB", "N", "TB", "BB", "PASS", "PASS_B")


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
# plate and the N-well of the pfets in the boosted domain, G the switch gate
# and N the gate of the floating inverter that drives G. TB and BB are the
# complements of TRACK and BOOST, and PASS and PASS_B the gates of the
# bottom plate's transmission gate.
#
# bottom_pass_p sits in a well of its own on IN, because a well on CT raised
# its threshold at mid-scale and CB trailed IN at the sampling edge.
# node_lift pulls N to TB while CB is low. Without it node_drive lost to
# node_keep and TRACK and BOOST held low had a second operating point with
# the switch on. node_follow ties N to CB while BB is low, so that N keeps up
# with CB as the boost starts, and lets go as BB rises at the sampling edge.
DEVICES = (
    Device("switch",        "nfet", "OUT",    "G",      "IN",      "AVSS", "switch_w", "switch_fingers",        "l"),
    Device("top_charge",    "pfet", "AVDD",   "G",      "CT",      "CT",   "finger_w", "top_charge_fingers",    "l"),
    Device("bottom_reset",  "nfet", "CB",     "BB",     "AVSS",    "AVSS", "finger_w", "bottom_reset_fingers",  "l"),
    Device("bottom_pass_n", "nfet", "CB",     "PASS",   "IN",      "AVSS", "finger_w", "bottom_pass_n_fingers", "l"),
    Device("bottom_pass_p", "pfet", "CB",     "PASS_B", "IN",      "IN",   "finger_w", "bottom_pass_p_fingers", "l"),
    Device("gate_pass",     "pfet", "G",      "N",      "CT",      "CT",   "finger_w", "gate_pass_fingers",     "l"),
    Device("gate_reset",    "nfet", "G",      "N",      "CB",      "AVSS", "finger_w", "gate_reset_fingers",    "l"),
    Device("node_drive",    "nfet", "N",      "BB",     "TB",      "AVSS", "drive_w",  "",                      "node_drive_l"),
    Device("node_restore",  "pfet", "N",      "G",      "CT",      "CT",   "narrow_w", "",                      "l"),
    Device("node_keep",     "nfet", "N",      "G",      "CB",      "AVSS", "narrow_w", "",                      "node_keep_l"),
    Device("node_lift",     "pfet", "N",      "CB",     "TB",      "CT",   "finger_w", "",                      "l"),
    Device("node_follow",   "pfet", "N",      "BB",     "CB",      "CT",   "narrow_w", "node_follow_fingers",   "l"),
    Device("track_n",       "nfet", "TB",     "TRACK",  "AVSS",    "AVSS", "narrow_w", "",                      "l"),
    Device("track_p",       "pfet", "TB",     "TRACK",  "AVDD",    "AVDD", "finger_w", "inverter_p_fingers",    "l"),
    Device("boost_n",       "nfet", "BB",     "BOOST",  "AVSS",    "AVSS", "drive_w",  "inverter_n_fingers",    "l"),
    Device("boost_p",       "pfet", "BB",     "BOOST",  "AVDD",    "AVDD", "finger_w", "inverter_p_fingers",    "l"),
    Device("pass_n",        "nfet", "PASS",   "BB",     "AVSS",    "AVSS", "narrow_w", "",                      "l"),
    Device("pass_p",        "pfet", "PASS",   "BB",     "AVDD",    "AVDD", "finger_w", "",                      "l"),
    Device("pass_b_n",      "nfet", "PASS_B", "PASS",   "AVSS",    "AVSS", "finger_w", "",                      "l"),
    Device("pass_b_p",      "pfet", "PASS_B", "PASS",   "AVDD",    "AVDD", "narrow_w", "",                      "l"),
)

# Metal-3 straps from left to right. Each switching net has a neighbour that
# moves with it or a supply, so no edge couples a net past a rail.
CHANNEL = ("TRACK", "BOOST", "IN", "G", "CT", "CB", "N", "TB", "AVDD", "BB", "PASS_B", "AVSS", "PASS")

# MIM capacitors: (name, top plate, bottom plate, size key of the width,
# size key of the length). Capacitors on one bottom plate share its metal 3.
CAPACITORS = (
    ("boost",       "CT",     "CB",      "boost_w",        "boost_l"),
    ("damping",     "AVSS",   "CB",      "damping_w",      "damping_l"),
    ("node_kick",   "N",      "TB",      "node_kick_side", "node_kick_side"),
    ("boost_load",  "BB",     "AVSS",    "load_side",      "load_side"),
    ("pass_load",   "PASS",   "AVSS",    "pass_load_side", "pass_load_side"),
    ("pass_b_load", "PASS_B", "AVSS",    "load_side",      "load_side"),
)


def fingers(device, size):
    return size[device.fingers] if device.fingers else 1


# ------------------------------------------------------------------------------
# Size table
# ------------------------------------------------------------------------------

def check_size(kit, size):
    cell = size["cell"]
    rule = kit.RULES
    for key in ("switch_w", "finger_w", "narrow_w", "drive_w"):
        if size[key] < rule["gate_diff_width"]:
            raise SizeTableError(f"{cell}: {key} {size[key]} um is under the {rule['gate_diff_width']} um "
                                 "gate width rule")
    for key in ("l", "node_drive_l", "node_keep_l"):
        if size[key] < rule["poly_width"]:
            raise SizeTableError(f"{cell}: {key} {size[key]} um is under the {rule['poly_width']} um poly rule")
    for key in sorted({key for entry in CAPACITORS for key in entry[3:]}):
        if size[key] < rule["capm_width"]:
            raise SizeTableError(f"{cell}: {key} {size[key]} um is under the {rule['capm_width']} um capm rule")
    return size


def device_width(device, size):
    return size[device.width] * fingers(device, size)


def rows(size):
    """Devices grouped into rows of one kind, body, finger width and length,
    in the order of DEVICES. The switch has a row of its own, the first, so
    that its drain track carries nothing else."""
    grouped = {}
    for device in DEVICES:
        key = (device.kind, device.body, size[device.width], size[device.length])
        if device.name == "switch":
            key = ("switch",) + key
        grouped.setdefault(key, []).append(device)
    return sorted(grouped.items(), key=lambda item: (item[0][0] != "switch", item[1][0].kind != "nfet"))


def wells(size):
    """pfet rows by the net of their N-well, the boosted well first."""
    found = {}
    for key, devices in rows(size):
        if devices[0].kind == "pfet":
            found.setdefault(devices[0].body, []).append((key, devices))
    return sorted(found.items(), key=lambda item: item[0] != "CT")


def island(device, size):
    """One island a device: sources at both ends for an even count, drains
    between them."""
    contacts = [device.source]
    for index in range(fingers(device, size)):
        contacts.append(device.drain if index % 2 == 0 else device.source)
    return Island(tuple(contacts), (device.gate,) * fingers(device, size))


# Slot in a row's track list that gets no track
SPARE = ""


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
    # BB and N rise at the sampling edge while PASS is high, so PASS sits at
    # the far end of a row's list from BB, with an empty slot before it
    # where its neighbour would be BB or N.
    for nets in (below, above):
        if "BB" in nets and "PASS" in nets:
            nets.insert(0, nets.pop(nets.index("BB")))
            nets.append(nets.pop(nets.index("PASS")))
            if nets[-2] in ("BB", "N"):
                nets.insert(len(nets) - 1, SPARE)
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
    for _, devices in groups:
        kind, w, l = devices[0].kind, size[devices[0].width], size[devices[0].length]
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

def draw_plate(drawing, kit, x, y, width, length):
    """One capm with its top plate on metal 4, the box's lower left corner at
    (x, y)."""
    rule = kit.RULES
    drawing.box("capm", x, y, x + width, y + length)
    drawing.cut_array("via3", x, y, x + width, y + length, rule["via3_size"], rule["via3_spacing"],
                      rule["capm_enclosure_via3"])
    drawing.box("met4", x, y, x + width, y + length)


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def draw_well(layout, kit, name, groups, size):
    """pfet rows in their own N-well with an N+ ring on the well's net."""
    rule = kit.RULES
    width = size["track_width"]
    body = groups[0][1][0].body
    drawing = Drawing(layout, kit, name)
    tracks = draw_stack(drawing, kit, groups, size, 0)
    ring = ring_around(drawing, kit, "n", size["ring_width"])
    well = rule["nwell_enclosure_ntap"]
    drawing.box("nwell", ring[0] - well, ring[1] - well, ring[2] + well, ring[3] + well)
    body_track = max(tracks[body], key=lambda track: track[0])
    land_on_ring(drawing, kit, body_track, ring, size["ring_width"], width)
    return drawing, tracks


def draw(layout, kit, size):
    check_size(kit, size)
    rule = kit.RULES
    grid = kit.GRID
    cell = size["cell"]
    width = size["track_width"]
    ring_width = size["ring_width"]
    nfet_groups = [group for group in rows(size) if group[1][0].kind == "nfet"]

    # nfet rows from the switch upwards
    drawing = Drawing(layout, kit, cell)
    tracks = draw_stack(drawing, kit, nfet_groups, size, 0)
    n_left = extent(drawing)[0]
    top = extent(drawing)[3] + rule["nwell_spacing_ndiff"] + rule["met1_spacing"]

    # one N-well a body net above them, the boosted well first
    for body, groups in wells(size):
        well, well_tracks = draw_well(layout, kit, f"{cell}_{body.lower()}_well", groups, size)
        left, bottom, _, well_top = extent(well)
        dx = snap(n_left - left, grid)
        dy = snap_up(top - bottom, grid)
        drawing.place(well.cell, dx, dy)
        for net, found in moved(well_tracks, dx, dy).items():
            tracks.setdefault(net, []).extend(found)
        top = dy + well_top + rule["nwell_spacing"]
    drawing.cell.flatten(-1, True)

    # substrate ring on AVSS around every device
    p_ring = ring_around(drawing, kit, "p", ring_width)
    avss_track = min(tracks["AVSS"], key=lambda track: track[0])
    land_on_ring(drawing, kit, avss_track, p_ring, ring_width, width)
    cell_bottom = p_ring[1]
    cell_top = p_ring[3]

    # --------------------------------------------------------------------------
    # OUT: straight down from the switch's drain track to the bottom edge
    # --------------------------------------------------------------------------

    strap = strap_width(kit)
    (out_track,) = tracks.pop("OUT")
    out_y, out_x1, out_x2 = out_track
    out_x = snap((out_x1 + out_x2) / 2, grid)
    via2_on_track(drawing, kit, out_x, out_y, width)
    drawing.box("met3", out_x - strap / 2, cell_bottom, out_x + strap / 2, out_y + strap / 2)
    drawing.label("met3", "OUT", out_x - strap / 2, cell_bottom, out_x + strap / 2, cell_bottom + strap)

    # --------------------------------------------------------------------------
    # Channel: one metal-3 strap a net, right of the ring
    # --------------------------------------------------------------------------

    nets = list(CHANNEL)
    pitch = strap_pitch(kit)
    first_x = snap_up(p_ring[2] + rule["met2_spacing"] + strap / 2 + 0.5, 2 * grid)
    strap_x = {net: snap(first_x + index * pitch, grid) for index, net in enumerate(nets)}

    # capacitors right of the channel in one column from the bottom, those
    # on one bottom plate together
    enclosure = tile_geometry(kit, size["load_side"]).plate_enclosure
    clearance = rule["capm_spacing_met3"] + enclosure
    cap_x = snap_up(strap_x[nets[-1]] + strap / 2 + clearance, grid)
    spans = {net: [] for net in nets}
    plate_gap = rule["capm_spacing"]
    bottom_gap = max(rule["capm_bottom_spacing"], rule["capm_spacing_met3"]) + 2 * enclosure
    cap_y = cell_bottom + enclosure
    plates = {}
    groups = {}
    for entry in CAPACITORS:
        groups.setdefault(entry[2], []).append(entry)
    for group in groups.values():
        plate_width = max(size[entry[3]] for entry in group)
        group_bottom = cap_y
        y = cap_y
        for name, top_net, bottom_net, width_key, length_key in group:
            plate_w, plate_l = size[width_key], size[length_key]
            draw_plate(drawing, kit, cap_x, y, plate_w, plate_l)
            plates[name] = (cap_x, y, cap_x + plate_w, y + plate_l)
            y = snap_up(y + plate_l + plate_gap, grid)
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
        for name, top_net, _, _, _ in group:
            x1, y1, x2, y2 = plates[name]
            spans[top_net].append(("met4", snap(y1 + (y2 - y1) * 0.7, grid), x1))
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
    # strap on to the cell's top edge.
    for net in nets:
        ys = [y for _, y, _ in spans[net]]
        if not ys:
            raise ValueError(f"{cell}: net {net} reaches no device")
        x = strap_x[net]
        bottom, top = min(ys) - strap / 2, max(ys) + strap / 2
        if net in PORTS:
            top = cell_top
        drawing.box("met3", x - strap / 2, bottom, x + strap / 2, top)
        if net in PORTS:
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
    ("WD",  "drive_w"),
    ("L",   "l"),
    ("WS",  "switch_w"),
    ("NS",  "switch_fingers"),
    ("NC",  "top_charge_fingers"),
    ("NB",  "bottom_reset_fingers"),
    ("NTN", "bottom_pass_n_fingers"),
    ("NTP", "bottom_pass_p_fingers"),
    ("NP",  "gate_pass_fingers"),
    ("ND",  "gate_reset_fingers"),
    ("NI",  "inverter_n_fingers"),
    ("NIP", "inverter_p_fingers"),
    ("LND", "node_drive_l"),
    ("LK",  "node_keep_l"),
    ("SBW", "boost_w"),
    ("SBL", "boost_l"),
    ("SDW", "damping_w"),
    ("SDL", "damping_l"),
    ("SK",  "node_kick_side"),
    ("SL",  "load_side"),
    ("SPL", "pass_load_side"),
    ("NFO", "node_follow_fingers"),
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
