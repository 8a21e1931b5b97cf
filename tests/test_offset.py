# ------------------------------------------------------------------------------
# test_offset.py   Offset solver on swept current differences
# ------------------------------------------------------------------------------

import pytest

from raptil.analysis.capacitance import MeasurementError
from raptil.analysis.offset import offsets_mv, read_sweep, zero_crossing

STEP = 0.5e-3
INPUTS = [round(-0.01 + index * STEP, 6) for index in range(41)]


def linear(offset, slope=1e-4):
    """Current difference of a pair with a known offset: I1 - I2 falls as G2 rises."""
    return [-slope * (vin - offset) for vin in INPUTS]


def table(columns):
    names = ["v-sweep"] + list(columns)
    lines = [" ".join(names)]
    for index, vin in enumerate(INPUTS):
        lines.append(" ".join([f"{vin:.6e}"] + [f"{columns[name][index]:.9e}" for name in columns]))
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Crossing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [0.3e-3, -0.3e-3, 0.51e-3, -0.51e-3, 0.49e-3, 0.0])
def test_known_offset_in_both_signs(offset):
    assert zero_crossing(INPUTS, linear(offset)) == pytest.approx(offset, abs=1e-9)


def test_rising_difference_gives_the_same_crossing():
    assert zero_crossing(INPUTS, [-value for value in linear(0.2e-3)]) == pytest.approx(0.2e-3, abs=1e-9)


def test_just_past_the_row_limit_reads_past_it():
    offsets = offsets_mv(table({"over": linear(0.501e-3), "under": linear(-0.499e-3)}), ["over", "under"])
    assert abs(offsets["over"]) > 0.5
    assert abs(offsets["under"]) < 0.5


def test_unequal_offsets_in_both_orders():
    first = offsets_mv(table({"a": linear(0.1e-3), "b": linear(-2e-3)}), ["a", "b"])
    second = offsets_mv(table({"b": linear(-2e-3), "a": linear(0.1e-3)}), ["a", "b"])
    assert first == pytest.approx(second)
    assert first["a"] == pytest.approx(0.1) and first["b"] == pytest.approx(-2.0)


def test_curved_difference_between_points():
    # A tanh-shaped difference, as a real pair gives, crossing between two points
    import math
    currents = [-1e-5 * math.tanh((vin - 0.37e-3) / 0.05) for vin in INPUTS]
    assert zero_crossing(INPUTS, currents) == pytest.approx(0.37e-3, abs=1e-7)


# ------------------------------------------------------------------------------
# Undecided and broken sweeps
# ------------------------------------------------------------------------------

def test_offset_outside_the_sweep_fails():
    with pytest.raises(MeasurementError, match="never changes sign"):
        zero_crossing(INPUTS, linear(0.02))


def test_zero_at_an_end_fails():
    currents = linear(0.0)
    currents[-1] = 0.0
    with pytest.raises(MeasurementError, match="end of the sweep"):
        zero_crossing(INPUTS, currents)


def test_several_crossings_fail():
    currents = linear(0.0)
    currents[5] = -currents[5]
    with pytest.raises(MeasurementError, match="3 times"):
        zero_crossing(INPUTS, currents)


def test_falling_input_fails():
    with pytest.raises(MeasurementError, match="does not rise"):
        zero_crossing(list(reversed(INPUTS)), linear(0.0))


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("v-sweep pair_a\n0.0 1.0\n", "fewer than two"),
    ("v-sweep pair_a\n0.0 1.0\n0.1 x\n", "not a number"),
    ("v-sweep pair_a\n0.0 1.0\n0.1\n", "columns"),
    ("v-sweep pair_a\n0.0 1.0\n0.1 nan\n", "nan"),
    ("v-sweep v-sweep\n0.0 1.0\n0.1 1.0\n", "each column once"),
])
def test_garbled_tables_fail(text, message):
    with pytest.raises(MeasurementError, match=message):
        read_sweep(text)


def test_missing_column_fails():
    with pytest.raises(MeasurementError, match="no column for pair_b"):
        offsets_mv(table({"pair_a": linear(0.0)}), ["pair_a", "pair_b"])
