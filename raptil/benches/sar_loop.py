# ------------------------------------------------------------------------------
# sar_loop.py   SNDR of the behavioural loop on measured weights
# ------------------------------------------------------------------------------

import os
import sys

from raptil.analysis.capacitance import MeasurementError
from raptil.analysis.fft import sine_inputs, sndr_db
from raptil.analysis.sar import Reference, SarLoop, ktc_noise_v, read_steps
from raptil.analysis.sar_linearity import cm_reduction_pct
from raptil.benches import cdac_weights, post
from raptil.benches.linearity import span_gain

TONE_DBFS        = -0.5
COMPARATOR_NOISE = 1e-3      # V rms, the comparator_noise limit
DECOUPLING       = 100e-12   # F on VREFP
# Recovery of VREFP after a switching event: a buffer of about 10 MHz unity
# gain, until the reference buffer is measured
RECOVERY         = 16e-9
SEED             = 1901
PAPER_PCT        = 72


def net_capacitances(weights):
    """Capacitance that each net charges from VREFP: its coupling to the top
    plate (weight times the top plate's total) plus its bottom plate's own
    parasitic, which is what the measured charge holds beyond the coupling's
    share."""
    farads = {}
    for (side, group), volts in weights.volts.items():
        fraction = volts / cdac_weights.VREFP
        coupling = fraction * weights.tops[side]
        bottom = weights.farads[(side, group)] - coupling * (1 - fraction)
        if bottom < -0.01 * coupling:
            raise MeasurementError(f"{cdac_weights.plate_pin(side, group)} charges less than its coupling "
                                   "to the top plate, so the record is not one array's")
        farads[(side, group)] = coupling + max(bottom, 0.0)
    return farads


def temperature_k():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasurementError("SIGNOFF_TEMP is not set, so the kT/C noise is unknown")
    try:
        return float(text) + 273.15
    except ValueError as error:
        raise MeasurementError(f"SIGNOFF_TEMP={text!r} is not a temperature") from error


def report(text):
    weights = cdac_weights.read_record(text)
    steps = read_steps()
    gain = span_gain(weights)
    kelvin = temperature_k()
    ktc = ktc_noise_v(min(weights.tops.values()), kelvin)
    reference = Reference(DECOUPLING, net_capacitances(weights), RECOVERY)
    loop = SarLoop(weights.volts, gain, cdac_weights.VREFP, steps=steps, noise_v=COMPARATOR_NOISE,
                   ktc_v=ktc, reference=reference)
    result = loop.run(sine_inputs(loop.span_v, TONE_DBFS), seed=SEED)
    sndr = sndr_db(result.codes)
    droop = cdac_weights.VREFP - result.vrefp.min()
    reduction = cm_reduction_pct(steps, weights.volts)
    hand = cm_reduction_pct(steps)

    lines = [
        f"* span {loop.span_v:.5f} V at array gain {gain:.5f}, tone {TONE_DBFS} dBFS",
        f"* kT/C {ktc * 1e6:.1f} uV rms a side at {kelvin:.1f} K, comparator noise {COMPARATOR_NOISE * 1e3:g} mV rms",
        f"* VREFP on {DECOUPLING * 1e12:g} pF with {RECOVERY * 1e9:g} ns recovery: "
        f"largest droop at a comparison {droop * 1e3:.2f} mV",
        f"* common-mode swing reduction: hand figure {hand:.1f} %, paper about {PAPER_PCT} %",
        f"sndr_db = {sndr:.6g}",
        f"cm_reduction_pct = {reduction:.6g}",
    ]
    return "\n".join(lines)


def main(argv=None):
    return post("sar_loop", cdac_weights.RECORD, sys.argv[1:] if argv is None else argv, report)


if __name__ == "__main__":
    sys.exit(main())
