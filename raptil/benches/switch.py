# ------------------------------------------------------------------------------
# switch.py   Bottom-plate switch bench: deck writer and post-processing
# ------------------------------------------------------------------------------
# The on-resistance is the slope between two DC points a few mV from the
# leg's own rail, so leakage of the other leg drops out of it. The settling
# step drives its group of kit MIM units into a top plate that the rest of
# the side and the comparator's input hold, so the load follows the corner.

import math
import sys

from raptil.analysis.capacitance import MeasurementError
from raptil.analysis.records import record_lines
from raptil.benches import post
from raptil.primitives.switch import PORTS

RECORD = "switch.txt"
LEGS = ("reference", "ground")

# DC points: drop across the leg in V
DROPS = (0.002, 0.004)

# Capacitor DAC that a switch drives
VREF         = 1.0       # V, reference buffer output at every corner
UNIT_UM      = 2.5       # MIM unit side
UNIT_F       = 14.05e-15 # MIM unit at tt, for the bottom-plate estimate
BOTTOM_SHARE = 0.10      # bottom plate to substrate, share of its units
COMPARATOR_F = 60e-15    # comparator input on the top plate
SIDE_UNITS   = 128
TOP_GAIN     = 0.94      # top-plate step over bottom-plate step, whole side
LSB          = 7.34e-3   # V on the top plate for a one-unit step
TOLERANCE    = 0.1       # LSB

# Gate steps: the off leg breaks at BREAK and the on leg makes GAP later.
BREAK        = 1e-9
GAP          = 50e-12
EDGE         = 20e-12
STOP         = 5e-9
STEP         = 2e-12


def settle_band(units):
    """Bottom-plate error in V that leaves the tolerance on the top plate."""
    return TOLERANCE * LSB / (units * TOP_GAIN / SIDE_UNITS)


def instance(name, cell, **nets):
    """Instance line with the rails on the bench's VREFP and ground."""
    nets = {"VREFP": "vref", "VREFN": "0", **nets}
    return f"{name} {' '.join(nets[port] for port in PORTS)} {cell}"


def load(name, plate, units):
    """A group of units from the bottom plate to a top plate that the rest
    of the side and the comparator's input tie to ground. The top plate
    gets a DC path of 1 Gohm, which the 5 ns step cannot see, because a node
    held by capacitors alone leaves the operating point singular."""
    mim = f"sky130_fd_pr__cap_mim_m3_1 w={UNIT_UM:g} l={UNIT_UM:g}"
    top = f"{name.lower()}_top"
    return [
        f"XG{name} {top} {plate} {mim} m={units}",
        f"XR{name} {top} 0 {mim} m={SIDE_UNITS - units}",
        f"CC{name} {top} 0 {COMPARATOR_F:.6g}",
        f"RT{name} {top} 0 1e9",
        f"CB{name} {plate} 0 {BOTTOM_SHARE * units * UNIT_F:.6g}",
    ]


def make_time():
    return BREAK + GAP + EDGE / 2


def deck(kit, sizes):
    make = BREAK + GAP
    lines = [
        "switch bench: on-resistance and settling of each leg",
        f"* written by raptil.build from sizes/{kit.NAME}/switch.toml",
        "",
        "* rails",
        f"VREF  vref 0 dc {{{VREF} + 0}}",
        "VHIGH high 0 dc {vdd}",
        f"VDROP drop 0 dc {DROPS[0]:g}",
        "* reference leg's OUT sits the drop below VREFP",
        "EREF  rout vref drop 0 -1",
        "",
        "* gates of the steps to VREFP (s) and to VREFN (f)",
        f"VGPS gps 0 pwl(0 {{vdd}} {make:.6g} {{vdd}} {make + EDGE:.6g} 0)",
        f"VGNS gns 0 pwl(0 {{vdd}} {BREAK:.6g} {{vdd}} {BREAK + EDGE:.6g} 0)",
        f"VGPF gpf 0 pwl(0 0 {BREAK:.6g} 0 {BREAK + EDGE:.6g} {{vdd}})",
        f"VGNF gnf 0 pwl(0 0 {make:.6g} 0 {make + EDGE:.6g} {{vdd}})",
        "",
    ]
    control = []
    for index, size in enumerate(sizes):
        cell = size["cell"]
        units = size["units"]
        lines += [
            f"* {cell}, {units}-unit group",
            instance(f"XR{index}", cell, OUT=f"r{index}_out", GP="0", GN="0"),
            f"VMR{index} rout r{index}_out dc 0",
            instance(f"XG{index}", cell, OUT=f"g{index}_out", GP="high", GN="high"),
            f"VMG{index} drop g{index}_out dc 0",
            instance(f"XS{index}", cell, OUT=f"s{index}_out", GP="gps", GN="gns"),
            *load(f"S{index}", f"s{index}_out", units),
            instance(f"XF{index}", cell, OUT=f"f{index}_out", GP="gpf", GN="gnf"),
            *load(f"F{index}", f"f{index}_out", units),
            "",
        ]
        for leg, current in (("reference", f"-i(vmr{index})"), ("ground", f"i(vmg{index})")):
            control.append(f"let current = {current}")
            for point in range(len(DROPS)):
                control += [
                    f"let point_volts = volts[{point}]",
                    f"let point_current = current[{point}]",
                    f'echo "point {cell} {leg} $&point_volts $&point_current" >> {RECORD}',
                ]

    # The crossing is interpolated between the last sample outside the band
    # and the next, with the vectors of the run rather than meas, whose
    # printed result would read as a figure.
    settle = [
        "let index = vector(length(time))",
        "let last = length(time) - 1",
    ]
    for index, size in enumerate(sizes):
        band = settle_band(size["units"])
        for leg, node, level, outside in (("reference", f"s{index}_out", VREF - band, "lt"),
                                          ("ground", f"f{index}_out", band, "gt")):
            settle += [
                f"let wave = v({node})",
                f"let k = vecmax(index * (wave {outside} {level:.6g}))",
                # A plate still outside its band at the end leaves k on the
                # last sample; one step back keeps k + 1 in range, and the
                # final value in the record then fails the post step.
                "let k = k - (k gt (last - 1))",
                "let t1 = time[k]",
                "let t2 = time[k + 1]",
                "let v1 = wave[k]",
                "let v2 = wave[k + 1]",
                f"let settle = t1 + ({level:.6g} - v1) * (t2 - t1) / (v2 - v1) - {make_time():.6g}",
                "let final = wave[last]",
                f'echo "settle {size["cell"]} {leg} $&settle $&final" >> {RECORD}',
            ]

    # Only the vectors read back are kept: an extracted cell has thousands
    # of nodes, which the transient would otherwise store at every step.
    kept = ["v(drop)"]
    for index in range(len(sizes)):
        kept += [f"vmr{index}#branch", f"vmg{index}#branch", f"v(s{index}_out)", f"v(f{index}_out)"]

    lines += [
        ".control",
        "set num_threads=1",
        f"shell rm -f {RECORD}",
        f"save {' '.join(kept)}",
        f"dc vdrop {DROPS[0]:g} {DROPS[1]:g} {DROPS[1] - DROPS[0]:g}",
        "let volts = v(drop)",
        *control,
        f"tran {STEP:g} {STOP:g}",
        *settle,
        f'echo "end" >> {RECORD}',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Post-processing
# ------------------------------------------------------------------------------

def read_record(text):
    """DC points and (settling time, final volts) by (cell, leg) from the
    bench's record."""
    points, settles = {}, {}
    for number, words, line in record_lines(text):
        try:
            if words[0] == "point" and len(words) == 5 and words[2] in LEGS:
                points.setdefault((words[1], words[2]), []).append((float(words[3]), float(words[4])))
                continue
            if words[0] == "settle" and len(words) == 5 and words[2] in LEGS:
                settles[(words[1], words[2])] = (float(words[3]), float(words[4]))
                continue
        except ValueError:
            pass
        raise MeasurementError(f"line {number} of the record is not understood: {line!r}")
    return points, settles


def resistance(points, where):
    """dV/dI between the two DC points of one leg."""
    if len(points) != len(DROPS):
        raise MeasurementError(f"{where}: expected {len(DROPS)} DC points, got {len(points)}")
    (volts_1, current_1), (volts_2, current_2) = points
    for value in (volts_1, current_1, volts_2, current_2):
        if not math.isfinite(value):
            raise MeasurementError(f"{where}: DC point {value} is not finite")
    if current_2 == current_1:
        raise MeasurementError(f"{where}: the current does not move between the DC points")
    ohms = (volts_2 - volts_1) / (current_2 - current_1)
    if not ohms > 0:
        raise MeasurementError(f"{where}: on-resistance {ohms:.4g} ohm is not positive")
    return ohms


def settling(settle, final, leg, units, where):
    """Settling time in s, once the plate has ended inside its band."""
    band = settle_band(units)
    target = VREF if leg == "reference" else 0.0
    if not (math.isfinite(settle) and math.isfinite(final)):
        raise MeasurementError(f"{where}: settling record {settle} s, {final} V is not finite")
    if abs(final - target) > band:
        raise MeasurementError(f"{where}: the plate ends at {final:.4g} V, outside {target:g} V "
                               f"+/- {band:.4g} V, so it never settled")
    if settle <= 0:
        raise MeasurementError(f"{where}: settling time {settle:.4g} s is not after the step")
    return settle


def figures(text, cells):
    """(cell, leg, ron_ohm, settle_ps) for each cell in order, reference leg
    first. cells maps each cell to the units of its group."""
    points, settles = read_record(text)
    result = []
    for cell, units in cells.items():
        for leg in LEGS:
            where = f"{cell} {leg} leg"
            if (cell, leg) not in points:
                raise MeasurementError(f"the record holds no DC points for the {where}")
            if (cell, leg) not in settles:
                raise MeasurementError(f"the record holds no settling time for the {where}")
            ohms = resistance(points[(cell, leg)], where)
            settle = settling(*settles[(cell, leg)], leg, units, where)
            result.append((cell, leg, ohms, settle * 1e12))
    return result


def report(text, cells):
    lines = []
    for cell, leg, ohms, settle_ps in figures(text, cells):
        lines += [
            f"* {cell} {leg}",
            f"ron_ohm = {ohms:.5g}",
            f"settle_ps = {settle_ps:.5g}",
        ]
    return "\n".join(lines)


def main(argv=None):
    from raptil.kits import get_kit
    from raptil.sizes import load_sizes

    argv = sys.argv[1:] if argv is None else argv
    kit = get_kit(argv[0] if argv else "sky130")
    cells = {size["cell"]: size["units"] for size in load_sizes(kit.NAME, "switch")}
    return post("switch", RECORD, argv[1:], lambda text: report(text, cells))


if __name__ == "__main__":
    sys.exit(main())
