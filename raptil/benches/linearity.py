# ------------------------------------------------------------------------------
# linearity.py   DNL and INL from the capacitor DAC's measured weights
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

from raptil.analysis.sar import SarLoop, read_steps
from raptil.analysis.sar_linearity import linearity, worst
from raptil.benches import cdac_weights, post

# Unit mismatch of the reference library's older MIM model, 2.8 % / sqrt(area)
OLDER_MODEL_SIGMA = 0.028 / 2.5


def span_gain(weights):
    """Array gain that sets the differential span: the mean of the sides."""
    return sum(weights.array_gain(side) for side in cdac_weights.SIDES) / len(cdac_weights.SIDES)


def figures(weights, steps):
    loop = SarLoop(weights.volts, span_gain(weights), cdac_weights.VREFP, steps=steps)
    result = linearity(loop)
    dnl_code, dnl = worst(result.dnl)
    inl_code, inl = worst(result.inl)
    return dnl_code, dnl, inl_code, inl, result.monotonic


def older_model_weights(weights, steps, seed):
    """The measured weights with one more draw of group mismatch at the older
    model's unit sigma, which a group of n units divides by sqrt(n)."""
    generator = np.random.default_rng(seed)
    drawn = {}
    for side, group in steps.nets:
        sigma = OLDER_MODEL_SIGMA / np.sqrt(steps.units(group))
        drawn[(side, group)] = weights.volts[(side, group)] * (1 + generator.normal(0.0, sigma))
    return cdac_weights.Weights(drawn, weights.farads, weights.tops)


def report(text):
    weights = cdac_weights.read_record(text)
    steps = read_steps()
    dnl_code, dnl, inl_code, inl, monotonic = figures(weights, steps)
    seed = int(os.environ.get("SIGNOFF_SEED", "0") or 0)
    _, older_dnl, _, _, _ = figures(older_model_weights(weights, steps, seed), steps)

    lines = [f"* weight of {cdac_weights.plate_pin(side, group)}: {weights.volts[(side, group)] * 1e3:.4f} mV"
             for side, group in steps.nets]
    lines += [
        f"* array gain P {weights.array_gain('P'):.5f}, N {weights.array_gain('N'):.5f}",
        f"* worst DNL at code {dnl_code}, worst INL at code {inl_code}, "
        f"{'monotonic' if monotonic else 'not monotonic'}",
        f"* older MIM model draw with seed {seed}",
        f"dnl_lsb = {abs(dnl):.6g}",
        f"inl_lsb = {abs(inl):.6g}",
        f"array_gain = {min(weights.array_gain(side) for side in cdac_weights.SIDES):.6g}",
        f"dnl_older_model_lsb = {abs(older_dnl):.6g}",
    ]
    return "\n".join(lines)


def main(argv=None):
    return post("linearity", cdac_weights.RECORD, sys.argv[1:] if argv is None else argv, report)


if __name__ == "__main__":
    sys.exit(main())
