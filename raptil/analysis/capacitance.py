# ------------------------------------------------------------------------------
# capacitance.py   Unit capacitance figures of a MIM tile
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from statistics import fmean


class MeasurementError(ValueError):
    pass


@dataclass(frozen=True)
class TileFigures:
    unit_ff: float
    spread_pct: float
    worst_unit: int
    top_parasitic_pct: float
    unit_error_pct: dict


def tile_figures(units_f, total_top_f):
    """Figures of one tile from each active unit's capacitance to the top plate
    and the top plate's total capacitance, all in farads."""
    if len(units_f) < 2:
        raise MeasurementError(f"a tile needs two or more active units, got {len(units_f)}")
    for index, value in enumerate(units_f):
        if not value > 0:
            raise MeasurementError(f"unit {index} reads {value} F, which is not a capacitance")
    mean = fmean(units_f)
    deviations = [(value / mean - 1.0) * 100.0 for value in units_f]
    worst = max(range(len(deviations)), key=lambda index: abs(deviations[index]))

    parasitic = total_top_f - sum(units_f)
    if parasitic < -1e-6 * total_top_f:
        raise MeasurementError(
            f"top plate total {total_top_f:.6g} F is below the sum of its units {sum(units_f):.6g} F")
    return TileFigures(
        unit_ff=mean * 1e15,
        spread_pct=abs(deviations[worst]),
        worst_unit=worst,
        top_parasitic_pct=max(parasitic, 0.0) / len(units_f) / mean * 100.0,
        unit_error_pct=dict(enumerate(deviations)),
    )


def hand_mismatch_pct(coefficient_pct_um, side_um, width_offset_um=0.0):
    """Relative sigma of a square capacitor from an area mismatch coefficient."""
    side = side_um + width_offset_um
    return coefficient_pct_um / side
