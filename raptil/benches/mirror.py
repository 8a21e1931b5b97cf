# ------------------------------------------------------------------------------
# mirror.py   Cascode mirror bench: deck writer and post-processing
# ------------------------------------------------------------------------------
# An ideal source from the supply drives IBIAS into IN, and a voltage source
# holds OUT and reads Iout. The 1:4 size runs its output cascode at the highest
# current density. At every corner it reaches the model's saturation voltage
# near 0.75 V and half of its 1.2 V output resistance near 0.9 V, so OUT is held
# at 1.0 V. The compliance follows VGS and not the supply, so OUT does not move
# with {vdd}, and 0.6 V remains above it for a PMOS load at 1.62 V. The output
# resistance comes from a low-frequency AC point at that operating point.

import math
import sys

from raptil.analysis.capacitance import MeasurementError
from raptil.analysis.records import record_lines
from raptil.benches import post
from raptil.primitives.mirror import PORTS, ratio

IBIAS = 10e-6
VOUT = 1.0
FREQUENCY = 10.0
RECORD = "mirror.txt"


def deck(kit, sizes):
    lines = [
        "mirror bench: copy error and output resistance at 10 uA in",
        f"* written by raptil.build from sizes/{kit.NAME}/mirror.toml",
        "",
        f".param vout={VOUT:g}",
        "VSUP vdd 0 dc {vdd}",
        "",
    ]
    measure_op = []
    measure_ac = []
    for index, size in enumerate(sizes):
        nodes = {"IN": f"in{index}", "OUT": f"out{index}", "VSS": "0"}
        lines += [
            f"IIN{index} vdd in{index} dc {IBIAS:g}",
            f"XM{index} {' '.join(nodes[port] for port in PORTS)} {size['cell']}",
            f"VOUT{index} out{index} 0 dc {{vout}} ac 1",
            "",
        ]
        # Operating-point values are kept in shell variables, which outlive
        # the switch to the AC plot.
        measure_op += [
            f"let iout = -i(vout{index})",
            f"let vin = v(in{index})",
            f"let vout = v(out{index})",
            f'set iout{index} = "$&iout"',
            f'set vin{index} = "$&vin"',
            f'set vout{index} = "$&vout"',
        ]
        measure_ac += [
            f"let gout = -real(i(vout{index}))",
            f'echo "size {size["cell"]} $iout{index} $&gout $vin{index} $vout{index}" >> {RECORD}',
        ]

    lines += [
        ".control",
        "set num_threads=1",
        f"shell rm -f {RECORD}",
        "op",
        *measure_op,
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        *measure_ac,
        f'echo "end" >> {RECORD}',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Post-processing
# ------------------------------------------------------------------------------

def read_record(text):
    """(Iout in A, output conductance in S, V(IN) and V(OUT) in V) by cell."""
    found = {}
    for number, words, line in record_lines(text):
        values = None
        if words[0] == "size" and len(words) == 6:
            try:
                values = tuple(float(word) for word in words[2:])
            except ValueError:
                pass
        if values is None:
            raise MeasurementError(f"line {number} of the record is not understood: {line!r}")
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"line {number} of the record holds a value that is not finite: {line!r}")
        if words[1] in found:
            raise MeasurementError(f"{words[1]} appears twice in the record")
        found[words[1]] = values
    return found


def figures(iout, gout, ratio, iin=IBIAS):
    """Copy error in % and output resistance in kohm of one size."""
    if not gout > 0:
        raise MeasurementError(f"output conductance {gout} S is not positive")
    if not iout > 0:
        raise MeasurementError(f"output current {iout} A does not flow into OUT")
    error_pct = abs(iout / (ratio * iin) - 1) * 100
    return error_pct, 1 / gout / 1e3


def report(text, ratios):
    """Figures of each size; ratios maps each cell to Iout / Iin."""
    found = read_record(text)
    lines = []
    for cell, value in ratios.items():
        if cell not in found:
            raise MeasurementError(f"the record holds nothing for {cell}")
        iout, gout, vin, vout = found[cell]
        error_pct, rout_kohm = figures(iout, gout, value)
        lines += [
            f"* {cell}: Iout {iout * 1e6:.6g} uA with OUT at {vout:.4g} V and IN at {vin:.4g} V",
            f"error_pct = {error_pct:.5g}",
            f"rout_kohm = {rout_kohm:.6g}",
        ]
    return "\n".join(lines)


def main(argv=None):
    from raptil.kits import get_kit
    from raptil.sizes import load_sizes

    argv = sys.argv[1:] if argv is None else argv
    kit = get_kit(argv[0] if argv else "sky130")
    ratios = {size["cell"]: ratio(size) for size in load_sizes(kit.NAME, "mirror")}
    return post("mirror", RECORD, argv[1:], lambda text: report(text, ratios))


if __name__ == "__main__":
    sys.exit(main())
