# ------------------------------------------------------------------------------
# test_sar_linearity.py   DNL, INL, major-carry codes and common-mode swing
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from raptil.analysis.capacitance import MeasurementError
from raptil.analysis.sar import SarLoop, nominal_weights, read_steps
from raptil.analysis.sar_linearity import (cm_reduction_pct, far_alternating, largest_code_error,
                                           linearity, major_carry_codes, thresholds, worst)

GAIN = 0.94
VREFP = 1.0
UNIT = GAIN * VREFP / 128


@pytest.fixture
def steps():
    return read_steps()


def loop_with(steps, changes=None, **options):
    weights = nominal_weights(steps, GAIN, VREFP)
    for net, units in (changes or {}).items():
        weights[net] += units * UNIT
    return SarLoop(weights, GAIN, VREFP, steps=steps, **options)


# ------------------------------------------------------------------------------
# DNL and INL
# ------------------------------------------------------------------------------

def test_nominal_array_is_linear(steps):
    result = linearity(loop_with(steps))
    assert result.mean_width_lsb == pytest.approx(1.0)
    assert np.nanmax(np.abs(result.dnl)) < 1e-6
    assert np.nanmax(np.abs(result.inl)) < 1e-6
    assert result.monotonic


# The N side's 16 group holds 17 units. Step 3 then weighs 16 LSB when P is
# high (the P side's group falls) and 17 LSB when N is high, while the code
# still counts 16. Steps 4 to 8 take back any residual within +/-20 LSB, so
# with x the input in LSB from mid-scale and s2 the third decision,
#
#     code = 128 + floor(x) + (1 if s2 = -1 else 0).
#
# s2 flips at the step-3 levels x = -92, -28, 28 and 92, from -1 below to +1
# above, so the code stands still for one LSB there: codes 36, 100, 156 and
# 220 are 2 LSB wide. s2 flips from +1 to -1 at the step-1 and step-2 levels
# x = -60, 0 and 60, so the code skips one: 68, 128 and 188 are missing.
# The bottom of the range gains 1 LSB (code 1 starts at x = -128, not -127)
# and the top is unchanged (255 starts at 127), so codes 1 to 254 share
# 255 LSB and the mean width is 255/254 LSB. The DNL is
#
#     36, 100, 156, 220:   2 - 255/254 = +0.9961
#     68, 128, 188:        0 - 255/254 = -1.0039
#     every other code:    1 - 255/254 = -0.0039
#
# and the INL at the lower transition of code k is the sum of the DNL of
# codes 1 to k - 1, so at code 220 it is 219 - 219 x 255/254 = -0.8622.
def test_one_group_one_unit_heavy(steps):
    result = linearity(loop_with(steps, {("N", "16"): 1}))
    mean = 255 / 254
    wide = [36, 100, 156, 220]
    missing = [68, 128, 188]
    expected = np.full(256, 1 - mean)
    expected[wide] = 2 - mean
    expected[missing] = -mean
    assert result.mean_width_lsb == pytest.approx(mean)
    assert np.allclose(result.dnl[1:255], expected[1:255], atol=1e-6)
    assert math.isnan(result.dnl[0]) and math.isnan(result.dnl[255])
    assert result.inl[220] == pytest.approx(-219 / 254, abs=1e-6)
    assert result.inl[1] == pytest.approx(0.0, abs=1e-9) and result.inl[255] == pytest.approx(0.0, abs=1e-6)
    assert worst(result.inl) == (220, pytest.approx(-219 / 254, abs=1e-6))
    assert result.monotonic


@pytest.mark.parametrize("extra_units, above", [(0.497, False), (0.499, True)])
def test_dnl_just_either_side_of_half_an_lsb(steps, extra_units, above):
    # A fraction e of a unit on the N side's 16 group widens codes 36, 100,
    # 156 and 220 by e and narrows 68, 128 and 188 by e, and the mean grows
    # by e/254. The narrowed codes are worst, at -e (1 + 1/254), which
    # crosses 0.5 LSB at e = 0.498.
    code, value = worst(linearity(loop_with(steps, {("N", "16"): extra_units})).dnl)
    assert code == 68
    assert value == pytest.approx(-extra_units * (1 + 1 / 254), abs=1e-6)
    assert (abs(value) > 0.5) is above


def test_p_side_60a_missing_a_unit(steps):
    # Step 1 weighs 59 LSB for P high and 60 for N high, so code 128 is lost.
    result = linearity(loop_with(steps, {("P", "60a"): -1}))
    assert result.dnl[128] == pytest.approx(-1, abs=0.01)
    assert worst(result.dnl)[0] == 128


def test_p_side_60b_missing_a_unit_loses_the_code_below(steps):
    # The VREFN half rises when N is high, so step 1 is 59 LSB in that
    # direction and the code below mid-scale is lost.
    result = linearity(loop_with(steps, {("P", "60b"): -1}))
    assert result.dnl[127] == pytest.approx(-1, abs=0.01)
    assert worst(result.dnl)[0] == 127


def test_non_monotonic_transfer_is_measured(steps):
    # Both sides' 16 groups one unit heavy: the code steps back by one at
    # every step-3 level, and codes 35/36, 99/100, 155/156 and 219/220 each
    # get two 1 LSB pieces.
    result = linearity(loop_with(steps, {("P", "16"): 1, ("N", "16"): 1}))
    assert not result.monotonic
    assert result.widths_lsb[[35, 36, 219, 220]] == pytest.approx([2, 2, 2, 2], abs=1e-6)
    assert result.widths_lsb[[127, 128]] == pytest.approx([0, 0], abs=1e-6)


def test_noisy_loop_has_no_transitions(steps):
    with pytest.raises(MeasurementError, match="without noise"):
        linearity(loop_with(steps, noise_v=1e-4))


def test_loop_that_never_reaches_the_end_codes_fails(steps):
    loop = loop_with(steps, offset_v=-10 * UNIT)
    with pytest.raises(MeasurementError, match="beyond the span"):
        linearity(loop)


@pytest.mark.parametrize("values, expected", [
    ([0.2, -0.5, 0.4], (1, -0.5)),
    ([0.2, 0.5, -0.4], (1, 0.5)),
    ([-0.5, 0.2, 0.4], (0, -0.5)),
    ([0.4, 0.2, -0.5], (2, -0.5)),
    ([math.nan, 0.3, -0.1], (1, 0.3)),
])
def test_worst_in_either_order(values, expected):
    assert worst(values) == expected


@pytest.mark.parametrize("values", [[], [math.nan, math.nan]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(MeasurementError):
        worst(values)


# ------------------------------------------------------------------------------
# Major-carry codes
# ------------------------------------------------------------------------------

def test_thresholds_of_the_second_and_third_decisions(steps):
    assert thresholds(steps, 1) == [-60, 60]
    assert thresholds(steps, 2) == [-92, -28, 28, 92]


def test_nominal_major_carry_list(steps):
    codes = major_carry_codes(steps)
    assert {62, 63, 67, 68, 72, 73, 182, 183, 187, 188, 192, 193} <= set(codes)
    assert {1, 127, 128, 254} <= set(codes)
    # Third decision: around 219/220, with step 3 tolerating 3.5 LSB
    assert {214, 215, 219, 220, 224, 225} <= set(codes)
    assert len(codes) == 40


def test_decision_without_redundancy_after_it_is_refused(steps):
    with pytest.raises(ValueError, match="leaves no redundancy"):
        major_carry_codes(steps, decisions=[6])


def test_far_alternating_order():
    assert far_alternating([5, 1, 9, 3, 7]) == [1, 9, 3, 7, 5]
    assert far_alternating([]) == []


@pytest.mark.parametrize("shortfall, error", [(4.4, 0), (4.6, -1), (5.4, -1), (5.6, -2), (6.0, -2)])
def test_step_one_shortfall_against_the_list(steps, shortfall, error):
    # A 1 LSB limit holds up to a 5.5 LSB shortfall and fails just past it.
    ideal = loop_with(steps)
    listed = major_carry_codes(steps)
    inputs = ideal.centres_v(listed)
    short = loop_with(steps, shortfall_lsb={1: shortfall})
    code, found = largest_code_error(listed, short.convert(inputs), ideal.convert(inputs))
    assert found == error
    assert (abs(found) > 1) is (shortfall > 5.5)
    if shortfall == 6.0:
        assert short.convert(ideal.centres_v([182]))[0] == 184


@pytest.mark.parametrize("measured, expected", [
    ([10, 22, 29], (20, 2)),
    ([13, 20, 31], (10, 3)),
    ([10, 18, 31], (20, -2)),
    ([10, 21, 28], (30, -2)),
])
def test_largest_code_error_in_either_order(measured, expected):
    assert largest_code_error([10, 20, 30], measured, [10, 20, 30]) == expected


@pytest.mark.parametrize("listed, measured, reference", [
    ([], [], []),
    ([1, 2], [1, 2], [1]),
])
def test_code_lists_must_match(listed, measured, reference):
    with pytest.raises(MeasurementError):
        largest_code_error(listed, measured, reference)


# ------------------------------------------------------------------------------
# Common-mode swing
# ------------------------------------------------------------------------------

def test_nominal_cm_reduction_pct(steps):
    assert cm_reduction_pct(steps) == pytest.approx((1 - 35 / 127) * 100)
    assert cm_reduction_pct(steps, nominal_weights(steps, GAIN, VREFP)) == pytest.approx(72.44, abs=0.01)


def test_cm_reduction_from_weights(steps):
    # 4 units more on the P side's 16 group: 74 of 258 units are unsplit
    weights = nominal_weights(steps, GAIN, VREFP)
    weights["P", "16"] += 4 * UNIT
    assert cm_reduction_pct(steps, weights) == pytest.approx((1 - 74 / 258) * 100)


def test_cm_reduction_needs_every_net(steps):
    weights = nominal_weights(steps, GAIN, VREFP)
    del weights["N", "1"]
    with pytest.raises(MeasurementError, match="lack the net N 1"):
        cm_reduction_pct(steps, weights)
