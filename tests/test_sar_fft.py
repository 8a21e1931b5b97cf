# ------------------------------------------------------------------------------
# test_sar_fft.py   SNDR of coherent records from the loop
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from raptil.analysis.capacitance import MeasurementError
from raptil.analysis.fft import CYCLES, POINTS, sine_inputs, sndr_db
from raptil.analysis.sar import SarLoop, nominal_weights, read_steps

GAIN = 0.94
VREFP = 1.0


@pytest.fixture
def ideal():
    steps = read_steps()
    return SarLoop(nominal_weights(steps, GAIN, VREFP), GAIN, VREFP, steps=steps)


def quantized(ideal, dbfs):
    inputs = sine_inputs(ideal.span_v, dbfs)
    return inputs, ideal.convert(inputs)


def test_ideal_quantizer_below_full_scale(ideal):
    inputs, codes = quantized(ideal, -0.5)
    plain = np.clip(np.floor(inputs / ideal.lsb_v) + 128, 0, 255)
    assert np.array_equal(codes, plain)
    assert sndr_db(codes) == pytest.approx(49.4, abs=0.3)


def test_clipped_tone_reads_low(ideal):
    inputs, codes = quantized(ideal, 0.5)
    assert codes.min() == 0 and codes.max() == 255
    assert sndr_db(codes) < 44


def test_full_scale_tone_spans_the_codes(ideal):
    inputs = sine_inputs(ideal.span_v, 0.0)
    assert inputs.max() - inputs.min() == pytest.approx(ideal.span_v, rel=1e-6)


def test_comparator_noise_lowers_the_sndr(ideal):
    steps = read_steps()
    noisy = SarLoop(nominal_weights(steps, GAIN, VREFP), GAIN, VREFP, steps=steps, noise_v=ideal.lsb_v)
    codes = noisy.convert(sine_inputs(ideal.span_v, -0.5), seed=11)
    assert sndr_db(codes) < 47


def test_tone_in_the_wrong_bin_fails(ideal):
    codes = ideal.convert(sine_inputs(ideal.span_v, -0.5, cycles=1899))
    with pytest.raises(MeasurementError, match=f"bin 1899, not in bin {CYCLES}"):
        sndr_db(codes)


@pytest.mark.parametrize("record, message", [
    ([], "holds 0 points"),
    (np.zeros(POINTS - 1), "holds 4095 points"),
    (np.full(POINTS, 128), "no tone"),
    (np.concatenate([[math.nan], np.zeros(POINTS - 1)]), "not a number"),
    (["code"] * POINTS, "not a code"),
])
def test_broken_records_fail(record, message):
    with pytest.raises(MeasurementError, match=message):
        sndr_db(record)


@pytest.mark.parametrize("bin_, level", [(7, 0.01), (2048, 0.01), (1902, 0.1)])
def test_known_tone_ratio(bin_, level):
    # A second tone at 1 % of the first is 40 dB down, wherever it sits.
    # Nyquist holds a cosine of 1/sqrt(2) the amplitude, because a sine
    # there samples to zero and a cosine there has no half in a mirror bin.
    phase = np.arange(POINTS) * 2 * math.pi / POINTS
    record = np.sin(CYCLES * phase) + level * np.cos(bin_ * phase) / (math.sqrt(2) if bin_ == 2048 else 1)
    assert sndr_db(record) == pytest.approx(-20 * math.log10(level), abs=1e-6)


@pytest.mark.parametrize("points, cycles", [(4096, 1900), (4096, 2049), (4095, 1901), (4096, 0)])
def test_incoherent_plans_fail(points, cycles):
    with pytest.raises(MeasurementError):
        sndr_db(np.zeros(points), points=points, cycles=cycles)
