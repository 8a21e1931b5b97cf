# ------------------------------------------------------------------------------
# sar_loop.py   SNDR of the behavioural loop on measured weights
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

from raptil.analysis.capacitance import MeasurementError
from raptil.analysis.fft import sine_inputs, sndr_db
from raptil.analysis.loop import load_step, read_tran, step_response
from raptil.analysis.sar import CLOCK_HZ, Reference, SarLoop, ktc_noise_v, read_steps
from raptil.analysis.sar_linearity import cm_reduction_pct
from raptil.benches import buffer_loop, cdac_weights, folder_post, read_records, slice_weights
from raptil.benches.linearity import span_gain

TONE_DBFS        = -0.5
COMPARATOR_NOISE = 1e-3      # V rms, the comparator_noise limit
SEED             = 1901
PAPER_PCT        = 72
STEP             = "sar_loop_step.txt"
RESPONSE_TAIL    = 0.01      # of the response's peak, over its last tenth


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(kit, slice_ports, buffer_ports):
    """The slice's weight runs, and in the same run the buffer's response to
    the charge that the array draws at the start of tracking. The buffer
    copy shares the slice's reference and supply."""
    circuit = ["* reference buffer for the load step", *buffer_loop.step_circuit(buffer_ports), ""]
    control = [f"shell rm -f {STEP}", "save v(vrefp_step)", *buffer_loop.step_control(STEP)]
    text = slice_weights.deck(kit, slice_ports, circuit_lines=circuit, control_lines=control)
    return text.replace("slice_weights bench: weight and charge of every bottom-plate net on the extracted slice",
                        "sar_loop bench: weights of every bottom-plate net on the slice and the buffer's VREFP "
                        "response", 1)


# ------------------------------------------------------------------------------
# Post-processing
# ------------------------------------------------------------------------------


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
            raise MeasurementError(f"{slice_weights.select_of(side, group)} charges less than its coupling "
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


def buffer_response(text):
    """The buffer's VREFP response per coulomb on the loop's half-period
    grid, from the load-step record, which must settle within the run."""
    time, vectors = read_tran(text, ["v(vrefp_step)"])
    vrefp = vectors["v(vrefp_step)"]
    recovery = load_step(time, vrefp, buffer_loop.STEP_START, buffer_loop.BAND, returns=True)
    response = step_response(time, vrefp, buffer_loop.STEP_START, buffer_loop.STEP_CHARGE, 0.5 / CLOCK_HZ)

    # The loop forgets a draw where the record ends, so the response must
    # have died away by then.
    tail = np.abs(response[-max(1, response.size // 10):]).max()
    if tail > RESPONSE_TAIL * np.abs(response).max():
        raise MeasurementError(f"VREFP is still {tail * buffer_loop.STEP_CHARGE * 1e3:.3g} mV off at the end of "
                               "the load step, so the loop would cut its response short")
    return response, recovery


def report(weights_text, step_text):
    weights = slice_weights.read_record(weights_text)
    steps = read_steps()
    gain = span_gain(weights)
    kelvin = temperature_k()
    ktc = ktc_noise_v(min(weights.tops.values()), kelvin)
    response, recovery = buffer_response(step_text)
    reference = Reference(None, net_capacitances(weights), response_v_per_c=tuple(response))
    loop = SarLoop(weights.volts, gain, cdac_weights.VREFP, steps=steps, noise_v=COMPARATOR_NOISE,
                   ktc_v=ktc, reference=reference)
    result = loop.run(sine_inputs(loop.span_v, TONE_DBFS), seed=SEED)
    sndr = sndr_db(result.codes)
    droop = cdac_weights.VREFP - result.vrefp.min()
    rise = result.vrefp.max() - cdac_weights.VREFP
    reduction = cm_reduction_pct(steps, weights.volts)
    hand = cm_reduction_pct(steps)

    lines = [
        f"* span {loop.span_v:.5f} V at array gain {gain:.5f}, tone {TONE_DBFS} dBFS",
        f"* kT/C {ktc * 1e6:.1f} uV rms a side at {kelvin:.1f} K, comparator noise {COMPARATOR_NOISE * 1e3:g} mV rms",
        f"* buffer after {buffer_loop.STEP_CHARGE * 1e12:g} pC: droop {recovery.droop_mv:.2f} mV, "
        f"overshoot {recovery.overshoot_mv:.2f} mV, within {buffer_loop.BAND * 1e3:.3f} mV after "
        f"{recovery.settling_s * 1e9:.1f} ns",
        f"* VREFP at the comparisons: {droop * 1e3:.2f} mV below and {rise * 1e3:.2f} mV above nominal at most",
        f"* common-mode swing reduction: hand figure {hand:.1f} %, paper about {PAPER_PCT} %",
        f"sndr_db = {sndr:.6g}",
        f"cm_reduction_pct = {reduction:.6g}",
        f"step_droop_mv = {recovery.droop_mv:.6g}",
        f"step_overshoot_mv = {recovery.overshoot_mv:.6g}",
        f"step_recovery_ns = {recovery.settling_s * 1e9:.6g}",
    ]
    return "\n".join(lines)


def main(argv=None):
    def run(folder):
        return report(*read_records(folder, (slice_weights.RECORD, STEP)))
    return folder_post("sar_loop", run, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
