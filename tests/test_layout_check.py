# ------------------------------------------------------------------------------
# test_layout_check.py   Guard-ring and keep-out check of the slice
# ------------------------------------------------------------------------------

import subprocess
import sys

import klayout.db as kdb
import pytest

from raptil import layout_check
from tests.conftest import ROOT

# ------------------------------------------------------------------------------
# Slice stand-in
# ------------------------------------------------------------------------------

IMPLANT_GROW  = 0.125
WELL_GROW     = 0.5
NWELL_RIGHT   = 21.5
NWELL_TOP     = 15.5
DRIVER_LEFT   = 10 - IMPLANT_GROW
DRIVER_BOTTOM = -IMPLANT_GROW


class Drawer:
    def __init__(self, layout, kit, cell):
        self.layout = layout
        self.kit = kit
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*self.kit.LAYERS[layer])).insert(kdb.DBox(x1, y1, x2, y2))

    def ring(self, layer, x1, y1, x2, y2, width, gap=False):
        if gap:
            middle = (x1 + x2) / 2
            self.box(layer, x1, y1, middle - 0.5, y1 + width)
            self.box(layer, middle + 0.5, y1, x2, y1 + width)
        else:
            self.box(layer, x1, y1, x2, y1 + width)
        self.box(layer, x1, y2 - width, x2, y2)
        self.box(layer, x1, y1, x1 + width, y2)
        self.box(layer, x2 - width, y1, x2, y2)

    def tap_ring(self, implant, x1, y1, x2, y2, width, gap=False):
        grow = IMPLANT_GROW
        self.ring("tap", x1, y1, x2, y2, width, gap)
        self.ring(implant, x1 - grow, y1 - grow, x2 + grow, y2 + grow, width + 2 * grow, gap)

    def n_ring(self, x1, y1, x2, y2, width, gap=False):
        self.tap_ring("nsdm", x1, y1, x2, y2, width, gap)
        grow = WELL_GROW
        self.ring("nwell", x1 - grow, y1 - grow, x2 + grow, y2 + grow, width + 2 * grow)

    def device(self, x, y, ring=True):
        self.box("diff", x, y, x + 2, y + 1)
        self.box("poly", x + 0.8, y - 0.2, x + 1.2, y + 1.2)
        if ring:
            self.tap_ring("psdm", x - 1, y - 1, x + 3, y + 2.5, 0.3)


def write_slice(path, kit, gap=None, p_ring=True, driver_at=(40.0, 0.0), driver_metal=(),
                comparator=True, placed=True, top="sar_slice", kept_layers=None):
    """Comparator with two guarded devices inside its P+ and N-well rings,
    and a driver strip with one guarded device inside its P+ ring."""
    layout = kdb.Layout()
    layout.dbu = kit.DBU
    top_cell = layout.create_cell(top)

    # comparator
    if comparator:
        cell = Drawer(layout, kit, layout.create_cell("sar_comparator"))
        cell.device(6, 6)
        cell.device(12, 6)
        if p_ring:
            cell.tap_ring("psdm", 3, 3, 18, 12, 0.5, gap == "comparator_p_ring")
        cell.n_ring(0, 0, 21, 15, 0.5, gap == "comparator_n_ring")
        if placed:
            top_cell.insert(kdb.DCellInstArray(cell.cell.cell_index(), kdb.DTrans(0, 0)))

    # driver strip
    drivers = Drawer(layout, kit, layout.create_cell("sar_drivers"))
    drivers.device(13, 3, ring=False)
    drivers.tap_ring("psdm", 10, 0, 18, 7, 0.5, gap == "driver_p_ring")
    for x1, y1, x2, y2 in driver_metal:
        drivers.box("met1", x1, y1, x2, y2)

    # boundary 5 um wider than the shapes, toward the comparator
    drivers.box("boundary", -5, -5, 18.125, 7.125)
    top_cell.insert(kdb.DCellInstArray(drivers.cell.cell_index(), kdb.DTrans(*driver_at)))

    if kept_layers is not None:
        for index in list(layout.layer_indexes()):
            info = layout.get_info(index)
            if (info.layer, info.datatype) not in [kit.LAYERS[name] for name in kept_layers]:
                layout.clear_layer(index)
    layout.write(str(path))
    return path


def run(path, capsys):
    code = layout_check.main([str(path)])
    lines = capsys.readouterr().out.splitlines()
    return code, lines


def right_of_comparator(gap):
    """Driver origin whose leftmost shape lies gap um right of the comparator's well."""
    return (NWELL_RIGHT + gap - DRIVER_LEFT, 0.0)


# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------

def test_good_slice_passes(sky130, tmp_path, capsys):
    path = write_slice(tmp_path / "slice.gds", sky130, driver_at=right_of_comparator(20))
    code, lines = run(path, capsys)
    assert code == 0
    assert lines == [
        "comparator_p_ring: closed, box_um = 3.000 3.000 18.000 12.000",
        "comparator_n_ring: closed, box_um = 0.000 0.000 21.000 15.000",
        "driver_p_ring: closed, box_um = 41.625 0.000 49.625 7.000",
        "keep_out_um = 20.000 (at least 10)",
        "LAYOUT CHECK PASS",
    ]


@pytest.mark.parametrize("ring", [rule.name for rule in layout_check.RINGS])
def test_ring_with_a_gap_is_open(sky130, tmp_path, capsys, ring):
    path = write_slice(tmp_path / "slice.gds", sky130, gap=ring)
    code, lines = run(path, capsys)
    assert code != 0
    assert any(line.startswith(f"{ring}: open") for line in lines)
    assert sum(": closed" in line for line in lines) == 2
    assert lines[-1] == "LAYOUT CHECK FAIL"


def test_inner_rings_alone_are_no_cell_ring(sky130, tmp_path, capsys):
    path = write_slice(tmp_path / "slice.gds", sky130, p_ring=False)
    code, lines = run(path, capsys)
    assert code != 0
    assert "comparator_p_ring: missing, box_um = none" in lines
    assert lines[1].startswith("comparator_n_ring: closed")
    assert lines[-1] == "LAYOUT CHECK FAIL"


# ------------------------------------------------------------------------------
# Keep-out
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gap, verdict", [(9.99, "FAIL"), (10.0, "PASS"), (10.01, "PASS")])
def test_keep_out_limit(sky130, tmp_path, capsys, gap, verdict):
    path = write_slice(tmp_path / "slice.gds", sky130, driver_at=right_of_comparator(gap))
    code, lines = run(path, capsys)
    assert f"keep_out_um = {gap:.3f} (at least 10)" in lines
    assert lines[-1] == f"LAYOUT CHECK {verdict}"
    assert (code == 0) == (verdict == "PASS")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_of_two_driver_shapes(sky130, tmp_path, capsys, order):
    shapes = [(1.0, 0.0, 1.5, 1.0), (0.0, 3.0, 0.5, 4.0)]
    driver_at = (NWELL_RIGHT + 11, 0.0)
    path = write_slice(tmp_path / "slice.gds", sky130, driver_at=driver_at,
                       driver_metal=[shapes[index] for index in order])
    code, lines = run(path, capsys)
    assert code == 0
    assert "keep_out_um = 11.000 (at least 10)" in lines
    assert layout_check.check(path).keep_out_dbu == 11000


def test_corner_distance_is_euclidean(sky130, tmp_path, capsys):
    driver_at = (NWELL_RIGHT + 8 - DRIVER_LEFT, NWELL_TOP + 8 - DRIVER_BOTTOM)
    path = write_slice(tmp_path / "slice.gds", sky130, driver_at=driver_at)
    code, lines = run(path, capsys)
    assert "keep_out_um = 11.313 (at least 10)" in lines
    assert code == 0


@pytest.mark.parametrize("dx, dy, expected", [(3, 4, 5), (7071, 7071, 9999), (7072, 7072, 10001)])
def test_least_distance_rounds_down_to_the_dbu(dx, dy, expected):
    square = kdb.Region(kdb.Box(0, 0, 1000, 1000))
    other = kdb.Region(kdb.Box(1000 + dx, 1000 + dy, 20000, 20000))
    assert layout_check.least_distance_dbu(square, other) == expected
    assert layout_check.least_distance(other, square, 0.001) == pytest.approx(expected * 0.001)


def test_least_distance_of_overlap_is_zero():
    square = kdb.Region(kdb.Box(0, 0, 1000, 1000))
    inside = kdb.Region(kdb.Box(400, 400, 600, 600))
    assert layout_check.least_distance_dbu(square, inside) == 0


# ------------------------------------------------------------------------------
# Files that cannot be checked
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path, capsys):
    code, lines = run(tmp_path / "sar_slice.gds", capsys)
    assert code != 0
    assert "no such GDS file" in lines[0]
    assert lines[-1] == "LAYOUT CHECK FAIL"


def test_unreadable_file_fails(tmp_path, capsys):
    path = tmp_path / "sar_slice.gds"
    path.write_bytes(b"not a stream file\n")
    code, lines = run(path, capsys)
    assert code != 0
    assert "cannot be read" in lines[0]
    assert lines[-1] == "LAYOUT CHECK FAIL"


@pytest.mark.parametrize("change, message", [
    ({"top": "other"},         "no top cell sar_slice"),
    ({"comparator": False},    "no cell sar_comparator"),
    ({"placed": False},        "places 0 instances of sar_comparator"),
    ({"kept_layers": ("diff", "poly", "met1")}, "no shapes on the ring layers tap 65/44, psdm 94/20"),
])
def test_incomplete_layout_fails(sky130, tmp_path, capsys, change, message):
    path = write_slice(tmp_path / "slice.gds", sky130, **change)
    code, lines = run(path, capsys)
    assert code != 0
    assert lines[0].startswith("error: ") and message in lines[0]
    assert lines[-1] == "LAYOUT CHECK FAIL"


def test_module_runs_from_the_command_line(sky130, tmp_path):
    path = write_slice(tmp_path / "slice.gds", sky130, driver_at=right_of_comparator(9.99))
    result = subprocess.run([sys.executable, "-m", "raptil.layout_check", str(path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "LAYOUT CHECK FAIL"
