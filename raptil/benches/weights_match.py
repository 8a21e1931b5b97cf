# ------------------------------------------------------------------------------
# weights_match.py   Slice weights against the array's own
# ------------------------------------------------------------------------------
# One run measures the weights twice: on the extracted sar_cdac with its
# bottom-plate pins driven and the comparator on its top plates, and on the
# extracted slice through its drivers and buffer.

import sys

from raptil.analysis.capacitance import MeasurementError
from raptil.analysis.sar import read_steps
from raptil.benches import cdac_weights, folder_post, read_records, slice_weights

PREFIX = "s"


def deck(kit, cdac_ports, comparator_ports, slice_ports):
    steps = read_steps()
    circuit = ["* the whole slice", *slice_weights.circuit(slice_ports, steps, PREFIX), ""]
    control = [*slice_weights.control(steps, PREFIX), f'echo "end" >> {slice_weights.RECORD}']
    text = cdac_weights.deck(kit, cdac_ports, comparator_ports, steps=steps, circuit=circuit, control=control)
    return text.replace("cdac_weights bench: weight and charge of every bottom-plate net",
                        "weights_match bench: weights of sar_cdac and of the whole slice in one run", 1)


def differences(array, whole):
    """Relative difference of every net's weight on the slice from its
    weight on the array, by net."""
    missing = [key for key in array.volts if key not in whole.volts]
    if missing or len(array.volts) != len(whole.volts):
        raise MeasurementError(f"the two records differ in their nets: {missing or 'extra nets'}")
    return {key: whole.volts[key] / array.volts[key] - 1 for key in array.volts}


def report(folder):
    array_text, whole_text = read_records(folder, (cdac_weights.RECORD, slice_weights.RECORD))
    array = cdac_weights.read_record(array_text)
    whole = slice_weights.read_record(whole_text, prefix=PREFIX)
    found = differences(array, whole)
    worst = max(found, key=lambda key: abs(found[key]))
    gains = {name: min(weights.array_gain(side) for side in cdac_weights.SIDES)
             for name, weights in (("array", array), ("slice", whole))}
    return "\n".join([
        f"* largest difference at {slice_weights.select_of(*worst)}: {found[worst] * 100:+.3f} %",
        f"* array gain {gains['array']:.5f} on sar_cdac, {gains['slice']:.5f} on the slice",
        f"weight_error_pct = {abs(found[worst]) * 100:.6g}",
    ])


def main(argv=None):
    return folder_post("weights_match", report, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
