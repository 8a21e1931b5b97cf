# ------------------------------------------------------------------------------
# mismatch.py   Measured mismatch sigmas against their hand values
# ------------------------------------------------------------------------------

import csv
import math
import sys
from pathlib import Path

from raptil.analysis.capacitance import MeasurementError, hand_mismatch_pct

# The 40-sample sigma has a standard error near 11 %, so this band holds a
# correct run and still rejects a factor of 2 either way.
LOW_RATIO = 0.7
HIGH_RATIO = 1.4

ROW = "unit_mismatch"
UNIT_UM = 2.5
UNITS_IN_TILE = 16

# The middle size of each kind feeds the mismatch rows.
MISMATCH_CELLS = {
    "mismatch_n_mv": "pair_n_medium",
    "mismatch_p_mv": "pair_p_medium",
}

# Pair rows and the size that each one measures
PAIR_ROWS = {f"pair_{figure.removesuffix('_mv')}": cell for figure, cell in MISMATCH_CELLS.items()}


def expected_pct(kit):
    """Sigma of one unit's deviation from the mean of its 16-unit tile."""
    unit = hand_mismatch_pct(kit.MIM_MISMATCH_PCT_UM, UNIT_UM, kit.MIM_WIDTH_OFFSET_UM)
    return unit * math.sqrt((UNITS_IN_TILE - 1) / UNITS_IN_TILE)


def pair_offset_sigma_mv(kit, size):
    """Offset sigma of a pair whose devices have the size's fingers each.
    Every finger draws its own threshold, and at equal currents the offset
    is the difference of the two devices' mean thresholds."""
    finger = kit.vth_sigma_mv(size["kind"], size["w"], size["l"])
    return math.sqrt(2) * finger / math.sqrt(size["fingers"])


def hand_values(kit, pair_sizes):
    """Hand value of every mismatch row, with its unit."""
    by_cell = {size["cell"]: size for size in pair_sizes}
    values = {ROW: (expected_pct(kit), "%")}
    for row, cell in PAIR_ROWS.items():
        if cell not in by_cell:
            raise MeasurementError(f"the pair size {cell} of row {row} is not in the size table")
        values[row] = (pair_offset_sigma_mv(kit, by_cell[cell]), "mV")
    return values
def compare(measured_pct, hand_pct, low=LOW_RATIO, high=HIGH_RATIO):
    if not hand_pct > 0:
        raise MeasurementError(f"hand value {hand_pct} is not a sigma")
    ratio = measured_pct / hand_pct
    return low <= ratio <= high, ratio


def read_row(path, row=ROW):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no values file, so signoff's spec check has not run")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "value"} <= set(reader.fieldnames):
            raise MeasurementError(f"{path}: no row and value columns")
        values = []
        for line in reader:
            if line["row"] != row:
                continue
            try:
                values.append(float(line["value"]))
            except (TypeError, ValueError) as error:
                raise MeasurementError(f"{path}: {row} value {line['value']!r} is not a number") from error
    if len(values) != 1:
        raise MeasurementError(f"{path}: expected one {row} value, found {len(values)}")
    return values[0]


def main(argv=None):
    from raptil.kits import get_kit
    from raptil.sizes import load_sizes

    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m raptil.analysis.mismatch VALUES_CSV", file=sys.stderr)
        return 2
    kit = get_kit("sky130")
    status = 0
    try:
        hands = hand_values(kit, load_sizes(kit.NAME, "pair"))
        for row, (hand, unit) in hands.items():
            measured = read_row(argv[0], row)
            held, ratio = compare(measured, hand)
            verdict = "agrees" if held else "DISAGREES"
            print(f"{row}: sigma {measured:.4f} {unit} against hand value {hand:.4f} {unit} "
                  f"(ratio {ratio:.3f}, band {LOW_RATIO} to {HIGH_RATIO}): {verdict}")
            status |= not held
    except MeasurementError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    return status


if __name__ == "__main__":
    sys.exit(main())
