# ------------------------------------------------------------------------------
# test_mim_bench.py   MIM tile bench deck and record
# ------------------------------------------------------------------------------

import pytest

from raptil.analysis.capacitance import MeasurementError
from raptil.benches import mim_tile as bench
from tests.conftest import run_deck

KNOWN = {"cell": "known_tile", "unit": 2.5, "rows": 2, "columns": 2, "dummy_ring": True, "shield": False}

RECORD = """total tile_a 4.2E-14
unit tile_a 0 1E-14
unit tile_a 1 1E-14
unit tile_a 2 1.02E-14
unit tile_a 3 1E-14
end
"""


def run_known_tile(sky130, cases, tmp_path):
    run_deck(tmp_path, bench.deck(sky130, [KNOWN]), [cases / "known_tile.spice"])
    return (tmp_path / bench.RECORD).read_text()


def test_known_tile_against_hand_values(sky130, cases, tmp_path):
    text = run_known_tile(sky130, cases, tmp_path)
    figures = bench.figures_by_cell(text, {"known_tile": 4})["known_tile"]
    mean = (30 + 10.2) / 4
    assert figures.unit_ff == pytest.approx(mean, rel=1e-4)
    assert figures.spread_pct == pytest.approx((10.2 / mean - 1) * 100, rel=1e-3)
    assert figures.worst_unit == 3
    assert figures.top_parasitic_pct == pytest.approx(3 / 4 / mean * 100, rel=1e-3)


def test_report_prints_each_figure_once_a_size():
    text = bench.report(RECORD, {"tile_a": 4}, mismatch_cell="tile_a", mismatch_unit=2)
    names = [line.split(" = ")[0] for line in text.splitlines() if " = " in line]
    assert names == ["unit_ff", "spread_pct", "top_parasitic_pct", "unit_error_pct"]
    assert text.splitlines()[-1] == f"unit_error_pct = {(1.02 / 1.005 - 1) * 100:.5g}"


@pytest.mark.parametrize("text, message", [
    (RECORD.replace("end\n", ""), "no end line"),
    (RECORD.replace("unit tile_a 2 1.02E-14", "unit tile_a 2 nan-ish"), "not understood"),
    (RECORD.replace("unit tile_a 3 1E-14\n", ""), "expected units 0 to 3"),
    (RECORD.replace("total tile_a 4.2E-14\n", ""), "nothing for tile_a"),
    ("", "no end line"),
])
def test_broken_records_fail(text, message):
    with pytest.raises(MeasurementError, match=message):
        bench.figures_by_cell(text, {"tile_a": 4})


def test_missing_mismatch_cell_fails():
    with pytest.raises(MeasurementError, match="mismatch"):
        bench.report(RECORD, {"tile_a": 4}, mismatch_cell="tile_b")


def test_missing_record_fails(tmp_path, capsys):
    assert bench.main(["sky130", str(tmp_path / "absent.txt")]) == 1
    assert "wrote no record" in capsys.readouterr().err


def test_deck_drives_every_port(sky130):
    text = bench.deck(sky130, [KNOWN])
    assert text.splitlines()[0].startswith("mim_tile bench")
    assert "XT0 t0_top t0_b0 t0_b1 t0_b2 t0_b3 t0_avss known_tile" in text
    assert text.count("VT0_") == 6
    assert "set num_threads=1" in text
