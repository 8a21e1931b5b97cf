# ------------------------------------------------------------------------------
# test_mirror.py   Cascode mirror generator, netlist and bench
# ------------------------------------------------------------------------------

import shutil
import subprocess

import klayout.db as kdb
import pytest

from raptil.benches import mirror as bench
from raptil.primitives import mirror
from raptil.sizes import ROOT, SizeTableError, load_sizes
from tests.conftest import layer_region, pin_labels, run_deck

SIZES = load_sizes("sky130", "mirror")

UNIT = {"mirror_w": 8.0, "mirror_l": 1.0, "cascode_w": 8.0, "cascode_l": 0.5, "ring_width": 0.29}

RECORD = """size mirror_a 1E-05 1E-08 1.4 1.0
size mirror_b 4E-05 4E-08 1.5 1.0
end
"""

RATIOS = {"mirror_a": 1.0, "mirror_b": 4.0}


def size(cell="mirror_x", ratio="1:4", inputs=1, outputs=4, **changes):
    return {"cell": cell, "ratio": ratio, "input_units": inputs, "output_units": outputs, **UNIT, **changes}


def draw(kit, entry):
    layout = kdb.Layout()
    layout.dbu = kit.DBU
    return layout, mirror.draw(layout, kit, entry)


# ------------------------------------------------------------------------------
# Size table
# ------------------------------------------------------------------------------

def test_table_holds_the_three_ratios():
    ratios = {entry["cell"]: (entry["input_units"], entry["output_units"]) for entry in SIZES}
    assert ratios == {"mirror_1to1": (2, 2), "mirror_1to4": (1, 4), "mirror_4to1": (4, 1)}


@pytest.mark.parametrize("changes, message", [
    ({"ratio": "1:4", "inputs": 2, "outputs": 4}, "do not make the ratio 1:4"),
    ({"ratio": "4:1", "inputs": 1, "outputs": 4}, "do not make the ratio 4:1"),
    ({"ratio": "1:1", "inputs": 1, "outputs": 1}, "both odd"),
    ({"ratio": "3:1", "inputs": 3, "outputs": 1}, "both odd"),
    ({"ratio": "1/4"}, "not of the form"),
    ({"ratio": "0:4"}, "not of the form"),
    ({"mirror_w": 8.005}, "off the"),
    ({"cascode_w": 0.8}, "gate width rule"),
])
def test_bad_sizes_are_refused(sky130, changes, message):
    entry = size(**changes)
    with pytest.raises(SizeTableError, match=message):
        mirror.check_size(sky130, entry)
    with pytest.raises(SizeTableError, match=message):
        draw(sky130, entry)


def test_table_with_a_bad_ratio_fails_to_build(sky130, tmp_path):
    path = tmp_path / "mirror.toml"
    path.write_text('[[size]]\ncell = "mirror_bad"\nratio = "1:4"\ninput_units = 2\noutput_units = 4\n'
                    + "".join(f"{key} = {value}\n" for key, value in UNIT.items()))
    (entry,) = load_sizes("sky130", "mirror", path)
    with pytest.raises(SizeTableError, match="ratio"):
        mirror.size_netlist(sky130, entry)


# ------------------------------------------------------------------------------
# Unit order
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("inputs, outputs, order", [
    (2, 2, "ABBA"),
    (1, 4, "BBABB"),
    (4, 1, "AABAA"),
])
def test_unit_order_of_the_drawn_ratios(inputs, outputs, order):
    assert mirror.unit_order(inputs, outputs) == order


@pytest.mark.parametrize("inputs, outputs", [(1, 2), (2, 6), (4, 4), (3, 8), (6, 1)])
def test_unit_order_shares_one_centroid(inputs, outputs):
    order = mirror.unit_order(inputs, outputs)
    assert order == order[::-1]
    assert order.count("A") == inputs and order.count("B") == outputs


def test_cascode_islands_break_where_sources_differ():
    islands = mirror.cascode_islands("BBABB")
    assert [island.contacts for island in islands] == [
        ("MID", "MID", "OUT", "MID", "OUT", "MID"),
        ("GATE", "IN", "GATE"),
        ("MID", "OUT", "MID", "OUT", "MID", "MID"),
    ]
    assert islands[0].gates[0] == "MID" and islands[-1].gates[-1] == "MID"
    assert set(islands[1].gates) == {"IN"}


def test_mirror_row_is_one_island_on_vss():
    island = mirror.mirror_island("ABBA")
    assert island.contacts == ("VSS", "VSS", "GATE", "VSS", "MID", "VSS", "MID", "VSS", "GATE", "VSS", "VSS")
    assert island.gates == ("VSS",) + ("GATE",) * 8 + ("VSS",)


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("entry", SIZES, ids=lambda entry: entry["cell"])
def test_every_size_draws_with_its_ports(sky130, entry):
    layout, cell = draw(sky130, entry)
    assert cell.name == entry["cell"]
    assert sorted(pin_labels(layout, cell, sky130, "met2")) == ["IN", "OUT"]
    assert sorted(pin_labels(layout, cell, sky130, "met1")) == ["VSS"]

    # each pin lies on its metal
    for metal in ("met1", "met2"):
        pins = kdb.Region(cell.shapes(layout.layer(*sky130.PIN_LAYERS[metal])))
        assert not pins.is_empty()
        assert (pins - layer_region(layout, cell, sky130, metal)).is_empty()


@pytest.mark.parametrize("entry", SIZES, ids=lambda entry: entry["cell"])
def test_rows_and_ring(sky130, entry):
    layout, cell = draw(sky130, entry)
    order = mirror.unit_order(entry["input_units"], entry["output_units"])
    runs = 1 + sum(1 for left, right in zip(order, order[1:]) if left != right)
    diff = layer_region(layout, cell, sky130, "diff")
    assert diff.count() == 1 + runs

    fingers = 2 * (entry["input_units"] + entry["output_units"]) + 2
    poly = layer_region(layout, cell, sky130, "poly")
    assert poly.count() == 2 * fingers

    tap = layer_region(layout, cell, sky130, "tap")
    assert tap.count() == 1
    (ring,) = tap.each()
    assert ring.holes() == 1
    opening = kdb.Region(kdb.Polygon(list(ring.each_point_hole(0))))
    assert (diff - opening).is_empty()


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("entry", SIZES, ids=lambda entry: entry["cell"])
def test_netlist_instantiates_the_schematic_cell(sky130, entry):
    header, device, end = mirror.size_netlist(sky130, entry).splitlines()
    assert header == f".subckt {entry['cell']} IN OUT VSS"
    assert device == (f"X0 IN OUT VSS cascode_mirror W=8 L=1 CW=8 CL=0.5 "
                      f"NIN={entry['input_units']} NOUT={entry['output_units']}")
    assert end == ".ends"


def test_schematic_cell_holds_the_four_devices(sky130, tmp_path):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    from raptil.build import xschem_netlist
    text = xschem_netlist(sky130, "cascode_mirror", tmp_path)
    assert ".subckt cascode_mirror IN OUT VSS W=8 L=1 CW=8 CL=0.5 NIN=1 NOUT=1" in text
    devices = sorted(line.split()[:5] for line in text.splitlines() if line.startswith("XM"))
    assert devices == [
        ["XM1", "GATE", "GATE", "VSS", "VSS"],
        ["XM2", "MID", "GATE", "VSS", "VSS"],
        ["XM3", "IN", "IN", "GATE", "VSS"],
        ["XM4", "OUT", "IN", "MID", "VSS"],
    ]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def test_deck_feeds_every_size(sky130):
    text = bench.deck(sky130, SIZES)
    assert text.splitlines()[0].startswith("mirror bench")
    assert "VSUP vdd 0 dc {vdd}" in text
    for index, entry in enumerate(SIZES):
        assert f"IIN{index} vdd in{index} dc 1e-05" in text
        assert f"XM{index} in{index} out{index} 0 {entry['cell']}" in text
        assert f"VOUT{index} out{index} 0 dc {{vout}} ac 1" in text
    assert "set num_threads=1" in text


def test_known_mirror_against_hand_values(sky130, cases, tmp_path):
    """The stand-in copies 4.04 times its input and has 10 Mohm across its
    output, so at 1 V out it sinks 40.4 + 0.1 uA for 10 uA in."""
    run_deck(tmp_path, bench.deck(sky130, [size(cell="known_mirror")]), [cases / "known_mirror.spice"],
             ["vdd=1.8"])

    text = bench.report((tmp_path / bench.RECORD).read_text(), {"known_mirror": 4.0})
    values = dict(line.split(" = ") for line in text.splitlines() if " = " in line)
    assert float(values["error_pct"]) == pytest.approx((40.5 / 40 - 1) * 100, rel=1e-4)
    assert float(values["rout_kohm"]) == pytest.approx(10e3, rel=1e-4)


@pytest.mark.parametrize("factor, met", [(1.0201, False), (0.9799, False), (1.0199, True), (0.9801, True)])
def test_error_just_past_the_limit_in_both_directions(factor, met):
    error_pct, _ = bench.figures(factor * 4 * bench.IBIAS, 1e-8, 4.0)
    assert (error_pct <= 2.0) == met
    assert error_pct == pytest.approx(abs(factor - 1) * 100)


def test_report_prints_each_figure_once_a_size():
    text = bench.report(RECORD, RATIOS)
    names = [line.split(" = ")[0] for line in text.splitlines() if not line.startswith("*")]
    assert names == ["error_pct", "rout_kohm"] * 2
    assert "rout_kohm = 100000" in text
    assert "rout_kohm = 25000" in text


@pytest.mark.parametrize("text, message", [
    (RECORD.replace("end\n", ""), "no end line"),
    (RECORD.replace("4E-05", "4E-05x"), "not understood"),
    (RECORD.replace(" 1.0\n", "\n", 1), "not understood"),
    (RECORD.replace("4E-05", "nan"), "not finite"),
    (RECORD.replace("1E-08", "inf"), "not finite"),
    (RECORD.replace("size mirror_b 4E-05 4E-08 1.5 1.0\n", ""), "nothing for mirror_b"),
    (RECORD.replace("mirror_b", "mirror_a"), "twice"),
    (RECORD.replace("1E-08", "-1E-08"), "not positive"),
    (RECORD.replace("1E-05 1E-08", "-1E-05 1E-08"), "does not flow"),
    ("", "no end line"),
])
def test_broken_records_fail(text, message):
    with pytest.raises(bench.MeasurementError, match=message):
        bench.report(text, RATIOS)


def test_missing_record_fails(tmp_path, capsys):
    assert bench.main(["sky130", str(tmp_path / "absent.txt")]) == 1
    assert "wrote no record" in capsys.readouterr().err


def test_record_without_a_drawn_size_fails(tmp_path, capsys):
    record = tmp_path / bench.RECORD
    record.write_text("size mirror_1to1 1E-05 1E-08 1.4 1.0\nsize mirror_1to4 4E-05 1E-08 1.4 1.0\nend\n")
    assert bench.main(["sky130", str(record)]) == 1
    assert "nothing for mirror_4to1" in capsys.readouterr().err


def test_post_step_exits_non_zero_on_a_garbled_record(tmp_path):
    record = tmp_path / bench.RECORD
    record.write_text("size mirror_1to1 garbled\nend\n")
    run = subprocess.run(["python3", "-m", "raptil.benches.mirror", "sky130", str(record)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "not understood" in run.stderr
    assert run.stdout == ""
