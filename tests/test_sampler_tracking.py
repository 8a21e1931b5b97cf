# ------------------------------------------------------------------------------
# test_sampler_tracking.py   Tracking bench: deck and post-processing
# ------------------------------------------------------------------------------

import math
import os
from pathlib import Path

import pytest

from conftest import printed, run_deck
from raptil.analysis.capacitance import MeasurementError
from raptil.benches import sampler_tracking as bench
from raptil.benches.cdac_weights import subckt_ports

CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice"


def frame_line(frame, input_v, held_v, rise=0.2, before=1.4, boost=0.5, lift=1.3):
    sides = " ".join(f"{rise:g} {before:g} {boost:g} {lift:g}" for _ in bench.SIDES)
    return f"frame {frame} {input_v:g} {held_v:g} {sides}"


def record(errors_mv=(0.0, 0.0, 0.0, 0.0, 0.0), **side):
    lines = [frame_line(frame, level, level + error / 1e3, **side)
             for frame, (level, error) in enumerate(zip(bench.LEVELS, errors_mv))]
    return "\n".join(lines + ["end"]) + "\n"


def stand_in_ports(cases):
    text = (cases / "tracking_stand_in.spice").read_text()
    comparator = (cases / "comparator_stand_in.spice").read_text()
    return (subckt_ports(text, "sar_drivers"), subckt_ports(text, "sar_cdac"),
            subckt_ports(comparator, "sar_comparator"))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_input_steps_settle_before_each_frame():
    for side, sign in (("p", 1), ("n", -1)):
        text = bench.input_source(side)[0]
        values = [float(word) for word in text[text.index("(") + 1:-1].split()]
        points = list(zip(values[::2], values[1::2]))
        for frame, level in enumerate(bench.LEVELS):
            start = bench.track_rise(frame)
            held = [volts for time, volts in points if time <= start][-1]
            assert held == pytest.approx(bench.VCM + sign * level / 2)
            assert all(time <= start or time >= bench.sampling_edge(frame) for time, _ in points)


def test_deck_wires_the_slice_and_its_buffers(sky130, cases):
    text = bench.deck(sky130, *stand_in_ports(cases))
    lines = text.splitlines()
    assert lines[0].startswith("sampler_tracking bench")
    assert sum(line.endswith(bench.BUFFER) for line in lines) == 2
    assert "RSP source_p in_p 50" in lines and "RSN source_n in_n 50" in lines
    assert sum(line.startswith('echo "frame ') for line in lines) == len(bench.LEVELS)
    assert "XCMP topp topn 0 outp outn avdd 0 sar_comparator" in lines


def test_deck_refuses_a_strip_with_other_pins(sky130, cases):
    drivers, cdac, comparator = stand_in_ports(cases)
    with pytest.raises(ValueError, match="sar_drivers pins differ"):
        bench.deck(sky130, drivers[:-1], cdac, comparator)
    with pytest.raises(ValueError, match="sar_comparator pins differ"):
        bench.deck(sky130, drivers, cdac, comparator + ["SPARE"])


def test_deck_on_stand_ins_gives_the_hand_values(sky130, cases, typical_models, tmp_path):
    buffers = CELLS / "sky130_fd_sc_hd.spice"
    if not buffers.is_file():
        pytest.fail(f"{buffers}: the kit's cell netlist is missing")
    models = tmp_path / "models.spice"
    models.write_text("\n".join(typical_models) + "\n")
    includes = [models, buffers, cases / "tracking_stand_in.spice", cases / "comparator_stand_in.spice"]
    run_deck(tmp_path, bench.deck(sky130, *stand_in_ports(cases)), includes, ["vdd=1.8"])
    found = printed(bench.report((tmp_path / bench.RECORD).read_text()))

    # The switch closes one buffer delay, about 0.1 ns, after TRACK and stays
    # closed at the sampling edge; each side steps by 0.9 V through 950 ohm
    # into 2.06 pF, and the two sides' errors add.
    tau = (900 + bench.SOURCE_R) * 2.06e-12
    hand_mv = 2 * 0.9 * math.exp(-(3 * bench.CLOCK - 0.1e-9) / tau) * 1e3
    assert found["tracking_error_mv"] == pytest.approx(hand_mv, rel=0.1)
    assert found["gate_before_v"] == pytest.approx(0.8 * 1.8, abs=0.01)
    assert found["lift_least_v"] == pytest.approx(0.8 * 1.8 + 0.5 * 1.8, abs=0.01)
    assert 0 < found["gate_rise_ns"] < 0.3
    assert 0 < found["boost_rise_ns"] < 0.3


# ------------------------------------------------------------------------------
# Post-processing
# ------------------------------------------------------------------------------

def test_report_gives_the_largest_error_just_past_the_limit():
    found = printed(bench.report(record((0.5, -3.51, 1.0, 0.2, 0.0))))
    assert found["tracking_error_mv"] == pytest.approx(3.51)
    assert found["tracking_error_mv"] > bench.LIMIT_MV


@pytest.mark.parametrize("errors, frame", [((0.0, 2.0, -3.0, 0.0, 0.0), 2), ((0.0, -3.0, 2.0, 0.0, 0.0), 1)])
def test_worst_frame_in_either_order(errors, frame):
    frames = bench.read_record(record(errors))
    found, error = bench.worst_frame(frames)
    assert found == frame
    assert error == pytest.approx(-3e-3)


def test_side_figures_take_the_slowest_and_the_least():
    text = record().replace(frame_line(2, -0.9, -0.9), frame_line(2, -0.9, -0.9, rise=0.9, before=1.1, lift=1.0))
    found = printed(bench.report(text))
    assert found["gate_rise_ns"] == pytest.approx(0.9)
    assert found["gate_before_v"] == pytest.approx(1.1)
    assert found["lift_least_v"] == pytest.approx(1.0)


@pytest.mark.parametrize("text, message", [
    (record().replace("end\n", ""), "no end line"),
    (record().replace(frame_line(3, 0.3, 0.3) + "\n", ""), "frames 3 are missing"),
    (record().replace(frame_line(1, 0.9, 0.9), frame_line(1, 0.9, 0.9).replace("0.9 0.9", "0.9 nan")),
     "not finite"),
    (record().replace(frame_line(1, 0.9, 0.9), frame_line(1, 0.9, 0.9) + " 7"), "not understood"),
    (record().replace(frame_line(1, 0.9, 0.9), frame_line(1, 0.9, 0.9).replace("0.9 0.9", "0.9 high")),
     "not a number"),
    (record().replace(frame_line(1, 0.9, 0.9), frame_line(0, 0.9, 0.9)), "recorded twice"),
    (record(rise=-1), "never reached half the supply"),
    (record(boost=-1), "never reached 90 %"),
])
def test_garbled_records_fail(text, message):
    with pytest.raises(MeasurementError, match=message):
        bench.report(text)


def test_post_fails_without_a_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main([]) == 1
    (tmp_path / bench.RECORD).write_text(record())
    assert bench.main([]) == 0
