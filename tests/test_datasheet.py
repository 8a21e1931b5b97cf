# ------------------------------------------------------------------------------
# test_datasheet.py   Datasheet tables from a run
# ------------------------------------------------------------------------------

import json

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


# ------------------------------------------------------------------------------
# Cell checks from the report
# ------------------------------------------------------------------------------

def report(tmp_path, checks, figures):
    data = {"checks": {name: {"items": items} for name, items in checks.items()}, "figures": figures}
    (tmp_path / "report.json").write_text(json.dumps(data))
    return tmp_path


def passing(*cells):
    return [{"name": cell, "status": "pass"} for cell in cells]


def test_cell_checks_keep_a_failure_in_either_order(tmp_path):
    for drc in ([{"name": "a/li.1", "status": "fail"}, {"name": "a", "status": "pass"}],
                [{"name": "a", "status": "pass"}, {"name": "a/li.1", "status": "fail"}]):
        run = report(tmp_path, {"drc": drc, "lvs": passing("a"), "pex": passing("a")}, {"a.area_um2": 12.5})
        cells = datasheet.cell_checks(run)
        assert cells["a"] == {"drc": "fail", "lvs": "pass", "pex": "pass", "area_um2": 12.5}


def test_cell_checks_need_every_check(tmp_path):
    run = report(tmp_path, {"drc": passing("a"), "lvs": passing("a")}, {})
    with pytest.raises(MeasurementError, match="no pex items"):
        datasheet.cell_checks(run)


def test_cell_checks_need_a_readable_report(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        datasheet.cell_checks(tmp_path)
    (tmp_path / "report.json").write_text("{not json")
    with pytest.raises(MeasurementError, match="not JSON"):
        datasheet.cell_checks(tmp_path)


def test_guard_ring_missing_from_the_report_fails(tmp_path):
    run = report(tmp_path, {"drc": passing("a"), "lvs": passing("a"), "pex": passing("a")}, {"a.area_um2": 1})
    with pytest.raises(MeasurementError, match="guard_ring_p_3x3"):
        datasheet.guard_ring_table(run)
