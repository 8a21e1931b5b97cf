# ------------------------------------------------------------------------------
# test_datasheet.py   Datasheet tables from a run
# ------------------------------------------------------------------------------

import pytest

from raptil import datasheet
from raptil.analysis.capacitance import MeasurementError

LOG = """* tile_a: worst unit B3
unit_ff = 14.9
spread_pct = 0.19
top_parasitic_pct = 3.07
* tile_b: worst unit B1
unit_ff = 5.87
spread_pct = 0.44
top_parasitic_pct = 5.67
unit_error_pct = -0.02
"""


def test_reads_each_cell():
    cells = datasheet.read_post_log(LOG)
    assert cells["tile_a"] == {"unit_ff": 14.9, "spread_pct": 0.19, "top_parasitic_pct": 3.07}
    assert cells["tile_b"]["spread_pct"] == 0.44


@pytest.mark.parametrize("text, message", [
    (LOG.replace("spread_pct = 0.44\n", ""), "no spread_pct"),
    (LOG.replace("0.19", "lots"), "not a number"),
    ("unit_ff = 1\n", "before any cell"),
    ("", "no cell"),
])
def test_bad_logs_fail(text, message):
    with pytest.raises(MeasurementError, match=message):
        datasheet.read_post_log(text)


def test_missing_corner_fails(tmp_path):
    folder = tmp_path / "spec" / "mim_tile" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(LOG)
    with pytest.raises(MeasurementError, match="slow_hot"):
        datasheet.mim_tile_table(tmp_path)


def test_rows_sorted_by_cell_then_corner(tmp_path):
    for corner in datasheet.CORNERS:
        folder = tmp_path / "spec" / "mim_tile" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(LOG)
    rows = datasheet.mim_tile_table(tmp_path)
    assert [row[:2] for row in rows[:3]] == [("tile_a", "tt"), ("tile_a", "slow_hot"), ("tile_a", "fast_cold")]
