# ------------------------------------------------------------------------------
# mim_tile.py   MIM tile bench: deck writer and post-processing
# ------------------------------------------------------------------------------
# The top plate of each tile is driven at 1 MHz and every other port is held at
# AC ground, so the current in each bottom-plate source is that unit's
# capacitance to the top plate. One AC point serves every size at once.

import math
import sys

from raptil.analysis.capacitance import MeasurementError, tile_figures
from raptil.analysis.records import record_lines
from raptil.benches import post
from raptil.primitives.mim_tile import size_ports, unit_names

FREQUENCY = 1e6
RECORD = "mim_tile.txt"

# Active unit whose deviation feeds the mismatch row, on the slice's unit size
MISMATCH_CELL = "mim_tile_2p5_4x4"
MISMATCH_UNIT = 5


def deck(kit, sizes):
    lines = [
        "mim_tile bench: unit capacitance, spread and top-plate parasitic",
        f"* written by raptil.build from sizes/{kit.NAME}/mim_tile.toml",
        "",
    ]
    control = []
    omega = 2 * math.pi * FREQUENCY
    for index, size in enumerate(sizes):
        ports = size_ports(size)
        nodes = [f"t{index}_{port.lower()}" for port in ports]
        lines.append(f"XT{index} {' '.join(nodes)} {size['cell']}")
        lines.append(f"VT{index}_top t{index}_top 0 dc 0 ac 1")
        for port, node in zip(ports[1:], nodes[1:]):
            lines.append(f"VT{index}_{port.lower()} {node} 0 dc 0")
        lines.append("")

        control.append(f"let c = -imag(i(vt{index}_top))/{omega:.10g}")
        control.append(f'echo "total {size["cell"]} $&c" >> {RECORD}')
        for unit, name in enumerate(unit_names(size["rows"], size["columns"])):
            control.append(f"let c = imag(i(vt{index}_{name.lower()}))/{omega:.10g}")
            control.append(f'echo "unit {size["cell"]} {unit} $&c" >> {RECORD}')

    lines += [
        ".control",
        "set num_threads=1",
        f"shell rm -f {RECORD}",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        *control,
        f'echo "end" >> {RECORD}',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Post-processing
# ------------------------------------------------------------------------------

def read_record(text):
    """Units and totals by cell from the bench's record."""
    units, totals = {}, {}
    for number, words, line in record_lines(text):
        try:
            if words[0] == "unit" and len(words) == 4:
                units.setdefault(words[1], {})[int(words[2])] = float(words[3])
                continue
            if words[0] == "total" and len(words) == 3:
                totals[words[1]] = float(words[2])
                continue
        except ValueError:
            pass
        raise MeasurementError(f"line {number} of the record is not understood: {line!r}")
    return units, totals


def figures_by_cell(text, cells):
    units, totals = read_record(text)
    result = {}
    for cell, count in cells.items():
        if cell not in totals or cell not in units:
            raise MeasurementError(f"the record holds nothing for {cell}")
        if sorted(units[cell]) != list(range(count)):
            raise MeasurementError(f"{cell}: expected units 0 to {count - 1}, got {sorted(units[cell])}")
        result[cell] = tile_figures([units[cell][index] for index in range(count)], totals[cell])
    return result


def report(text, cells, mismatch_cell=MISMATCH_CELL, mismatch_unit=MISMATCH_UNIT):
    lines = []
    results = figures_by_cell(text, cells)
    for cell, figures in results.items():
        lines += [
            f"* {cell}: worst unit B{figures.worst_unit}",
            f"unit_ff = {figures.unit_ff:.5g}",
            f"spread_pct = {figures.spread_pct:.5g}",
            f"top_parasitic_pct = {figures.top_parasitic_pct:.5g}",
        ]
    if mismatch_cell not in results:
        raise MeasurementError(f"the mismatch unit's cell {mismatch_cell} is not in the record")
    lines.append(f"unit_error_pct = {results[mismatch_cell].unit_error_pct[mismatch_unit]:.5g}")
    return "\n".join(lines)


def main(argv=None):
    from raptil.kits import get_kit
    from raptil.sizes import load_sizes

    argv = sys.argv[1:] if argv is None else argv
    kit = get_kit(argv[0] if argv else "sky130")
    cells = {size["cell"]: size["rows"] * size["columns"] for size in load_sizes(kit.NAME, "mim_tile")}
    return post("mim_tile", RECORD, argv[1:], lambda text: report(text, cells))


if __name__ == "__main__":
    sys.exit(main())
