# ------------------------------------------------------------------------------
# test_capacitance.py   Unit capacitance figures
# ------------------------------------------------------------------------------

import pytest

from raptil.analysis.capacitance import MeasurementError, hand_mismatch_pct, tile_figures

FF = 1e-15


def test_hand_built_tile():
    units = [10 * FF, 10 * FF, 10 * FF, 10.4 * FF]
    figures = tile_figures(units, sum(units) + 0.8 * FF)
    assert figures.unit_ff == pytest.approx(10.1)
    assert figures.spread_pct == pytest.approx((10.4 / 10.1 - 1) * 100)
    assert figures.worst_unit == 3
    assert figures.top_parasitic_pct == pytest.approx(0.2 / 10.1 * 100)


@pytest.mark.parametrize("units, worst", [
    ([9.7, 10.1, 10.1, 10.1], 0),
    ([10.1, 10.1, 10.1, 9.7], 3),
    ([10.0, 10.3, 9.6, 10.1], 2),
    ([10.0, 9.6, 10.3, 10.1], 1),
])
def test_worst_unit_in_either_order(units, worst):
    figures = tile_figures([value * FF for value in units], sum(units) * FF)
    assert figures.worst_unit == worst


@pytest.mark.parametrize("offset, above", [(0.0101, True), (0.0099, False)])
def test_spread_just_either_side_of_one_percent(offset, above):
    units = [(1 - offset) * 10 * FF, (1 + offset) * 10 * FF]
    figures = tile_figures(units, sum(units))
    assert figures.spread_pct == pytest.approx(offset * 100)
    assert (figures.spread_pct > 1.0) is above


def test_signed_unit_error():
    figures = tile_figures([9.9 * FF, 10.1 * FF], 20 * FF)
    assert figures.unit_error_pct[0] == pytest.approx(-1.0)
    assert figures.unit_error_pct[1] == pytest.approx(1.0)


@pytest.mark.parametrize("units, total, message", [
    ([10 * FF], 10 * FF, "two or more"),
    ([10 * FF, 0.0], 10 * FF, "not a capacitance"),
    ([10 * FF, -1 * FF], 10 * FF, "not a capacitance"),
    ([10 * FF, 10 * FF], 19 * FF, "below the sum"),
    ([10 * FF, float("nan")], 20 * FF, "not a capacitance"),
])
def test_impossible_readings_fail(units, total, message):
    with pytest.raises(MeasurementError, match=message):
        tile_figures(units, total)


def test_hand_mismatch_of_the_slice_unit(sky130):
    # 0.47 % um over the 2.5 um unit, with and without the model's width offset
    assert hand_mismatch_pct(0.47, 2.5) == pytest.approx(0.188)
    assert hand_mismatch_pct(0.47, 2.5, sky130.MIM_WIDTH_OFFSET_UM) == pytest.approx(0.47 / 2.65)
