# ------------------------------------------------------------------------------
# pair.py   Matched-pair bench: deck writer and post-processing
# ------------------------------------------------------------------------------
# Each pair is biased as a differential pair from an ideal tail, with both
# drains held at one voltage. G1 sits at the common mode and G2 is swept
# around it, and the offset is the G2 - G1 at which the drain currents are
# equal. One DC sweep serves every size.

import sys

from raptil.analysis.capacitance import MeasurementError
from raptil.analysis.mismatch import MISMATCH_CELLS
from raptil.analysis.offset import offsets_mv
from raptil.benches import post
from raptil.primitives.pair import size_ports

RECORD = "pair.txt"

# Drain current of each device, per square of its total W/L
CURRENT_PER_SQUARE_UA = 0.5
SWEEP_MV = 100.0
STEP_MV = 0.5


def device_current_ua(size):
    return CURRENT_PER_SQUARE_UA * size["w"] * size["fingers"] / size["l"]


def deck(kit, sizes):
    lines = [
        "pair bench: systematic and mismatch gate offset of the matched pairs",
        f"* written by raptil.build from sizes/{kit.NAME}/pair.toml",
        "",
        "VSUP vsup 0 dc {vdd}",
        "VCM cm 0 dc {vdd/2}",
        "VOFF g2 cm dc 0",
        "VDRAIN dr 0 dc {vdd/2}",
        "",
    ]
    names = []
    for index, size in enumerate(sizes):
        tail = 2 * device_current_ua(size)
        nodes = {"D1": f"d1_{index}", "D2": f"d2_{index}", "G1": "cm", "G2": "g2", "S": f"s_{index}"}
        if size["kind"] == "nfet":
            nodes["B"] = "0"
            tail_line = f"ITAIL{index} s_{index} 0 dc {tail:g}u"
        else:
            nodes["B"] = "vsup"
            nodes["SUB"] = "0"
            tail_line = f"ITAIL{index} vsup s_{index} dc {tail:g}u"
        lines += [
            f"X{index} {' '.join(nodes[port] for port in size_ports(size))} {size['cell']}",
            tail_line,
            f"VD1_{index} dr d1_{index} dc 0",
            f"VD2_{index} dr d2_{index} dc 0",
            "",
        ]
        names.append((index, size["cell"]))

    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc voff {-SWEEP_MV / 1e3:g} {SWEEP_MV / 1e3:g} {STEP_MV / 1e3:g}",
        *[f"let {cell} = i(vd1_{index}) - i(vd2_{index})" for index, cell in names],
        f"wrdata {RECORD} {' '.join(cell for _, cell in names)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Post-processing
# ------------------------------------------------------------------------------

def report(text, cells, mismatch_cells=MISMATCH_CELLS):
    offsets = offsets_mv(text, cells)
    lines = []
    for cell in cells:
        lines += [f"* {cell}: signed offset {offsets[cell]:.6g} mV", f"offset_mv = {abs(offsets[cell]):.6g}"]
    for figure, cell in mismatch_cells.items():
        if cell not in offsets:
            raise MeasurementError(f"the mismatch cell {cell} is not among the bench's sizes")
        lines.append(f"{figure} = {offsets[cell]:.6g}")
    return "\n".join(lines)


def main(argv=None):
    from raptil.kits import get_kit
    from raptil.sizes import load_sizes

    argv = sys.argv[1:] if argv is None else argv
    kit = get_kit(argv[0] if argv else "sky130")
    cells = [size["cell"] for size in load_sizes(kit.NAME, "pair")]
    return post("pair", RECORD, argv[1:], lambda text: report(text, cells))


if __name__ == "__main__":
    sys.exit(main())
