# ------------------------------------------------------------------------------
# mos.py   Single-finger MOS transistor with its contacts
# ------------------------------------------------------------------------------

from raptil.layout import snap_up

IMPLANTS = {
    "nfet": "nsdm",
    "pfet": "psdm",
}


def draw_mos(drawing, kit, kind, x, y, w, l):
    """One gate finger centred on (x, y), channel along x, gate contact above.

    Source is on the left and drain on the right. The well of a pfet is left
    to the caller, so that devices can share one. Returns the metal 1 port
    rectangles D, G and S as (x1, y1, x2, y2).
    """
    if kind not in IMPLANTS:
        raise ValueError(f"unknown MOS kind '{kind}', known kinds: {', '.join(IMPLANTS)}")
    rule = kit.RULES
    grid = kit.GRID
    if w < rule["gate_diff_width"]:
        raise ValueError(f"{drawing.cell.name}: W {w} um is below the {rule['gate_diff_width']} um gate width rule")
    if l < rule["poly_width"]:
        raise ValueError(f"{drawing.cell.name}: L {l} um is below the {rule['poly_width']} um poly width rule")

    licon = rule["licon_size"]
    mcon = rule["mcon_size"]
    li_end = rule["li_enclosure_licon_end"]
    met1_end = rule["met1_enclosure_mcon_end"]

    # diffusion and implant
    contact_offset = l / 2 + rule["licon_spacing_gate"] + licon / 2
    overhang = max(rule["diff_extension_poly"],
                   rule["licon_spacing_gate"] + licon + rule["diff_enclosure_licon_end"])
    half_diff = l / 2 + overhang
    drawing.box("diff", x - half_diff, y - w / 2, x + half_diff, y + w / 2)
    grow = rule["implant_enclosure_diff"]
    drawing.box(IMPLANTS[kind], x - half_diff - grow, y - w / 2 - grow, x + half_diff + grow, y + w / 2 + grow)

    # source and drain columns
    ports = {}
    tops = []
    for name, sign in (("S", -1), ("D", 1)):
        column_x = x + sign * contact_offset
        _, cut_bottom, _, cut_top = drawing.cut_array(
            "licon", column_x - licon / 2, y - w / 2, column_x + licon / 2, y + w / 2,
            licon, rule["licon_spacing"], 0, rule["diff_enclosure_licon"])

        li_length = max(cut_top - cut_bottom + 2 * li_end,
                        snap_up(rule["li_min_area"] / rule["li_width"], 2 * grid))
        li_bottom = y - li_length / 2
        li_top = y + li_length / 2
        drawing.box("li", column_x - licon / 2, li_bottom, column_x + licon / 2, li_top)

        _, mcon_bottom, _, mcon_top = drawing.cut_array(
            "mcon", column_x - mcon / 2, li_bottom, column_x + mcon / 2, li_top,
            mcon, rule["mcon_spacing"], 0, 0)
        met1_width = mcon + 2 * rule["met1_enclosure_mcon"]
        met1_length = max(mcon_top - mcon_bottom + 2 * met1_end,
                          snap_up(rule["met1_min_area"] / met1_width, 2 * grid))
        port = (column_x - met1_width / 2, y - met1_length / 2, column_x + met1_width / 2, y + met1_length / 2)
        drawing.box("met1", *port)
        ports[name] = port
        tops.append((cut_top, li_top, port[3]))

    cut_top = max(top[0] for top in tops)
    li_top = max(top[1] for top in tops)
    met1_top = max(top[2] for top in tops)

    # gate and its contact
    pad_height = mcon + 2 * rule["met1_enclosure_mcon"]
    pad_width = max(mcon + 2 * met1_end, snap_up(rule["met1_min_area"] / pad_height, 2 * grid))
    # Which of licon, li, met1 or npc sets the height of the gate pad changes
    # with W and L, so take the highest.
    contact_y = snap_up(max(
        y + w / 2 + rule["poly_licon_spacing_diff"] + licon / 2,
        y + w / 2 + rule["poly_spacing_diff"] + rule["poly_enclosure_licon_end"] + licon / 2,
        li_top + rule["li_spacing"] + li_end + licon / 2,
        met1_top + rule["met1_spacing"] + pad_height / 2,
        cut_top + rule["npc_spacing_diff_licon"] + rule["npc_enclosure_licon"] + licon / 2,
    ), grid)

    poly_half = max(l / 2, licon / 2 + rule["poly_enclosure_licon"])
    poly_top = contact_y + licon / 2 + rule["poly_enclosure_licon_end"]
    drawing.box("poly", x - l / 2, y - w / 2 - rule["poly_extension_diff"], x + l / 2, poly_top)
    drawing.box("poly", x - poly_half, contact_y - licon / 2 - rule["poly_enclosure_licon_end"],
                x + poly_half, poly_top)
    drawing.centred_box("licon", x, contact_y, licon, licon)
    npc = max(licon + 2 * rule["npc_enclosure_licon"], rule["npc_width"])
    drawing.centred_box("npc", x, contact_y, npc, npc)

    drawing.centred_box("li", x, contact_y, pad_width, licon + 2 * li_end)
    drawing.centred_box("mcon", x, contact_y, mcon, mcon)
    port = (x - pad_width / 2, contact_y - pad_height / 2, x + pad_width / 2, contact_y + pad_height / 2)
    drawing.box("met1", *port)
    ports["G"] = port
    return ports
