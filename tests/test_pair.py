# ------------------------------------------------------------------------------
# test_pair.py   Matched pair generator, netlist and bench
# ------------------------------------------------------------------------------

import math
import subprocess

import klayout.db as kdb
import pytest

from raptil.analysis import mismatch
from raptil.analysis.capacitance import MeasurementError
from raptil.benches import pair as pair_bench
from raptil.primitives import pair
from raptil.primitives.fingers import swapped
from raptil.sizes import SizeTableError, load_sizes

SIZES = load_sizes("sky130", "pair")


def draw(kit, size):
    layout = kdb.Layout()
    layout.dbu = kit.DBU
    return layout, pair.draw(layout, kit, size)


def labels(layout, cell, kit):
    found = []
    for metal in kit.PIN_LAYERS:
        index = layout.layer(*kit.PIN_LAYERS[metal])
        found += [shape.text.string for shape in cell.shapes(index).each() if shape.is_text()]
    return sorted(found)


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fingers", [4, 8, 12])
def test_pattern_is_common_centroid(fingers):
    lower, upper = pair.unit_orders(fingers)
    positions = {"A": [], "B": []}
    for row, order in enumerate((lower, upper)):
        for column, device in enumerate(order):
            positions[device].append((column, row))
    for axis in (0, 1):
        centre_a = sum(point[axis] for point in positions["A"]) / len(positions["A"])
        centre_b = sum(point[axis] for point in positions["B"]) / len(positions["B"])
        assert centre_a == pytest.approx(centre_b)
    assert len(positions["A"]) * 2 == fingers


@pytest.mark.parametrize("fingers", [4, 8])
def test_each_device_has_one_end_unit_in_each_row(fingers):
    for order in pair.unit_orders(fingers):
        assert sorted((order[0], order[-1])) == ["A", "B"]


def test_island_ends_in_dummies_on_source():
    island = pair.island("AB")
    assert island.gates[0] == island.gates[-1] == "S"
    assert island.contacts[:2] == ("S", "S") and island.contacts[-2:] == ("S", "S")
    assert island.gates.count("G1") == island.gates.count("G2") == 2


@pytest.mark.parametrize("fingers", [2, 6, 10])
def test_fingers_that_do_not_split_are_refused(fingers):
    size = dict(SIZES[0], fingers=fingers)
    with pytest.raises(SizeTableError, match="multiple of 4"):
        pair.check_size(size)


def test_unknown_kind_is_refused():
    with pytest.raises(SizeTableError, match="neither nfet nor pfet"):
        pair.check_size(dict(SIZES[0], kind="nokit_fet"))


def test_each_drain_lies_next_to_the_source_in_one_row():
    lower, upper = pair.BELOW, swapped(pair.BELOW)
    for drain in ("D1", "D2"):
        assert sorted((lower.index(drain), upper.index(drain))) == [0, 2]
    assert lower.index("S") == upper.index("S") == 1


# ------------------------------------------------------------------------------
# Drawn sizes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("size", SIZES, ids=[size["cell"] for size in SIZES])
def test_every_size_draws_with_its_ports(sky130, size):
    layout, cell = draw(sky130, size)
    assert labels(layout, cell, sky130) == sorted(pair.size_ports(size))


@pytest.mark.parametrize("size", SIZES, ids=[size["cell"] for size in SIZES])
def test_gate_count_and_area(sky130, size):
    layout, cell = draw(sky130, size)
    poly = kdb.Region(cell.shapes(layout.layer(*sky130.LAYERS["poly"])))
    diff = kdb.Region(cell.shapes(layout.layer(*sky130.LAYERS["diff"])))
    gates = (poly & diff).merged()
    # Both devices plus two dummies in each of the two rows
    assert gates.count() == 2 * size["fingers"] + 4
    area = sum(gate.area() for gate in gates.each()) * sky130.DBU ** 2
    assert area == pytest.approx((2 * size["fingers"] + 4) * size["w"] * size["l"], rel=1e-6)


@pytest.mark.parametrize("size", SIZES[:3], ids=[size["cell"] for size in SIZES[:3]])
def test_upper_row_is_the_lower_row_upside_down(sky130, size):
    layout, cell = draw(sky130, size)
    for layer in ("diff", "poly", "licon"):
        region = kdb.Region(cell.shapes(layout.layer(*sky130.LAYERS[layer]))).merged()
        box = (kdb.Region(cell.shapes(layout.layer(*sky130.LAYERS["diff"])))).bbox()
        flip = kdb.Trans(kdb.Trans.M0, kdb.Vector(0, box.bottom + box.top))
        assert (region.transformed(flip) ^ region).is_empty(), layer


def test_pfet_sits_in_a_well_and_nfet_does_not(sky130):
    for size in SIZES:
        layout, cell = draw(sky130, size)
        well = kdb.Region(cell.shapes(layout.layer(*sky130.LAYERS["nwell"])))
        diff = kdb.Region(cell.shapes(layout.layer(*sky130.LAYERS["diff"])))
        if size["kind"] == "pfet":
            assert (diff - well).is_empty()
        else:
            assert well.is_empty()


def test_netlist_names_both_devices(sky130):
    text = pair.size_netlist(sky130, SIZES[1])
    assert ".subckt pair_n_medium D1 D2 G1 G2 S B" in text
    assert "matched_pair_nfet W=2.5 L=0.5 NF=8" in text
    assert pair.size_ports(SIZES[3])[-1] == "SUB"


# ------------------------------------------------------------------------------
# Hand value of the mismatch rows
# ------------------------------------------------------------------------------

def test_hand_sigma_of_the_nfet_pair(sky130):
    size = {"kind": "nfet", "w": 2.5, "l": 0.5, "fingers": 8}
    factor = (0.008 * 8 / 0.5 + 0.992) * (0.035 * 7 / 2.5 + 0.965) * (0.001 * 56 / 1.25 + 0.999)
    expected = math.sqrt(2) * 3.356 / math.sqrt(2.5 * 0.5 * 8) * factor
    assert mismatch.pair_offset_sigma_mv(sky130, size) == pytest.approx(expected)


def test_hand_sigma_of_the_pfet_pair_has_no_geometry_factor(sky130):
    size = {"kind": "pfet", "w": 2.5, "l": 0.5, "fingers": 8}
    assert mismatch.pair_offset_sigma_mv(sky130, size) == pytest.approx(math.sqrt(2) * 5.856 / math.sqrt(10))


def test_hand_values_need_the_mismatch_sizes(sky130):
    with pytest.raises(MeasurementError, match="pair_n_medium"):
        mismatch.hand_values(sky130, [size for size in SIZES if size["cell"] != "pair_n_medium"])


# ------------------------------------------------------------------------------
# Bench on a stand-in
# ------------------------------------------------------------------------------

# Linear transconductors with a planted gate offset in series with G2. At
# equal currents G2 - G1 equals the planted offset, in both device kinds.
STAND_IN = """
.subckt stand_n D1 D2 G1 G2 S B offset=0
VOS G2 G2I dc {offset}
GA D1 S G1 S 1e-4
GB D2 S G2I S 1e-4
.ends
.subckt stand_p D1 D2 G1 G2 S B offset=0
VOS G2 G2I dc {offset}
GA S D1 S G1 1e-4
GB S D2 S G2I 1e-4
.ends
"""

PLANTED_MV = {
    "pair_n_small": 0.3,
    "pair_n_medium": -0.3,
    "pair_n_large": 0.51,
    "pair_p_small": -0.51,
    "pair_p_medium": 0.49,
    "pair_p_large": -2.0,
}


def test_bench_finds_planted_offsets(sky130, tmp_path):
    cells = []
    for size in SIZES:
        ports = " ".join(pair.size_ports(size))
        kind = "n" if size["kind"] == "nfet" else "p"
        cells.append(f".subckt {size['cell']} {ports}\n"
                     f"X0 D1 D2 G1 G2 S B stand_{kind} offset={PLANTED_MV[size['cell']] / 1e3}\n.ends")
    deck = pair_bench.deck(sky130, SIZES)
    title, rest = deck.split("\n", 1)
    (tmp_path / "bench.sp").write_text(f"{title}\n.param vdd=1.8\n{STAND_IN}\n" + "\n".join(cells) + "\n" + rest)
    run = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    text = pair_bench.report((tmp_path / pair_bench.RECORD).read_text(), [size["cell"] for size in SIZES])
    printed = [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("offset_mv")]
    assert printed == pytest.approx([abs(value) for value in PLANTED_MV.values()], abs=1e-4)
    assert f"mismatch_n_mv = {PLANTED_MV['pair_n_medium']:.6g}" in text
    assert f"mismatch_p_mv = {PLANTED_MV['pair_p_medium']:.6g}" in text
    assert printed[2] > 0.5 and printed[4] < 0.5


def test_report_fails_without_the_mismatch_cell():
    text = "v-sweep pair_a\n-1e-3 1e-6\n1e-3 -1e-6\n"
    with pytest.raises(MeasurementError, match="pair_n_medium"):
        pair_bench.report(text, ["pair_a"])


def test_post_step_fails_on_a_missing_record(tmp_path, capsys):
    assert pair_bench.main(["sky130", str(tmp_path / "absent.txt")]) == 1
    assert "wrote no record" in capsys.readouterr().err
