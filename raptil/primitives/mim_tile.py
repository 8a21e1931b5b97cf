# ------------------------------------------------------------------------------
# mim_tile.py   MIM unit-capacitor tile with dummy ring
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from raptil.layout import Drawing, snap_up


@dataclass(frozen=True)
class TileGeometry:
    unit: float
    plate_enclosure: float
    tab: float
    pitch_x: float
    pitch_y: float
    track_pitch: float
    pad: float
    flank: float


def tile_geometry(kit, unit):
    """Pitches and widths of a tile, derived from the kit's rules."""
    rule = kit.RULES
    grid = kit.GRID
    enclosure = rule["met3_enclosure_capm"]

    # The tab below each plate lands a via2 (active unit) or a via3 (dummy)
    # clear of the capm.
    via2_tab = rule["capm_spacing_via2"] + rule["via2_size"] + rule["met3_enclosure_via2"]
    via3_tab = rule["capm_spacing_via3"] + rule["via3_size"] + rule["met3_enclosure_via3_end"]
    tab = snap_up(max(via2_tab, via3_tab, enclosure), grid)

    # Magic holds unrelated metal 3 1.34 um from a capm, which exceeds the
    # plate-to-plate rule once the enclosure is counted.
    capm_gap_x = max(rule["capm_bottom_spacing"] + 2 * enclosure, rule["capm_spacing_met3"] + enclosure)
    capm_gap_y = max(rule["capm_bottom_spacing"] + enclosure + tab, rule["capm_spacing_met3"] + tab)

    pad = rule["via2_size"] + 2 * rule["met2_enclosure_via2_end"]
    # Two grid steps, so that half-pitch offsets stay on the grid
    track_pitch = snap_up(pad / 2 + rule["met2_spacing"] + rule["met2_width"] / 2, 2 * grid)

    flank = snap_up(rule["via4_size"] + 2 * rule["met4_enclosure_via4"], grid)
    return TileGeometry(
        unit=unit,
        plate_enclosure=enclosure,
        tab=tab,
        pitch_x=snap_up(unit + capm_gap_x, grid),
        pitch_y=snap_up(unit + capm_gap_y, grid),
        track_pitch=track_pitch,
        pad=pad,
        flank=flank,
    )


def unit_names(rows, columns):
    """Bottom-plate port of each active unit, row by row from the switch side."""
    return [f"B{row * columns + column}" for row in range(rows) for column in range(columns)]


# ------------------------------------------------------------------------------
# Sides and bottom-plate wires
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Side:
    """One array of a tile, with its own top plate. nets holds the bottom-plate
    net of each unit, row by row from the switch side, and the units of one
    net in a column share one wire. A mirrored side reverses the order of the
    wires under each column, so that it draws as the mirror image of a side
    with the mirrored map."""
    top: str
    nets: tuple
    mirrored: bool = False


@dataclass(frozen=True)
class Wire:
    net: str
    x: float
    vias: tuple


def plain_side(rows, columns):
    """The side of a tile whose every unit has its own bottom-plate port."""
    return Side("TOP", tuple(unit_names(rows, columns)))


def column_nets(nets, rows, columns, column):
    """Nets of one column in the order of their wires, first seen from the
    switch side first."""
    ordered = []
    for row in range(rows):
        net = nets[row * columns + column]
        if net not in ordered:
            ordered.append(net)
    return ordered


def max_wires(kit, unit):
    """Most bottom-plate wires that fit under one unit."""
    geometry = tile_geometry(kit, unit)
    room = unit + 2 * geometry.plate_enclosure - geometry.pad
    return int(room / geometry.track_pitch + 1e-9) + 1


def check_wires(kit, cell, unit, rows, columns, nets):
    """Raise unless each column's wires fit under its units."""
    if len(nets) != rows * columns:
        raise ValueError(f"{cell}: {len(nets)} bottom-plate nets for {rows} x {columns} units")
    limit = max_wires(kit, unit)
    for column in range(columns):
        count = len(column_nets(nets, rows, columns, column))
        if count > limit:
            raise ValueError(f"{cell}: column {column} carries {count} bottom-plate wires, which do not fit "
                             f"under a {unit} um unit (at most {limit})")


def bottom_plate_wires(kit, unit, rows, columns, sides, ring):
    """Every bottom-plate wire of a tile, in the tile's coordinates."""
    rule = kit.RULES
    geometry = tile_geometry(kit, unit)
    half = unit / 2
    wires = []
    for index, side in enumerate(sides):
        for column in range(columns):
            x = (ring + index * columns + column) * geometry.pitch_x
            ordered = column_nets(side.nets, rows, columns, column)
            sign = -1 if side.mirrored else 1
            for slot, net in enumerate(ordered):
                track_x = x + sign * (slot - (len(ordered) - 1) / 2) * geometry.track_pitch
                vias = []
                for row in range(rows):
                    if side.nets[row * columns + column] == net:
                        y = (row + ring) * geometry.pitch_y
                        vias.append(y - half - rule["capm_spacing_via2"] - rule["via2_size"] / 2)
                wires.append(Wire(net, round(track_x, 6), tuple(vias)))
    return wires


# ------------------------------------------------------------------------------
# Tile
# ------------------------------------------------------------------------------

def draw_mim_tile(layout, kit, cell, unit, rows, columns, dummy_ring, shield,
                  rail_width, trunk_width, flank_gap, trunk_length, sides=None):
    """A tile of one side, or of several sides in a row inside one dummy
    ring, each side with its own top-plate ladder, trunk and port."""
    rule = kit.RULES
    geometry = tile_geometry(kit, unit)
    sides = tuple(sides) if sides else (plain_side(rows, columns),)
    if shield and trunk_length < rule["met5_width"] + 2 * rule["met5_enclosure_via4"]:
        raise ValueError(f"{cell}: a trunk of {trunk_length} um leaves no room for the shield's via4")
    if unit < rule["capm_width"]:
        raise ValueError(f"{cell}: unit {unit} um is below the capm width rule")
    if columns % 2:
        raise ValueError(f"{cell}: the trunk runs between the middle columns, so columns must be even")
    for side in sides:
        check_wires(kit, cell, unit, rows, columns, side.nets)
    drawing = Drawing(layout, kit, cell)

    ring = 1 if dummy_ring else 0
    total_rows = rows + 2 * ring
    total_columns = len(sides) * columns + 2 * ring
    half = unit / 2
    enclosure = geometry.plate_enclosure

    def centre(column, row):
        return column * geometry.pitch_x, row * geometry.pitch_y

    def is_dummy(column, row):
        return ring and (column in (0, total_columns - 1) or row in (0, total_rows - 1))

    # --------------------------------------------------------------------------
    # Units
    # --------------------------------------------------------------------------

    strap_drop = (rule["capm_spacing_via3"] + rule["via3_size"] + rule["met4_enclosure_via3"])
    for row in range(total_rows):
        for column in range(total_columns):
            x, y = centre(column, row)
            drawing.box("met3", x - half - enclosure, y - half - geometry.tab,
                        x + half + enclosure, y + half + enclosure)
            drawing.box("capm", x - half, y - half, x + half, y + half)
            inset = rule["capm_enclosure_via3"]
            drawing.cut_array("via3", x - half, y - half, x + half, y + half,
                              rule["via3_size"], rule["via3_spacing"], inset)
            # Every strap also covers the tab, where a dummy lands its
            # bottom-plate via3, so that active and dummy straps match.
            drawing.box("met4", x - half, y - half - strap_drop, x + half, y + half)
            if is_dummy(column, row):
                via_y = y - half - rule["capm_spacing_via3"] - rule["via3_size"] / 2
                drawing.centred_box("via3", x, via_y, rule["via3_size"], rule["via3_size"])

    # --------------------------------------------------------------------------
    # Bottom-plate wires
    # --------------------------------------------------------------------------

    bottom_edge = centre(0, 0)[1] - half - geometry.tab
    wire = rule["met2_width"]
    for track in bottom_plate_wires(kit, unit, rows, columns, sides, ring):
        x = track.x
        for via_y in track.vias:
            drawing.centred_box("via2", x, via_y, rule["via2_size"], rule["via2_size"])
            drawing.centred_box("met2", x, via_y, geometry.pad, geometry.pad)
        drawing.box("met2", x - wire / 2, bottom_edge, x + wire / 2, max(track.vias))
        drawing.label("met2", track.net, x - wire / 2, bottom_edge, x + wire / 2, bottom_edge + wire)

    # --------------------------------------------------------------------------
    # Top-plate ladders and trunks
    # --------------------------------------------------------------------------
    # A top-plate rail runs in every row gap of a side's active array and a
    # rail in every active column joins them, so that each unit sees the same
    # top-plate metal beside its plate. Column gaps between active units stay
    # empty. Where two sides meet, their rails stop a met4 spacing apart.

    bridge = rail_width
    strap_gap = geometry.pitch_y - unit - strap_drop
    rail_ys = [centre(0, row + ring)[1] - half - strap_drop - strap_gap / 2 for row in range(rows + 1)]
    _, top_unit_y = centre(0, total_rows - 1)
    array_top = top_unit_y + half + enclosure
    tile_top = array_top + trunk_length
    trunk = trunk_width
    trunk_xs = []
    for index, side in enumerate(sides):
        first = ring + index * columns
        first_x, _ = centre(first, 0)
        last_x, _ = centre(first + columns - 1, 0)
        left = first_x - geometry.pitch_x / 2 + (rule["met4_spacing"] / 2 if index > 0 else 0)
        right = last_x + geometry.pitch_x / 2 - (rule["met4_spacing"] / 2 if index < len(sides) - 1 else 0)
        for rail_y in rail_ys:
            drawing.box("met4", left, rail_y - bridge / 2, right, rail_y + bridge / 2)
        for column in range(columns):
            x, _ = centre(first + column, 0)
            drawing.box("met4", x - bridge / 2, rail_ys[0] - bridge / 2, x + bridge / 2, rail_ys[-1] + bridge / 2)

        trunk_x = (centre(first + columns // 2 - 1, 0)[0] + centre(first + columns // 2, 0)[0]) / 2
        trunk_xs.append(trunk_x)
        drawing.box("met4", trunk_x - trunk / 2, rail_ys[-1] - bridge / 2, trunk_x + trunk / 2, tile_top)
        drawing.label("met4", side.top, trunk_x - trunk / 2, tile_top - trunk, trunk_x + trunk / 2, tile_top)

    # --------------------------------------------------------------------------
    # Dummy ring ties and trunk flanks
    # --------------------------------------------------------------------------

    if ring:
        for row in range(total_rows):
            for column in range(total_columns):
                if not is_dummy(column, row):
                    continue
                x, y = centre(column, row)
                right = column + 1
                if right < total_columns and is_dummy(right, row):
                    x_next, _ = centre(right, row)
                    crosses_trunk = row == total_rows - 1 and any(x < trunk_x < x_next for trunk_x in trunk_xs)
                    if not crosses_trunk:
                        drawing.box("met4", x, y - bridge / 2, x_next, y + bridge / 2)
                up = row + 1
                if up < total_rows and is_dummy(column, up):
                    _, y_next = centre(column, up)
                    drawing.box("met4", x - bridge / 2, y, x + bridge / 2, y_next)

        flank_inner = trunk / 2 + flank_gap
        flank_outer = flank_inner + geometry.flank
        flank_bottom = top_unit_y
        for trunk_x in trunk_xs:
            for sign in (-1, 1):
                drawing.box("met4", trunk_x + sign * flank_inner, flank_bottom,
                            trunk_x + sign * flank_outer, tile_top)
        drawing.label("met4", "AVSS", trunk_xs[0] + flank_inner, tile_top - trunk,
                      trunk_xs[0] + flank_outer, tile_top)

        if shield:
            via = rule["via4_size"]
            patch_half = flank_outer + rule["met5_enclosure_via4"]
            patch_bottom = array_top
            via_y = (patch_bottom + tile_top) / 2
            for trunk_x in trunk_xs:
                drawing.box("met5", trunk_x - patch_half, patch_bottom, trunk_x + patch_half, tile_top)
                for sign in (-1, 1):
                    drawing.centred_box("via4", trunk_x + sign * (flank_inner + flank_outer) / 2,
                                        via_y, via, via)
    elif shield:
        raise ValueError(f"{cell}: the shield is tied through the dummy ring, which is off")

    drawing.boundary()
    return drawing.cell


# ------------------------------------------------------------------------------
# Schematic of one size
# ------------------------------------------------------------------------------

XSCHEM_CELLS = ("mim_unit",)


def size_ports(size):
    ports = ["TOP"] + unit_names(size["rows"], size["columns"])
    if size["dummy_ring"]:
        ports.append("AVSS")
    return ports


def size_netlist(kit, size):
    """Subcircuit of one size, built from the xschem cell mim_unit."""
    rows, columns, unit = size["rows"], size["columns"], size["unit"]
    lines = [f".subckt {size['cell']} {' '.join(size_ports(size))}"]
    for index, name in enumerate(unit_names(rows, columns)):
        lines.append(f"XU{index} TOP {name} mim_unit W={unit:g} L={unit:g}")
    if size["dummy_ring"]:
        dummies = (rows + 2) * (columns + 2) - rows * columns
        for index in range(dummies):
            lines.append(f"XD{index} AVSS AVSS mim_unit W={unit:g} L={unit:g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def draw(layout, kit, size):
    return draw_mim_tile(layout, kit, size["cell"], size["unit"], size["rows"], size["columns"],
                         size["dummy_ring"], size["shield"], size["rail_width"], size["trunk_width"],
                         size["flank_gap"], size["trunk_length"])
