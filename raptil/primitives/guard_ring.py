# ------------------------------------------------------------------------------
# guard_ring.py   P+ and N-well guard rings around an nfet
# ------------------------------------------------------------------------------

from raptil.layout import Drawing, snap, snap_down, snap_up
from raptil.primitives.mos import draw_mos
from raptil.sizes import SizeTableError, load_sizes

TAP_IMPLANTS = {
    "p": "psdm",
    "n": "nsdm",
}

DEVICE_PORTS = ("D", "G", "S")


# ------------------------------------------------------------------------------
# Size table
# ------------------------------------------------------------------------------

def check_size(size, sizes):
    """The p size whose nfet a ring guards, after checking the size's keys.

    An n size finds its inner p size among sizes.
    """
    cell = size["cell"]
    tap = size["tap"]
    if tap not in TAP_IMPLANTS:
        raise SizeTableError(f"{cell}: tap '{tap}' is neither 'p' nor 'n'")

    if tap == "p":
        missing = [key for key in ("device_w", "device_l") if key not in size]
        if missing:
            raise SizeTableError(f"{cell}: a p ring needs {' and '.join(missing)}")
        if "inner_cell" in size:
            raise SizeTableError(f"{cell}: a p ring draws its own device and takes no inner_cell")
        return size

    if "inner_cell" not in size:
        raise SizeTableError(f"{cell}: an n ring needs inner_cell, the p size that it wraps")
    extra = [key for key in ("device_w", "device_l") if key in size]
    if extra:
        raise SizeTableError(f"{cell}: an n ring takes its device from inner_cell, not {' or '.join(extra)}")
    inner = {entry["cell"]: entry for entry in sizes}.get(size["inner_cell"])
    if inner is None or inner["tap"] != "p":
        p_cells = [entry["cell"] for entry in sizes if entry["tap"] == "p"]
        raise SizeTableError(f"{cell}: inner_cell '{size['inner_cell']}' is not a p size of the table "
                             f"(p sizes: {', '.join(p_cells) or 'none'})")
    return check_size(inner, sizes)


# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------

def draw_tap_ring(drawing, tap, x1, y1, x2, y2, width):
    """Contacted tap ring with li and metal 1 over it; the box is its outer edge."""
    rule = drawing.rule
    drawing.ring("tap", x1, y1, x2, y2, width)
    grow = rule["implant_enclosure_tap"]
    drawing.ring(TAP_IMPLANTS[tap], x1 - grow, y1 - grow, x2 + grow, y2 + grow, width + 2 * grow)
    drawing.ring("li", x1, y1, x2, y2, width)
    drawing.ring("met1", x1, y1, x2, y2, width)

    # Cuts at the corners keep the long enclosure along the side, where the
    # tap and metal run on, and the short one across it.
    cuts = (
        ("licon", rule["licon_size"], rule["licon_spacing"],
         rule["tap_enclosure_licon"], rule["diff_enclosure_licon"]),
        ("mcon", rule["mcon_size"], rule["mcon_spacing"],
         rule["met1_enclosure_mcon_end"], rule["met1_enclosure_mcon"]),
    )
    for layer, size, spacing, along, across in cuts:
        _, _, _, bottom_top = drawing.cut_array(layer, x1, y1, x2, y1 + width, size, spacing, along, across)
        _, top_bottom, _, _ = drawing.cut_array(layer, x1, y2 - width, x2, y2, size, spacing, along, across)
        for left in (x1, x2 - width):
            drawing.cut_array(layer, left, bottom_top + spacing, left + width, top_bottom - spacing,
                     size, spacing, across, 0)


def extent(drawing, layer=None):
    """Extent of the cell, or of one layer in it, as (left, bottom, right, top)."""
    box = drawing.cell.dbbox() if layer is None else drawing.cell.dbbox(drawing.layer(layer))
    if box.empty():
        return None
    return box.left, box.bottom, box.right, box.top


def check_clearance(drawing, opening, checks):
    """Raise unless every inner layer keeps its spacing to the ring.

    Each check is (inner layer, how far inside the tap opening the ring's own
    layer begins, spacing, rule name).
    """
    left, bottom, right, top = opening
    for layer, inset, spacing, rule_name in checks:
        inner = extent(drawing, layer)
        if inner is None:
            continue
        gap = min(inner[0] - left, inner[1] - bottom, right - inner[2], top - inner[3]) - inset
        if gap < spacing - 1e-6:
            raise ValueError(f"{drawing.cell.name}: {layer} comes {gap:.3f} um from the ring, "
                             f"under the {spacing} um of {rule_name}; enlarge the inner size")


def ring_box(inside, inner_width, inner_height, ring_width, grid):
    """Outer edge of a ring whose opening is centred on what it surrounds."""
    centre_x = (inside[0] + inside[2]) / 2
    centre_y = (inside[1] + inside[3]) / 2
    x1 = snap(centre_x - inner_width / 2 - ring_width, grid)
    y1 = snap(centre_y - inner_height / 2 - ring_width, grid)
    return x1, y1, x1 + inner_width + 2 * ring_width, y1 + inner_height + 2 * ring_width


def label_ring(drawing, name, box, width):
    x1, y1, x2, _ = box
    middle = (x1 + x2) / 2
    pin = (middle - width / 2, y1, middle + width / 2, y1 + width)
    drawing.label("met1", name, *pin)
    return pin


def guard_pair(drawing, kit, kind, width):
    """Body ring of a device pair with its pins: B on the ring that biases
    the devices, and SUB on a pfet pair's outer substrate ring."""
    boxes = guard(drawing, kit, kind, width)
    if kind == "pfet":
        label_ring(drawing, "B", boxes["n"], width)
        label_ring(drawing, "SUB", boxes["p"], width)
    else:
        label_ring(drawing, "B", boxes["p"], width)
    return boxes


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def draw_p_ring(layout, kit, size):
    """P+ substrate-tap ring around one nfet; returns the cell and its ports."""
    rule = kit.RULES
    cell = size["cell"]
    inner_width, inner_height = size["inner_width"], size["inner_height"]
    width = size["ring_width"]
    if width < rule["tap_width"]:
        raise ValueError(f"{cell}: ring width {width} um is below the {rule['tap_width']} um tap width")
    if min(inner_width, inner_height) / 2 > rule["diff_tap_distance"]:
        raise ValueError(f"{cell}: the middle of the ring is over {rule['diff_tap_distance']} um from the tap")

    # guarded nfet
    drawing = Drawing(layout, kit, cell)
    ports = draw_mos(drawing, kit, "nfet", 0, 0, size["device_w"], size["device_l"])

    # substrate tap ring
    box = ring_box(extent(drawing), inner_width, inner_height, width, kit.GRID)
    opening = (box[0] + width, box[1] + width, box[2] - width, box[3] - width)
    check_clearance(drawing, opening, (
        ("diff",  0,                               rule["diff_spacing"],            "difftap.3"),
        ("nsdm",  rule["implant_enclosure_tap"],   0,                               "psd.5b"),
        ("poly",  0,                               rule["poly_spacing_tap"],        "poly.5"),
        ("licon", 0,                               rule["poly_licon_spacing_ptap"], "licon.9"),
        ("li",    0,                               rule["li_spacing"],              "li.3"),
        ("met1",  0,                               rule["met1_spacing"],            "m1.2"),
    ))
    draw_tap_ring(drawing, "p", *box, width)

    # ports
    for name in DEVICE_PORTS:
        drawing.label("met1", name, *ports[name])
    ports["RING"] = label_ring(drawing, "RING", box, width)
    drawing.boundary()
    return drawing.cell, ports


def draw_n_ring(layout, kit, size, inner):
    """N-well ring with an N+ tap ring around a placed p ring cell."""
    rule = kit.RULES
    cell = size["cell"]
    width = size["ring_width"]
    if width < rule["tap_width"]:
        raise ValueError(f"{cell}: ring width {width} um is below the {rule['tap_width']} um tap width")

    # inner p ring
    inner_cell, ports = draw_p_ring(layout, kit, inner)
    drawing = Drawing(layout, kit, cell)
    drawing.place(inner_cell, 0, 0)

    # N-well and N+ tap ring
    box = ring_box(extent(drawing), size["inner_width"], size["inner_height"], width, kit.GRID)
    opening = (box[0] + width, box[1] + width, box[2] - width, box[3] - width)

    # The well is annular, so the nfet stays on the substrate that the inner
    # ring ties. A narrow tap ring gets a wider well to meet nwell.1.
    well = snap_up(max(rule["nwell_enclosure_ntap"], (rule["nwell_width"] - width) / 2), kit.GRID)
    check_clearance(drawing, opening, (
        ("tap",  0,                             rule["diff_spacing"],        "difftap.3"),
        ("tap",  well,                          rule["nwell_spacing_ptap"],  "difftap.11"),
        ("diff", well,                          rule["nwell_spacing_ndiff"], "difftap.9"),
        ("psdm", rule["implant_enclosure_tap"], 0,                           "nsd.5b"),
        ("li",   0,                             rule["li_spacing"],          "li.3"),
        ("met1", 0,                             rule["met1_spacing"],        "m1.2"),
    ))
    drawing.ring("nwell", box[0] - well, box[1] - well, box[2] + well, box[3] + well, width + 2 * well)
    draw_tap_ring(drawing, "n", *box, width)

    # Signoff takes ports from the top cell's labels only, so the inner
    # cell's ports are labelled again here over its metal.
    for name in DEVICE_PORTS + ("RING",):
        drawing.label("met1", name, *ports[name])
    label_ring(drawing, "NRING", box, width)
    drawing.boundary()
    return drawing.cell


# ------------------------------------------------------------------------------
# Schematic of one size
# ------------------------------------------------------------------------------

XSCHEM_CELLS = ("guard_ring_nfet",)


def size_ports(size):
    ports = list(DEVICE_PORTS) + ["RING"]
    if size["tap"] == "n":
        ports.append("NRING")
    return ports


def table(kit, size, sizes):
    if sizes is None and size["tap"] == "n":
        return load_sizes(kit.NAME, "guard_ring")
    return sizes


def size_netlist(kit, size, sizes=None):
    """Subcircuit of one size: the guarded nfet, with NRING a bare port on n rings."""
    device = check_size(size, table(kit, size, sizes))
    lines = [
        f".subckt {size['cell']} {' '.join(size_ports(size))}",
        f"X0 D G S RING guard_ring_nfet W={device['device_w']:g} L={device['device_l']:g}",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def draw(layout, kit, size, sizes=None):
    device = check_size(size, table(kit, size, sizes))
    if size["tap"] == "p":
        cell, _ = draw_p_ring(layout, kit, size)
        return cell
    return draw_n_ring(layout, kit, size, device)


# ------------------------------------------------------------------------------
# Ring around drawn devices
# ------------------------------------------------------------------------------

def ring_clearances(kit, tap):
    """(layer, spacing to the ring's tap) for what a ring of this tap may
    surround. Implants of the other type keep clear of the ring's implant."""
    rule = kit.RULES
    other = "nsdm" if tap == "p" else "psdm"
    licon = rule["poly_licon_spacing_ptap"] if tap == "p" else rule["licon_spacing"]
    return (
        ("diff",  rule["diff_spacing"]),
        ("tap",   rule["diff_spacing"]),
        ("poly",  rule["poly_spacing_tap"]),
        ("licon", licon),
        ("li",    rule["li_spacing"]),
        ("met1",  rule["met1_spacing"]),
        (other,   rule["implant_enclosure_tap"]),
        ("nwell", rule["nwell_spacing_ptap"] if tap == "p" else -rule["nwell_enclosure_ntap"]),
    )


def ring_around(drawing, kit, tap, width, margin=0.0):
    """Closed, contacted tap ring at the least legal distance from every
    shape drawn so far, plus a margin. Returns the ring's outer box."""
    rule = kit.RULES
    if width < rule["tap_width"]:
        raise ValueError(f"{drawing.cell.name}: ring width {width} um is below the "
                         f"{rule['tap_width']} um tap width")
    opening = None
    for layer, spacing in ring_clearances(kit, tap):
        found = extent(drawing, layer)
        if found is None or (layer == "nwell" and tap == "n"):
            continue
        grown = (found[0] - spacing, found[1] - spacing, found[2] + spacing, found[3] + spacing)
        opening = grown if opening is None else (min(opening[0], grown[0]), min(opening[1], grown[1]),
                                                 max(opening[2], grown[2]), max(opening[3], grown[3]))
    if opening is None:
        raise ValueError(f"{drawing.cell.name}: nothing to put a ring around")
    grid = kit.GRID
    box = (snap_down(opening[0] - margin - width, grid), snap_down(opening[1] - margin - width, grid),
           snap_up(opening[2] + margin + width, grid), snap_up(opening[3] + margin + width, grid))
    draw_tap_ring(drawing, tap, *box, width)
    return box


def guard(drawing, kit, kind, width):
    """Rings for a block of one MOS kind. An nfet block gets a P+ substrate
    ring. A pfet block gets an N+ body ring in an N-well and a P+ substrate
    ring outside the well. Returns the outer boxes by tap."""
    boxes = {}
    if kind == "pfet":
        boxes["n"] = ring_around(drawing, kit, "n", width)
        well = kit.RULES["nwell_enclosure_ntap"]
        x1, y1, x2, y2 = boxes["n"]
        drawing.box("nwell", x1 - well, y1 - well, x2 + well, y2 + well)
    elif kind != "nfet":
        raise ValueError(f"unknown MOS kind '{kind}'")
    boxes["p"] = ring_around(drawing, kit, "p", width)
    return boxes
