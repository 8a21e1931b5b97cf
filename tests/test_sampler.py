# ------------------------------------------------------------------------------
# test_sampler.py   Sampling switch generator, size table and schematic
# ------------------------------------------------------------------------------

import re
import shutil

import klayout.db as kdb
import pytest

from raptil.build import xschem_netlist
from raptil.primitives import sampler
from raptil.sizes import SizeTableError, load_sizes, table_path
from tests.conftest import layer_region, pin_labels

SIZES = load_sizes("sky130", "sampler")


def draw(kit, size):
    layout = kdb.Layout()
    layout.dbu = kit.DBU
    return layout, sampler.draw(layout, kit, size)


def connectivity(layout, cell, kit):
    """Net of each port label and a probe for the metal-3 or metal-4 net at
    a point. Via3 over a capm belongs to a top plate, not to metal 3."""
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {name: extractor.make_layer(layout.layer(*kit.LAYERS[name]), name)
              for name in ("li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4", "capm")}
    via3 = layers["via3"] - layers["capm"]
    extractor.register(via3, "via3_off_capm")
    chain = [layers[name] for name in ("li", "mcon", "met1", "via1", "met2", "via2", "met3")] + [via3, layers["met4"]]
    for lower, upper in zip(chain, chain[1:]):
        extractor.connect(lower)
        extractor.connect(lower, upper)
    extractor.connect(chain[-1])
    extractor.extract_netlist()

    ports = {name: extractor.probe_net(layers["met3"], kdb.Point(text.x, text.y)).cluster_id
             for name, text in pin_labels(layout, cell, kit, "met3").items()}

    def net_of(layer, point):
        return extractor.probe_net(layers[layer], point).cluster_id
    return ports, net_of


# ------------------------------------------------------------------------------
# Size table
# ------------------------------------------------------------------------------

def test_project_table_holds_the_two_picofarad_side():
    (size,) = SIZES
    assert size["cell"] == "sampler_2p0"
    assert size["switch_fingers"] * size["switch_w"] == pytest.approx(10.8)


@pytest.mark.parametrize("key, value, message", [
    ("switch_w", 0.41, "switch_w 0.41 um is under"),
    ("finger_w", 0.41, "finger_w 0.41 um is under"),
    ("narrow_w", 0.3, "narrow_w 0.3 um is under"),
    ("node_keep_l", 0.1, "node_keep_l 0.1 um is under"),
    ("drive_w", 0.41, "drive_w 0.41 um is under"),
    ("node_kick_side", 0.99, "node_kick_side 0.99 um is under"),
])
def test_sizes_under_a_rule_fail(sky130, key, value, message):
    with pytest.raises(SizeTableError, match=message):
        sampler.check_size(sky130, {**SIZES[0], key: value})
    least = {"switch_w": 0.42, "finger_w": 0.42, "narrow_w": 0.42, "drive_w": 0.42, "node_keep_l": 0.15,
             "node_kick_side": 1.0}
    assert sampler.check_size(sky130, {**SIZES[0], key: least[key]})


def test_missing_key_fails(tmp_path):
    path = tmp_path / "sampler.toml"
    path.write_text(table_path("sky130", "sampler").read_text().replace("switch_fingers        = 6\n", ""))
    with pytest.raises(SizeTableError, match="missing key 'switch_fingers'"):
        load_sizes("sky130", "sampler", path)


def test_switch_has_a_row_of_its_own_with_its_drain_track_nearest():
    groups = sampler.rows(SIZES[0])
    key, devices = groups[0]
    assert [device.name for device in devices] == ["switch"]
    below, above = sampler.row_nets(devices, SIZES[0])
    assert below == ["OUT", "IN"]
    assert above == ["G"]


def test_rows_group_by_kind_body_width_and_length():
    groups = sampler.rows(SIZES[0])
    assert [key[-4:] for key, _ in groups] == [
        ("nfet", "AVSS", 1.8, 0.15), ("nfet", "AVSS", 2.0, 0.15), ("nfet", "AVSS", 1.0, 0.15),
        ("nfet", "AVSS", 0.42, 0.15), ("pfet", "CT", 2.0, 0.15), ("pfet", "IN", 2.0, 0.15),
        ("pfet", "CT", 0.42, 0.15), ("pfet", "AVDD", 2.0, 0.15), ("pfet", "AVDD", 0.42, 0.15)]
    assert [device.name for device in groups[1][1]] == ["bottom_reset", "bottom_pass_n", "gate_reset", "pass_b_n"]
    assert [device.name for device in groups[2][1]] == ["node_drive", "boost_n"]


def test_wells_put_the_boosted_pfets_apart_from_the_logic():
    found = {body: [device.name for _, devices in groups for device in devices]
             for body, groups in sampler.wells(SIZES[0])}
    assert list(found) == ["CT", "IN", "AVDD"]
    assert found["IN"] == ["bottom_pass_p"]
    assert found["AVDD"] == ["track_p", "boost_p", "pass_p", "pass_b_p"]
    assert all(device.body == "AVSS" for device in sampler.DEVICES if device.kind == "nfet")


@pytest.mark.parametrize("name, contacts", [
    ("switch", ("IN", "OUT", "IN", "OUT", "IN", "OUT", "IN")),
    ("gate_reset", ("CB", "G", "CB")),
    ("node_drive", ("TB", "N")),
    ("track_n", ("AVSS", "TB")),
    ("boost_n", ("AVSS", "BB", "AVSS")),
    ("node_follow", ("CB", "N", "CB")),
])
def test_islands_put_drains_between_sources(name, contacts):
    (device,) = [device for device in sampler.DEVICES if device.name == name]
    island = sampler.island(device, SIZES[0])
    assert island.contacts == contacts
    assert set(island.gates) == {device.gate}


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def test_ports_are_labelled_once_on_metal_3(sky130):
    layout, cell = draw(sky130, SIZES[0])
    assert sorted(pin_labels(layout, cell, sky130, "met3")) == sorted(sampler.PORTS)
    for metal in ("li", "met1", "met2", "met4"):
        assert not pin_labels(layout, cell, sky130, metal)


def test_out_sits_on_the_bottom_edge_and_the_rest_on_the_top(sky130):
    layout, cell = draw(sky130, SIZES[0])
    box = cell.bbox()
    for name, text in pin_labels(layout, cell, sky130, "met3").items():
        edge = box.bottom if name == "OUT" else box.top
        assert abs(text.y - edge) < 400, name


def test_ports_are_apart_and_plates_reach_their_nets(sky130):
    layout, cell = draw(sky130, SIZES[0])
    ports, net_of = connectivity(layout, cell, sky130)
    assert len(set(ports.values())) == len(sampler.PORTS)

    plates = list(layer_region(layout, cell, sky130, "capm").each())
    assert len(plates) == len(sampler.CAPACITORS)
    by_top = {}
    for polygon in plates:
        centre = polygon.bbox().center()
        by_top.setdefault(net_of("met4", centre), []).append(net_of("met3", centre))
    assert by_top.get(ports["AVSS"]) is not None
    assert by_top.get(ports["AVSS"])[0] not in ports.values()
    assert sum(bottom == ports["AVSS"] for bottoms in by_top.values() for bottom in bottoms) == 3
    assert not any(ports["IN"] in (top, *bottoms) for top, bottoms in by_top.items())


def test_rings_close_around_the_devices(sky130):
    layout, cell = draw(sky130, SIZES[0])
    tap = layer_region(layout, cell, sky130, "tap")
    p_tap = tap & layer_region(layout, cell, sky130, "psdm")
    n_tap = tap & layer_region(layout, cell, sky130, "nsdm")
    assert [polygon.holes() for polygon in p_tap.each()] == [1]
    assert [polygon.holes() for polygon in n_tap.each()] == [1, 1, 1]
    (ring,) = p_tap.each()
    inside = kdb.Region(kdb.Polygon(list(ring.each_point_hole(0))))
    assert (layer_region(layout, cell, sky130, "diff") - inside).is_empty()
    well = layer_region(layout, cell, sky130, "nwell")
    p_diff = layer_region(layout, cell, sky130, "diff") & layer_region(layout, cell, sky130, "psdm")
    assert well.count() == 3 and (p_diff - well).is_empty()


def test_out_drops_from_the_switch_to_the_bottom_edge(sky130):
    layout, cell = draw(sky130, SIZES[0])
    out = pin_labels(layout, cell, sky130, "met3")["OUT"]
    ring = layer_region(layout, cell, sky130, "tap") & layer_region(layout, cell, sky130, "psdm")
    assert ring.bbox().left < out.x < ring.bbox().right
    metal = layer_region(layout, cell, sky130, "met3")
    (drop,) = [polygon for polygon in metal.each() if polygon.bbox().contains(kdb.Point(out.x, out.y))]
    assert drop.bbox().height() < 3000


def test_switch_row_holds_the_switch_fingers(sky130):
    layout, cell = draw(sky130, SIZES[0])
    poly = layer_region(layout, cell, sky130, "poly")
    diff = layer_region(layout, cell, sky130, "diff")
    gates = poly & diff
    fingers = sum(sampler.fingers(device, SIZES[0]) for device in sampler.DEVICES)
    assert gates.count() == fingers


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def test_size_netlist(sky130):
    header, device, end = sampler.size_netlist(sky130, SIZES[0]).splitlines()
    assert header == ".subckt sampler_2p0 IN OUT TRACK BOOST AVDD AVSS"
    assert device.startswith("X0 IN OUT TRACK BOOST AVDD AVSS bootstrap_switch WF=2 WN=0.42 WD=1 L=0.15 WS=1.8 NS=6 ")
    assert device.endswith("SBW=10 SBL=12 SDW=10 SDL=7.2 SK=5 SL=2.5 SPL=2.8 NFO=2")
    assert end == ".ends"


def test_xschem_cell_matches_the_device_table(sky130, tmp_path):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    text = xschem_netlist(sky130, "bootstrap_switch", tmp_path)
    assert f".subckt bootstrap_switch {' '.join(sampler.PORTS)} " in text
    found = set()
    for line in text.splitlines():
        match = re.match(r"XM\d+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\w)fet_01v8 L=(\S+) W=(\S+)", line)
        if match:
            found.add((match[5] + "fet", *match.group(1, 2, 3, 4)))
    expected = {(device.kind, device.drain, device.gate, device.source, device.body) for device in sampler.DEVICES}
    assert found == expected
    capacitors = re.findall(r"^XC\d+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1", text, re.MULTILINE)
    assert sorted(capacitors) == sorted((top, bottom) for _, top, bottom, _, _ in sampler.CAPACITORS)


def test_bb_and_pass_tracks_sit_at_the_two_ends_of_a_row():
    for _, devices in sampler.rows(SIZES[0]):
        for nets in sampler.row_nets(devices, SIZES[0]):
            if "BB" in nets and "PASS" in nets:
                assert nets[0] == "BB" and nets[-1] == "PASS"
                assert len(nets) > 2


def test_spare_slot_parts_a_row_of_two_gate_nets():
    devices = [device for device in sampler.DEVICES if device.name in ("pass_p", "pass_b_p")]
    below, above = sampler.row_nets(devices, SIZES[0])
    assert above == ["BB", sampler.SPARE, "PASS"]
    assert sampler.SPARE not in below


def test_spare_slot_keeps_n_off_the_pass_track():
    (devices,) = [devices for key, devices in sampler.rows(SIZES[0]) if key[-4:] == ("nfet", "AVSS", 2.0, 0.15)]
    _, above = sampler.row_nets(devices, SIZES[0])
    assert above == ["BB", "N", sampler.SPARE, "PASS"]


def test_no_spare_slot_next_to_a_quiet_neighbour():
    (devices,) = [devices for key, devices in sampler.rows(SIZES[0]) if key[-4:] == ("pfet", "AVDD", 2.0, 0.15)]
    below, _ = sampler.row_nets(devices, SIZES[0])
    assert below[0] == "BB" and below[-2:] == ["TB", "PASS"]
