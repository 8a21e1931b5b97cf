# ------------------------------------------------------------------------------
# test_fingers.py   Multi-finger rows and their tracks
# ------------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from raptil.layout import Drawing
from raptil.primitives.fingers import Island, draw_row, finger_pitch, jumper, route_row


def drawing(kit):
    layout = kdb.Layout()
    layout.dbu = kit.DBU
    return Drawing(layout, kit, "row")


def region(draw, name):
    return kdb.Region(draw.cell.shapes(draw.layer(name))).merged()


def test_island_needs_one_contact_more_than_gates():
    with pytest.raises(ValueError, match="needs 3 contacts"):
        Island(("S", "D"), ("G", "G"))
    with pytest.raises(ValueError, match="needs 1 contacts"):
        Island(("S",), ())


def test_pitch_of_short_and_long_gates(sky130):
    # The gate pads set a short gate's pitch, the contact a long one's.
    assert finger_pitch(sky130, 0.15) == pytest.approx(0.48)
    assert finger_pitch(sky130, 1.0) == pytest.approx(1.28)


def test_row_has_a_gate_for_every_finger(sky130):
    draw = drawing(sky130)
    row = draw_row(draw, sky130, "nfet", 0, 0, 1.0, 0.15, [Island(("S", "D", "S"), ("G", "G"))])
    gates = (region(draw, "poly") & region(draw, "diff")).merged()
    assert gates.count() == 2
    assert [net for _, net in row.contacts] == ["S", "D", "S"]
    assert row.gates[1][0] - row.gates[0][0] == pytest.approx(row.pitch)


def test_end_gate_on_its_contacts_net_is_tied_and_gets_no_track(sky130):
    draw = drawing(sky130)
    row = draw_row(draw, sky130, "nfet", 0, 0, 1.0, 0.15, [Island(("S", "S", "D", "S", "S"), ("S", "G", "G", "S"))])
    assert [net for _, net in row.tied] == ["S", "S"]
    tracks = route_row(draw, sky130, row, below=["S", "D"], above=["G"])
    assert sorted(tracks["above"]) == ["G"]
    # Only the two active gates carry an mcon on their pads.
    mcons_above = [box for box in region(draw, "mcon").each()
                   if box.bbox().center().y * sky130.DBU > row.diff_top]
    assert len(mcons_above) == 2


def test_a_net_without_a_track_is_refused(sky130):
    draw = drawing(sky130)
    row = draw_row(draw, sky130, "pfet", 0, 0, 1.0, 0.15, [Island(("S", "D", "S"), ("G", "G"))])
    with pytest.raises(ValueError, match="no track for D"):
        route_row(draw, sky130, row, below=["S"], above=["G"])


def test_narrow_track_is_refused(sky130):
    draw = drawing(sky130)
    row = draw_row(draw, sky130, "nfet", 0, 0, 1.0, 0.15, [Island(("S", "D", "S"), ("G", "G"))])
    with pytest.raises(ValueError, match="cannot land a via1"):
        route_row(draw, sky130, row, below=["S", "D"], above=["G"], width=0.2)


def test_jumper_runs_tracks_out_to_it(sky130):
    draw = drawing(sky130)
    first, second = jumper(draw, sky130, [(0.0, 1.0, 2.0), (3.0, 1.5, 2.5)], -1.0)
    assert first[1] < -1.0 < first[2] and second[1] < -1.0
    met1 = region(draw, "met1")
    assert met1.count() == 1 and met1.bbox().height() * sky130.DBU > 3.0


@pytest.mark.parametrize("w, l", [(0.3, 0.15), (1.0, 0.1)])
def test_sizes_under_the_rules_are_refused(sky130, w, l):
    with pytest.raises(ValueError, match="rule"):
        draw_row(drawing(sky130), sky130, "nfet", 0, 0, w, l, [Island(("S", "D"), ("G",))])


def test_unknown_kind_is_refused(sky130):
    with pytest.raises(ValueError, match="unknown MOS kind"):
        draw_row(drawing(sky130), sky130, "nokit_fet", 0, 0, 1.0, 0.15, [Island(("S", "D"), ("G",))])
