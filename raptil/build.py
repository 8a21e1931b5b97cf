# ------------------------------------------------------------------------------
# build.py   Layouts, schematic netlists and decks from the size tables
# ------------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

from raptil.kits import get_kit
from raptil.blocks import cdac, comparator, drivers, ref_buffer, slice as slice_block
from raptil.benches import (buffer_loop, buffer_psrr, cdac_sampler, cdac_weights, comparator_offset, driver_timing,
                            sampler_tracking, sar_loop, weights_match)
from raptil.benches import mim_tile as mim_tile_bench
from raptil.benches import mirror as mirror_bench
from raptil.benches import pair as pair_bench
from raptil.benches import switch as switch_bench
from raptil.primitives import (clocked_switch, decap, guard_ring, latch_pair, logic_gate, mim_tile, mirror,
                               pair, sampler, switch)
from raptil.sizes import ROOT, load_sizes

PRIMITIVES = {
    "mim_tile": mim_tile,
    "guard_ring": guard_ring,
    "pair": pair,
    "mirror": mirror,
    "switch": switch,
    "sampler": sampler,
    "latch_pair": latch_pair,
    "clocked_switch": clocked_switch,
    "logic_gate": logic_gate,
    "decap": decap,
}

# Benches whose decks follow the schematic pins of these blocks
BLOCK_BENCHES = {
    "cdac_weights":      (cdac_weights, ("sar_cdac", "sar_comparator")),
    "weights_match":     (weights_match, ("sar_cdac", "sar_comparator", "sar_slice")),
    "sampler":           (cdac_sampler, ("sar_cdac",)),
    "comparator_offset": (comparator_offset, ("sar_comparator",)),
    "buffer_loop":       (buffer_loop, ("ref_buffer", "sar_cdac")),
    "buffer_psrr":       (buffer_psrr, ("ref_buffer", "sar_cdac")),
    "sar_loop":          (sar_loop, ("sar_slice", "ref_buffer")),
    "driver_timing":     (driver_timing, ("sar_drivers", "sar_cdac")),
    "sampler_tracking":  (sampler_tracking, ("sar_drivers", "sar_cdac", "sar_comparator")),
}

BLOCKS = {
    "cdac": cdac,
    "comparator": comparator,
    "ref_buffer": ref_buffer,
    "drivers": drivers,
    "slice": slice_block,
}

BENCHES = {
    "mim_tile": mim_tile_bench,
    "pair": pair_bench,
    "mirror": mirror_bench,
    "switch": switch_bench,
}


class BuildError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# xschem
# ------------------------------------------------------------------------------

def xschem_netlist(kit, cell, out_dir):
    """Netlist an xschem cell as a .subckt with its symbol's parameter defaults."""
    source = ROOT / "xschem" / kit.NAME / f"{cell}.sch"
    symbol = ROOT / "xschem" / kit.NAME / f"{cell}.sym"
    for path in (source, symbol):
        if not path.is_file():
            raise BuildError(f"{path}: missing")
    if shutil.which("xschem") is None:
        raise BuildError("xschem is not on PATH")
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit.PROCESS_DIR / kit.XSCHEMRC

    # xschem exits 1 without a netlist when HOME has no .xschem folder. It
    # finds a block's "./cell.sym" from the folder that it runs in.
    with tempfile.TemporaryDirectory() as home:
        Path(home, ".xschem").mkdir()
        env = dict(os.environ, HOME=home)
        run = subprocess.run(
            ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
             "--tcl", "set lvs_netlist 1; set undo_type memory", "-o", str(out_dir), str(source)],
            env=env, capture_output=True, text=True, cwd=source.parent)
    netlist = out_dir / f"{cell}.spice"
    if run.returncode != 0 or not netlist.is_file():
        raise BuildError(f"xschem failed on {source}:\n{run.stdout}{run.stderr}")

    defaults = symbol_defaults(symbol)
    text = netlist.read_text()
    header = re.compile(rf"^(\.subckt {cell} [^\n]*)$", re.MULTILINE)
    if not header.search(text):
        raise BuildError(f"{netlist}: no .subckt {cell} line")
    if defaults:
        text = header.sub(lambda match: match.group(1) + " " + defaults, text, count=1)
    netlist.write_text(text)
    return text


def symbol_defaults(symbol):
    """Parameter defaults from a symbol's template, without its name and its
    multiplicity m, which multiplies an instance and is no parameter."""
    match = re.search(r'template="([^"]*)"', symbol.read_text())
    if not match:
        return ""
    return " ".join(item for item in match.group(1).split()
                    if not item.lower().startswith(("name=", "m=")))


# ------------------------------------------------------------------------------
# Primitives
# ------------------------------------------------------------------------------

def build_primitive(kit, name, module, out):
    gds_dir = out / "gds"
    netlist_dir = out / "netlist"
    xschem_dir = out / "xschem"
    for folder in (gds_dir, netlist_dir, xschem_dir):
        folder.mkdir(parents=True, exist_ok=True)

    cells = {cell: xschem_netlist(kit, cell, xschem_dir) for cell in module.XSCHEM_CELLS}
    built = []
    for size in load_sizes(kit.NAME, name):
        layout = kdb.Layout()
        layout.dbu = kit.DBU
        cell = module.draw(layout, kit, size)
        layout.write(str(gds_dir / f"{size['cell']}.gds"))

        text = [f"* {size['cell']}: written by raptil.build from sizes/{kit.NAME}/{name}.toml\n"]
        text += [cells[cell_name] for cell_name in module.XSCHEM_CELLS]
        text.append(module.size_netlist(kit, size))
        (netlist_dir / f"{size['cell']}.spice").write_text("\n".join(text))
        built.append(cell.name)
    return built


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

def build_block(kit, name, module, out):
    """A block's layout, and its schematic's netlist with every subcircuit
    that it uses."""
    gds_dir = out / "gds"
    netlist_dir = out / "netlist"
    xschem_dir = out / "xschem"
    for folder in (gds_dir, netlist_dir, xschem_dir):
        folder.mkdir(parents=True, exist_ok=True)

    layout = kdb.Layout()
    layout.dbu = kit.DBU
    cell = module.draw(layout, kit)
    if cell.name != module.CELL or len(list(layout.each_top_cell())) != 1:
        raise BuildError(f"{name}: the layout's only top cell must be {module.CELL}")
    layout.write(str(gds_dir / f"{module.CELL}.gds"))

    text = xschem_netlist(kit, module.CELL, xschem_dir)
    header = f"* {module.CELL}: written by raptil.build from xschem/{kit.NAME}/{module.CELL}.sch\n"
    (netlist_dir / f"{module.CELL}.spice").write_text(header + text)
    return module.CELL


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build layouts and netlists from the size tables.")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--out", default=str(ROOT / "build"))
    args = parser.parse_args(argv)
    try:
        kit = get_kit(args.kit)
        # xschem runs from the schematic's folder, so the output folder
        # must not be relative.
        out = Path(args.out).resolve() / kit.NAME
        for name, module in PRIMITIVES.items():
            cells = build_primitive(kit, name, module, out)
            print(f"{name}: {' '.join(cells)}")
        for name, module in BLOCKS.items():
            print(f"{name}: {build_block(kit, name, module, out)}")
        bench_dir = out / "benches"
        bench_dir.mkdir(parents=True, exist_ok=True)
        for name, module in BENCHES.items():
            (bench_dir / f"{name}.sp").write_text(module.deck(kit, load_sizes(kit.NAME, name)))
            print(f"bench {name}: {bench_dir / f'{name}.sp'}")
        ports = {}
        for cell in {cell for _, cells in BLOCK_BENCHES.values() for cell in cells}:
            netlist = (out / "netlist" / f"{cell}.spice").read_text()
            ports[cell] = cdac_weights.subckt_ports(netlist, cell)
        for name, (module, cells) in BLOCK_BENCHES.items():
            text = module.deck(kit, *(ports[cell] for cell in cells))
            (bench_dir / f"{name}.sp").write_text(text)
            print(f"bench {name}: {bench_dir / f'{name}.sp'}")
    except (BuildError, ValueError) as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
