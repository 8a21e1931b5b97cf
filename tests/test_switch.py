# ------------------------------------------------------------------------------
# test_switch.py   Bottom-plate switch generator, netlist and bench
# ------------------------------------------------------------------------------

import math
import shutil

import klayout.db as kdb
import pytest

from raptil.analysis.capacitance import MeasurementError
from raptil.benches import switch as bench
from raptil.build import xschem_netlist
from raptil.primitives import switch
from raptil.sizes import SizeTableError, load_sizes
from tests.conftest import layer_region, pin_labels, run_deck

SIZES = load_sizes("sky130", "switch")

TABLE = """
[defaults]
l           = 0.15
ring_width  = 0.29
track_width = 0.3

[[size]]
cell      = "switch_a"
units     = 4
p_w       = 1.0
p_fingers = 4
n_w       = 0.5
n_fingers = 2
"""

KNOWN = {"known_switch": 30, "known_switch_b": 8}

RECORD = """point cell_a reference 0.002 4E-06
point cell_a reference 0.004 8E-06
point cell_a ground 0.002 1E-05
point cell_a ground 0.004 2E-05
point cell_b reference 0.002 1E-05
point cell_b reference 0.004 2E-05
point cell_b ground 0.002 4E-06
point cell_b ground 0.004 8E-06
settle cell_a reference 6E-10 0.999
settle cell_a ground 3E-10 0.0005
settle cell_b reference 2E-10 1
settle cell_b ground 4E-10 0
end
"""

CELLS = {"cell_a": 1, "cell_b": 8}


def draw(kit, size):
    layout = kdb.Layout()
    layout.dbu = kit.DBU
    return layout, switch.draw(layout, kit, size)


def net_polygon(layout, cell, kit, name):
    """The merged metal-2 polygon under a port's label."""
    text = pin_labels(layout, cell, kit, "met2")[name]
    point = kdb.Point(text.x, text.y)
    (polygon,) = [polygon for polygon in layer_region(layout, cell, kit, "met2").each() if polygon.inside(point)]
    return kdb.Region(polygon)


def connectivity(layout, cell, kit):
    """Net of each port label, and a probe for the net of the metal 1 at a
    point, from local interconnect up to metal 2."""
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    stack = [extractor.make_layer(layout.layer(*kit.LAYERS[name]), name)
             for name in ("li", "mcon", "met1", "via1", "met2")]
    texts = extractor.make_text_layer(layout.layer(*kit.PIN_LAYERS["met2"]), "met2_pin")
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(lower)
        extractor.connect(lower, upper)
    extractor.connect(stack[-1])
    extractor.connect(stack[-1], texts)
    extractor.extract_netlist()

    ports = {}
    for name, text in pin_labels(layout, cell, kit, "met2").items():
        ports[name] = extractor.probe_net(stack[-1], kdb.Point(text.x, text.y)).cluster_id

    def net_of(point):
        return extractor.probe_net(stack[2], kdb.Point(point.x + 1, point.y + 1)).cluster_id
    return ports, net_of


# ------------------------------------------------------------------------------
# Size table
# ------------------------------------------------------------------------------

def test_project_table_loads():
    assert [(size["cell"], size["units"]) for size in SIZES] == [
        ("switch_1u", 1), ("switch_2u", 2), ("switch_3u", 3), ("switch_5u", 5), ("switch_8u", 8),
        ("switch_16u", 16), ("switch_30u", 30)]
    assert all(size["l"] == 0.15 for size in SIZES)


def test_table_from_file(tmp_path):
    path = tmp_path / "switch.toml"
    path.write_text(TABLE)
    (size,) = load_sizes("sky130", "switch", path)
    assert size["p_fingers"] == 4 and size["track_width"] == 0.3


def test_missing_units_fails(tmp_path):
    path = tmp_path / "switch.toml"
    path.write_text(TABLE.replace("units     = 4\n", ""))
    with pytest.raises(SizeTableError, match="missing key 'units'"):
        load_sizes("sky130", "switch", path)


@pytest.mark.parametrize("key", ["p_fingers", "n_fingers"])
def test_odd_fingers_fail(sky130, key):
    size = {**SIZES[0], key: 3}
    with pytest.raises(SizeTableError, match=f"{key} = 3 is odd"):
        switch.check_size(size)
    with pytest.raises(SizeTableError, match="odd"):
        switch.size_netlist(sky130, size)
    assert switch.check_size({**SIZES[0], key: 4})


def test_island_puts_sources_outside_and_dummies_on_the_rail():
    island = switch.island(4, "GP", "VREFP")
    assert island.contacts == ("VREFP", "VREFP", "OUT", "VREFP", "OUT", "VREFP", "VREFP")
    assert island.gates == ("VREFP", "GP", "GP", "GP", "GP", "VREFP")


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("size", SIZES, ids=lambda size: size["cell"])
def test_every_size_draws_with_its_ports(sky130, size):
    layout, cell = draw(sky130, size)
    assert cell.name == size["cell"]
    assert [each.name for each in layout.each_cell()] == [size["cell"]]
    assert sorted(pin_labels(layout, cell, sky130, "met2")) == sorted(switch.PORTS)
    for metal in ("li", "met1", "met3", "met4", "met5"):
        assert not pin_labels(layout, cell, sky130, metal)


@pytest.mark.parametrize("size", SIZES, ids=lambda size: size["cell"])
def test_well_holds_the_pfet_row_and_the_substrate_ring_holds_all(sky130, size):
    layout, cell = draw(sky130, size)
    well = layer_region(layout, cell, sky130, "nwell")
    diff = layer_region(layout, cell, sky130, "diff")
    p_diff = diff & layer_region(layout, cell, sky130, "psdm")
    n_diff = diff & layer_region(layout, cell, sky130, "nsdm")
    assert well.count() == 1
    assert p_diff.count() == 1 and n_diff.count() == 1
    assert (p_diff - well).is_empty()
    assert (n_diff & well).is_empty()

    # closed P+ ring outside the well, closed N+ ring inside it
    tap = layer_region(layout, cell, sky130, "tap")
    p_tap = tap & layer_region(layout, cell, sky130, "psdm")
    n_tap = tap & layer_region(layout, cell, sky130, "nsdm")
    assert [polygon.holes() for polygon in p_tap.each()] == [1]
    assert [polygon.holes() for polygon in n_tap.each()] == [1]
    assert (n_tap - well).is_empty()
    assert (p_tap & well).is_empty()
    (ring,) = p_tap.each()
    inside = kdb.Region(kdb.Polygon(list(ring.each_point_hole(0))))
    assert (well - inside).is_empty()
    assert (diff - inside).is_empty()
    grow = round(sky130.RULES["implant_enclosure_tap"] / sky130.DBU)
    assert ring.bbox().enlarged(grow, grow) == cell.bbox()
    for metal in ("met1", "met2"):
        assert (layer_region(layout, cell, sky130, metal) - kdb.Region(ring.bbox())).is_empty(), metal


@pytest.mark.parametrize("size", SIZES, ids=lambda size: size["cell"])
def test_drain_plate_lands_on_every_drain(sky130, size):
    layout, cell = draw(sky130, size)
    via1 = layer_region(layout, cell, sky130, "via1")
    drains = (size["p_fingers"] + size["n_fingers"]) // 2
    assert (via1 & net_polygon(layout, cell, sky130, "OUT")).count() == drains


@pytest.mark.parametrize("size", SIZES, ids=lambda size: size["cell"])
def test_ports_are_apart_and_rails_reach_their_body_rings(sky130, size):
    layout, cell = draw(sky130, size)
    ports, net_of = connectivity(layout, cell, sky130)
    assert len(set(ports.values())) == len(switch.PORTS)

    tap = layer_region(layout, cell, sky130, "tap")
    for port, implant in (("VREFP", "nsdm"), ("VREFN", "psdm")):
        (ring,) = (tap & layer_region(layout, cell, sky130, implant)).each()
        assert net_of(ring.bbox().p1) == ports[port], port


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def test_size_netlists(sky130):
    expected = {
        "switch_1u":  "WP=1 NFP=2 WN=0.42 NFN=2 L=0.15",
        "switch_2u":  "WP=1 NFP=6 WN=0.42 NFN=2 L=0.15",
        "switch_3u":  "WP=1.5 NFP=6 WN=0.5 NFN=2 L=0.15",
        "switch_5u":  "WP=2 NFP=8 WN=0.8 NFN=2 L=0.15",
        "switch_8u":  "WP=2 NFP=14 WN=1.2 NFN=2 L=0.15",
        "switch_16u": "WP=2 NFP=32 WN=1.5 NFN=4 L=0.15",
        "switch_30u": "WP=2 NFP=64 WN=2 NFN=6 L=0.15",
    }
    for size in SIZES:
        header, device, end = switch.size_netlist(sky130, size).splitlines()
        assert header == f".subckt {size['cell']} OUT GP GN VREFP VREFN"
        assert device == f"X0 OUT GP GN VREFP VREFN bottom_plate_switch {expected[size['cell']]}"
        assert end == ".ends"


def test_xschem_cell_has_both_legs(sky130, tmp_path):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    text = xschem_netlist(sky130, "bottom_plate_switch", tmp_path)
    assert ".subckt bottom_plate_switch OUT GP GN VREFP VREFN WP=2 NFP=2 WN=1 NFN=2 L=0.15" in text
    assert "XM1 OUT GP VREFP VREFP sky130_fd_pr__pfet_01v8 L=L W=WP nf=1 m=NFP" in text
    assert "XM2 OUT GN VREFN VREFN sky130_fd_pr__nfet_01v8 L=L W=WN nf=1 m=NFN" in text


# ------------------------------------------------------------------------------
# Bench deck
# ------------------------------------------------------------------------------

def test_deck_rails_and_loads(sky130):
    text = bench.deck(sky130, SIZES)
    lines = text.splitlines()
    assert lines[0].startswith("switch bench")
    assert "VREF  vref 0 dc {1.0 + 0}" in lines
    assert "VHIGH high 0 dc {vdd}" in lines
    assert "set num_threads=1" in lines
    assert "XR6 r6_out 0 0 vref 0 switch_30u" in lines
    assert "XG6 g6_out high high vref 0 switch_30u" in lines
    assert "XGS6 s6_top s6_out sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=30" in lines
    assert "XRS6 s6_top 0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=98" in lines
    assert "XGS5 s5_top s5_out sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=16" in lines
    assert "CCS6 s6_top 0 6e-14" in lines
    assert "CBF0 f0_out 0 1.405e-15" in lines
    assert not any(line.lower().startswith((".include", ".lib", ".model")) for line in lines)


@pytest.mark.parametrize("units, band", [(1, 0.09995), (8, 0.012494), (30, 0.0033316)])
def test_settle_band(units, band):
    assert bench.settle_band(units) == pytest.approx(band, rel=1e-4)


def test_known_switch_against_hand_values(sky130, cases, tmp_path):
    sizes = [{"cell": cell, "units": units} for cell, units in KNOWN.items()]
    run_deck(tmp_path, bench.deck(sky130, sizes), [cases / "known_switch.spice"])

    found = bench.figures((tmp_path / bench.RECORD).read_text(), KNOWN)
    assert [(cell, leg) for cell, leg, _, _ in found] == [
        ("known_switch", "reference"), ("known_switch", "ground"),
        ("known_switch_b", "reference"), ("known_switch_b", "ground")]
    ohms = {"known_switch": (500, 200), "known_switch_b": (200, 500)}
    unit = 30e-15
    for cell, leg, measured, settle_ps in found:
        resistance = ohms[cell][bench.LEGS.index(leg)]
        units = KNOWN[cell]
        group, rest = units * unit, (bench.SIDE_UNITS - units) * unit + bench.COMPARATOR_F
        capacitance = bench.BOTTOM_SHARE * units * bench.UNIT_F + group * rest / (group + rest)
        assert measured == pytest.approx(resistance, rel=1e-4)
        hand = resistance * capacitance * math.log(bench.VREF / bench.settle_band(KNOWN[cell]))
        assert settle_ps == pytest.approx(hand * 1e12, rel=0.01)


# ------------------------------------------------------------------------------
# Post-processing
# ------------------------------------------------------------------------------

def test_report_gives_both_legs_in_table_order():
    text = bench.report(RECORD, CELLS)
    assert text.splitlines() == [
        "* cell_a reference", "ron_ohm = 500", "settle_ps = 600",
        "* cell_a ground", "ron_ohm = 200", "settle_ps = 300",
        "* cell_b reference", "ron_ohm = 200", "settle_ps = 200",
        "* cell_b ground", "ron_ohm = 500", "settle_ps = 400",
    ]
    reverse = bench.report(RECORD, {"cell_b": 8, "cell_a": 1}).splitlines()
    assert reverse[0] == "* cell_b reference" and reverse[6] == "* cell_a reference"


@pytest.mark.parametrize("points, ohms", [
    ([(0.002, 4e-6), (0.004, 8e-6)], 500),
    ([(0.004, 8e-6), (0.002, 4e-6)], 500),
    ([(0.002, 1.1e-5), (0.004, 2.1e-5)], 200),
])
def test_resistance_is_the_slope(points, ohms):
    assert bench.resistance(points, "leg") == pytest.approx(ohms)


@pytest.mark.parametrize("points, message", [
    ([(0.002, 4e-6)], "expected 2 DC points, got 1"),
    ([(0.002, 4e-6), (0.004, 8e-6), (0.006, 12e-6)], "expected 2 DC points, got 3"),
    ([(0.002, 4e-6), (0.004, math.nan)], "not finite"),
    ([(0.002, 4e-6), (0.004, math.inf)], "not finite"),
    ([(0.002, 4e-6), (0.004, 4e-6)], "does not move"),
    ([(0.002, 8e-6), (0.004, 4e-6)], "not positive"),
])
def test_bad_points_fail(points, message):
    with pytest.raises(MeasurementError, match=message):
        bench.resistance(points, "leg")


@pytest.mark.parametrize("final, leg, settled", [
    (1.0 - 0.0033316 * 0.99, "reference", True),
    (1.0 - 0.0033316 * 1.01, "reference", False),
    (1.0 + 0.0033316 * 1.01, "reference", False),
    (0.0033316 * 0.99, "ground", True),
    (0.0033316 * 1.01, "ground", False),
    (-0.0033316 * 1.01, "ground", False),
])
def test_settling_needs_the_plate_in_its_band(final, leg, settled):
    if settled:
        assert bench.settling(5e-10, final, leg, 30, "leg") == 5e-10
    else:
        with pytest.raises(MeasurementError, match="never settled"):
            bench.settling(5e-10, final, leg, 30, "leg")


@pytest.mark.parametrize("settle, final, message", [
    (-1e-12, 1.0, "not after the step"),
    (0.0, 1.0, "not after the step"),
    (math.nan, 1.0, "not finite"),
    (5e-10, math.inf, "not finite"),
])
def test_bad_settling_fails(settle, final, message):
    with pytest.raises(MeasurementError, match=message):
        bench.settling(settle, final, "reference", 30, "leg")


@pytest.mark.parametrize("text, message", [
    (RECORD.replace("end\n", ""), "no end line"),
    ("", "no end line"),
    (RECORD.replace("0.004 2E-05", "0.004 2E-0x", 1), "not understood"),
    (RECORD.replace("settle cell_b ground 4E-10 0", "settle cell_b ground 4E-10"), "not understood"),
    (RECORD.replace("point cell_a ground", "point cell_a earth", 1), "not understood"),
    (RECORD.replace("point cell_a ground 0.002 1E-05\n", ""), "expected 2 DC points, got 1"),
    (RECORD.replace("settle cell_b reference 2E-10 1\n", ""), "no settling time for the cell_b reference"),
    ("\n".join(line for line in RECORD.splitlines() if "cell_b ground" not in line) + "\n",
     "no DC points for the cell_b ground"),
    (RECORD.replace("settle cell_a ground 3E-10", "settle cell_a ground nan"), "not finite"),
])
def test_broken_records_fail(text, message):
    with pytest.raises(MeasurementError, match=message):
        bench.figures(text, CELLS)


def test_missing_size_fails():
    with pytest.raises(MeasurementError, match="no DC points for the cell_c reference"):
        bench.figures(RECORD, {**CELLS, "cell_c": 30})


def project_record(drop=None):
    """A record of every size in the project's table, cell_a's lines
    standing for the odd sizes and cell_b's for the others."""
    body = RECORD.replace("end\n", "")
    text = ""
    for index, size in enumerate(SIZES):
        stand_in = "cell_b" if index % 2 else "cell_a"
        text += "".join(line.replace(stand_in, size["cell"]) + "\n" for line in body.splitlines()
                        if stand_in in line)
    lines = [line for line in text.splitlines() if drop is None or f" {drop} " not in line]
    return "\n".join(lines) + "\nend\n"


def test_main_reads_the_record(tmp_path, capsys, monkeypatch):
    record = tmp_path / bench.RECORD
    record.write_text(project_record())
    assert bench.main(["sky130", str(record)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert [line for line in printed if line.startswith("*")] == [
        f"* {size['cell']} {leg}" for size in SIZES for leg in bench.LEGS]

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    record.write_text(project_record(drop="switch_30u"))
    assert bench.main(["sky130"]) == 1
    assert "no DC points for the switch_30u reference" in capsys.readouterr().err


def test_line_after_the_end_fails():
    with pytest.raises(MeasurementError, match="after its end line"):
        bench.figures(RECORD + "point cell_a reference 0.006 1.2E-05\n", CELLS)


def test_missing_record_fails(tmp_path, capsys):
    assert bench.main(["sky130", str(tmp_path / "absent.txt")]) == 1
    assert "wrote no record" in capsys.readouterr().err
