# ------------------------------------------------------------------------------
# drivers.py   Switch-gate and sampler-control driver strip
# ------------------------------------------------------------------------------

import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from raptil.blocks import cdac
from raptil.blocks.cdac import read_entries, take_ports
from raptil.blocks.comparator import Router, bridge_rings, middle_x, middle_y, name_nets, place
from raptil.layout import Drawing, snap, snap_up
from raptil.primitives import logic_gate
from raptil.primitives.guard_ring import ring_around
from raptil.sizes import SizeTableError, table_path

CELL     = "sar_drivers"
SIDES    = ("P", "N")
CONTROLS = ("TRACK", "BOOST")
CONTROL_ROLES = ("control_first", "control_second")

GATE   = {"p_w": float, "p_fingers": int, "n_w": float, "n_fingers": int}
LAYOUT = {"l": float, "ring_width": float, "track_width": float, "cell_gap": float, "rail_width": float}


# ------------------------------------------------------------------------------
# Table and ports
# ------------------------------------------------------------------------------

def read_groups(entry, roles, where):
    """(GP role, GN role) of every group, by group name."""
    if not isinstance(entry, dict) or not entry:
        raise SizeTableError(f"{where}: not a table of groups")
    groups = {}
    for name, pair in entry.items():
        if (not isinstance(pair, list) or len(pair) != 2 or not str(pair[0]).startswith("gp_")
                or not str(pair[1]).startswith("gn_") or any(role not in roles for role in pair)):
            raise SizeTableError(f"{where}: group {name} needs [gp role, gn role] from {', '.join(roles)}")
        groups[str(name)] = tuple(pair)
    return groups


def load_table(kit, path=None):
    """Every inverter size of the table by role, the roles of each group's
    drivers, and the layout keys. The controls' two stages must be there."""
    path = Path(path) if path else table_path(kit.NAME, "drivers")
    try:
        text = path.read_text()
    except OSError as error:
        raise SizeTableError(f"{path}: table not found") from error
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizeTableError(f"{path}: not valid TOML ({error})") from error
    roles = [name for name in data if name not in ("groups", "layout")]
    missing = [role for role in CONTROL_ROLES if role not in roles]
    if missing:
        raise SizeTableError(f"{path}: no sizes for {missing}")
    table = {role: read_entries(data[role], GATE, f"{path}: [{role}]") for role in roles}
    table["roles"] = tuple(roles)
    table["layout"] = read_entries(data.get("layout"), LAYOUT, f"{path}: [layout]")
    table["groups"] = read_groups(data.get("groups"), roles, f"{path}: [groups]")
    names = [group.name for group in cdac.load_table(kit).groups]
    if sorted(table["groups"]) != sorted(names):
        raise SizeTableError(f"{path}: [groups] names {sorted(table['groups'])}, but the array has "
                             f"the groups {sorted(names)}")
    return table


def select_net(side, name):
    return f"{side}{name}_REF"


def gate_pair(side, name):
    return f"{side}{name}_GP", f"{side}{name}_GN"


def control_output(name):
    return f"{name}_G"


def ports(table):
    """Ports in the order of the schematic's pins: selects, then the gates in
    the array's order, then the sampler controls and the supplies."""
    names = [select_net(side, name) for side in SIDES for name in table["groups"]]
    names += [net for side in SIDES for name in table["groups"] for net in gate_pair(side, name)]
    names += list(CONTROLS) + [control_output(name) for name in CONTROLS]
    return names + ["DVDD", "DVSS"]


def primitive_sizes(table):
    layout = table["layout"]
    common = {"l": layout["l"], "ring_width": layout["ring_width"], "track_width": layout["track_width"]}
    return {role: {"cell": f"{CELL}_{role}", "function": "inverter", **table[role], **common}
            for role in table["roles"]}


def gate_targets(kit):
    """x of every switch-gate pin along the array's bottom edge, and the
    array's extent, from the array as drawn."""
    layout = kdb.Layout()
    layout.dbu = kit.DBU
    block = cdac.build(layout, kit)
    targets = {}
    for net, (metal, x1, y1, x2, y2) in block.pins.items():
        if net.endswith(("_GP", "_GN")):
            if metal != "met4":
                raise ValueError(f"sar_cdac pin {net} is on {metal}, not met4")
            targets[net] = round((x1 + x2) / 2, 6)
    return targets, block.cell.dbbox()


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Column:
    """One column of the strip: its lower and upper inverter roles and the
    nets on their inputs and outputs."""
    name: str
    lower: str
    upper: str
    nets: tuple        # lower input, lower output, upper input, upper output


@dataclass(frozen=True)
class Block:
    cell: object
    pins: dict
    wires: dict
    rings: dict
    targets: dict


def columns(table, targets):
    """Sampler controls first, then every group's column in the order of its
    gate pins along the array's edge."""
    found = [Column(name, "control_first", "control_second",
                    (name, f"{name.lower()}_b", f"{name.lower()}_b", control_output(name))) for name in CONTROLS]
    groups = []
    for side in SIDES:
        for name, (gp_role, gn_role) in table["groups"].items():
            gp, gn = gate_pair(side, name)
            missing = [net for net in (gp, gn) if net not in targets]
            if missing:
                raise ValueError(f"the array has no pins {missing}")
            select = select_net(side, name)
            groups.append(((targets[gp] + targets[gn]) / 2,
                           Column(f"{side}{name}", gn_role, gp_role, (select, gn, select, gp))))
    return found + [column for _, column in sorted(groups, key=lambda item: item[0])]


def build(layout, kit, table=None, targets=None):
    table = table or load_table(kit)
    if targets is None:
        targets, _ = gate_targets(kit)
    rule = kit.RULES
    grid = kit.GRID
    keys = table["layout"]
    ring_width = keys["ring_width"]
    gap = keys["cell_gap"]

    cells = {}
    for role, size in primitive_sizes(table).items():
        cell = logic_gate.draw(layout, kit, size)
        cells[role] = (cell, take_ports(layout, kit, cell))

    drawing = Drawing(layout, kit, CELL)
    router = Router(drawing, kit, keys["track_width"])
    pitch = router.pitch

    def strap_offset(role):
        """Input strap's x from the middle of the cell's extent."""
        cell, found = cells[role]
        box = cell.dbbox()
        return middle_x(found["A"][0].label) - (box.left + box.right) / 2

    # --------------------------------------------------------------------------
    # Placement
    # --------------------------------------------------------------------------

    # Every inverter of a row sits with its pull-up track on the row's DVDD
    # bar. The controls' second stage sits one pitch right of its column,
    # so every column leaves room for that shift.
    order = columns(table, targets)
    width = max(cells[role][0].dbbox().width() for role in table["roles"])
    column_pitch = snap_up(width + gap + pitch, grid)

    def supply_y(role):
        return middle_y(cells[role][1]["AVDD"][0].metal)

    lower_roles = {column.lower for column in order}
    upper_roles = {column.upper for column in order}
    lower_y = snap_up(max(supply_y(role) - cells[role][0].dbbox().bottom for role in lower_roles), grid)
    lower_top = max(lower_y - supply_y(role) + cells[role][0].dbbox().top for role in lower_roles)
    upper_y = snap_up(lower_top + gap + max(supply_y(role) - cells[role][0].dbbox().bottom for role in upper_roles),
                      grid)
    row_y = {"lower": lower_y, "upper": upper_y}

    # The controls' columns lie left of the first gate column, so that their
    # outputs rise clear of the array's edge in the slice.
    placed, inputs = {}, {}
    for index, column in enumerate(order):
        x_in = snap((index - len(CONTROLS)) * column_pitch, grid)
        lower = place(drawing, cells[column.lower][0], cells[column.lower][1],
                      x_in - strap_offset(column.lower), None, origin_y=lower_y - supply_y(column.lower))
        # The controls' second stage takes its input one pitch over, where
        # the first stage's output rises.
        x_upper = x_in + pitch if column.name in CONTROLS else x_in
        upper = place(drawing, cells[column.upper][0], cells[column.upper][1],
                      x_upper - strap_offset(column.upper), None, origin_y=upper_y - supply_y(column.upper))
        placed[column.name] = (lower, upper)
        inputs[column.name] = x_in

    # --------------------------------------------------------------------------
    # Ring and supplies
    # --------------------------------------------------------------------------

    p_ring = ring_around(drawing, kit, "p", ring_width, gap)
    bridge_rings(drawing, p_ring, ring_width, [[placed[column.name][0].ring for column in order],
                                               [placed[column.name][1].ring for column in order]])
    bottom_edge = p_ring[1]

    # DVDD bars on metal 2 along each row's pull-up tracks, up to a metal-3
    # rail at the left end. Each cell ties its pull-down rail to its own P+
    # ring, which the bridges join to the strip's.
    track = keys["track_width"]
    rail = keys["rail_width"]
    dvdd_x = snap(p_ring[0] - gap - rail / 2, grid)
    for y in row_y.values():
        drawing.box("met2", dvdd_x - rail / 2, y - track / 2, p_ring[2] - ring_width, y + track / 2)
        router.via2(dvdd_x, y)
    drawing.box("met3", dvdd_x - rail / 2, bottom_edge, dvdd_x + rail / 2, max(row_y.values()) + rail / 2)

    # DVSS rail on metal 3 over the ring's bottom side
    bottom_y = p_ring[1] + ring_width / 2
    drawing.box("met3", p_ring[0] + rail, bottom_y - rail / 2, p_ring[2] - rail, bottom_y + rail / 2)
    for x in (p_ring[0] + rail, p_ring[2] - rail):
        router.via1(x, bottom_y)
        router.via2(x, bottom_y)

    # --------------------------------------------------------------------------
    # Inputs and outputs over the rows
    # --------------------------------------------------------------------------

    pin_bottom = snap(p_ring[1] - gap - router.wire, grid)
    channel = snap_up(p_ring[3] + gap + router.wire, grid)
    outputs = {}
    for column in order:
        lower, upper = placed[column.name]
        x_in = inputs[column.name]
        lower_in, lower_out, upper_in, upper_out = column.nets

        # select or control up from the bottom edge to the strap(s) it feeds
        reach = upper if column.name not in CONTROLS else lower
        top = middle_y(reach.ports["A"])
        router.vertical(lower_in, x_in, pin_bottom + router.wire / 2, top, layer="met4")
        router.via3(x_in, middle_y(lower.ports["A"]))
        if column.name not in CONTROLS:
            router.via3(x_in, top)

        if column.name in CONTROLS:
            # first stage's output up to the second stage's strap, second
            # stage's output one more pitch over
            x_mid = x_in + pitch
            y_out = middle_y(lower.ports["Y"])
            router.drop(x_mid, y_out)
            router.vertical(lower_out, x_mid, y_out, middle_y(upper.ports["A"]), layer="met4")
            router.via3(x_mid, middle_y(upper.ports["A"]))
            x_out = x_in + 2 * pitch
            router.drop(x_out, middle_y(upper.ports["Y"]))
            outputs[upper_out] = (x_out, middle_y(upper.ports["Y"]))
            continue

        # gate drivers: the lower (GN) output one pitch right of the strap,
        # the upper (GP) output one pitch left of it
        for cell_placed, net, x in ((lower, lower_out, x_in + pitch), (upper, upper_out, x_in - pitch)):
            y = middle_y(cell_placed.ports["Y"])
            router.drop(x, y)
            outputs[net] = (x, y)

    # --------------------------------------------------------------------------
    # Channel: gate outputs across to the array's gate pins
    # --------------------------------------------------------------------------

    # Outputs rise on metal 4 over the rows, cross on metal 2 and 3 in the
    # channel, and leave on metal 4 under each gate pin of the array. Each
    # net has its own metal-3 track, so no two nets share a layer where they
    # cross.
    gate_nets = [net for net in outputs if net in targets]
    gate_nets.sort(key=lambda net: (targets[net], net))
    channel_top = snap_up(channel + (len(gate_nets) + 2) * pitch, grid)
    top_edge = snap_up(channel_top + pitch, grid)
    for index, net in enumerate(gate_nets):
        x, y = outputs[net]
        track_y = snap(channel + (index + 2) * pitch, grid)
        target = targets[net]
        router.vertical(net, x, y, channel, layer="met4")
        router.drop(x, channel)
        router.vertical(net, x, channel, track_y, layer="met2")
        router.via2(x, track_y)
        router.horizontal(net, track_y, x, target, layer="met3")
        router.via3(target, track_y)
        router.vertical(net, target, track_y, top_edge - router.wire / 2, layer="met4")
    for name in CONTROLS:
        net = control_output(name)
        x, y = outputs[net]
        router.vertical(net, x, y, top_edge - router.wire / 2, layer="met4")

    # --------------------------------------------------------------------------
    # Ports and net names
    # --------------------------------------------------------------------------

    wire = router.wire
    pins = {}
    for column in order:
        x = inputs[column.name]
        pins[column.nets[0]] = ("met4", x - wire / 2, pin_bottom, x + wire / 2, pin_bottom + wire)
    for net in gate_nets + [control_output(name) for name in CONTROLS]:
        x = targets[net] if net in targets else outputs[net][0]
        pins[net] = ("met4", x - wire / 2, top_edge - wire, x + wire / 2, top_edge)
    pins["DVDD"] = ("met3", dvdd_x - rail / 2, bottom_edge, dvdd_x + rail / 2, bottom_edge + rail)
    pins["DVSS"] = ("met3", p_ring[0] + rail, bottom_y - rail / 2, p_ring[0] + 2 * rail, bottom_y + rail / 2)
    inner = [f"{name.lower()}_b" for name in CONTROLS]
    name_nets(drawing, pins, ports(table), router.wires, inner)

    drawing.boundary()
    return Block(drawing.cell, pins, router.wires, {"p": p_ring}, targets)


def draw(layout, kit, table=None):
    return build(layout, kit, table).cell


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def schematic(kit, table=None):
    """xschem schematic of the strip: one inverter symbol a stage, sizes as
    totals of the table's fingers."""
    table = table or load_table(kit)
    sizes = primitive_sizes(table)
    lines = [
        "v {xschem version=3.4.7 file_version=1.2", "}", "G {}",
        "K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=X1"', "}",
        "V {}", "S {}", "E {}",
        f"T {{Written by raptil.blocks.drivers from sizes/{kit.NAME}/drivers.toml}} 0 -200 0 0 0.3 0.3 {{}}",
    ]
    for index, name in enumerate(ports(table)):
        lines.append(f"C {{iopin.sym}} -400 {index * 40} 0 1 {{name=p{index + 1} lab={name}}}")

    stages = []
    for name in CONTROLS:
        stages.append(("control_first", name, f"{name.lower()}_b"))
        stages.append(("control_second", f"{name.lower()}_b", control_output(name)))
    for side in SIDES:
        for name, (gp_role, gn_role) in table["groups"].items():
            gp, gn = gate_pair(side, name)
            stages.append((gp_role, select_net(side, name), gp))
            stages.append((gn_role, select_net(side, name), gn))

    for index, (role, net_in, net_out) in enumerate(stages):
        size = sizes[role]
        x, y = 400 * (index % 8), 300 * (index // 8)
        lines.append(f"C {{inverter.sym}} {x} {y} 0 0 {{name=X{index} WP={size['p_w'] * size['p_fingers']:g} "
                     f"WN={size['n_w'] * size['n_fingers']:g} L={size['l']:g}}}")
        for offset, net in ((0, net_in), (20, net_out), (40, "DVDD"), (60, "DVSS")):
            lines.append(f"C {{lab_pin.sym}} {x - 60} {y + offset} 0 1 "
                         f"{{name=l{index}_{offset} sig_type=std_logic lab={net}}}")
    return "\n".join(lines) + "\n"


def symbol(kit, table=None):
    """xschem symbol with the pins in the schematic's order."""
    return port_symbol(ports(table or load_table(kit)))


def port_symbol(names):
    """xschem symbol of a block: a box with one pin a row on its left."""
    height = 20 * len(names)
    lines = [
        "v {xschem version=3.4.7 file_version=1.2", "}", "G {}",
        "K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=X1"', "}",
        "V {}", "S {}", "E {}",
        f"L 4 -120 -20 120 -20 {{}}", f"L 4 -120 {height} 120 {height} {{}}",
        f"L 4 -120 -20 -120 {height} {{}}", f"L 4 120 -20 120 {height} {{}}",
    ]
    for index, name in enumerate(names):
        y = 20 * index
        lines += [
            f"L 4 -140 {y} -120 {y} {{}}",
            f"B 5 -142.5 {y - 2.5} -137.5 {y + 2.5} {{name={name} dir=inout}}",
            f"T {{{name}}} -115 {y - 5} 0 0 0.12 0.12 {{}}",
        ]
    lines.append(f"T {{@name}} 125 -35 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    from raptil.kits import get_kit

    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] in (["schematic"], ["symbol"]):
        kit = get_kit(argv[1] if len(argv) > 1 else "sky130")
        sys.stdout.write((schematic if argv[0] == "schematic" else symbol)(kit))
        return 0
    kit = get_kit(argv[0] if argv else "sky130")
    layout = kdb.Layout()
    layout.dbu = kit.DBU
    try:
        block = build(layout, kit)
    except (ValueError, SizeTableError) as error:
        print(f"drivers: {error}", file=sys.stderr)
        return 1
    box = block.cell.dbbox()
    print(f"{CELL}: {box.width():.2f} um x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
