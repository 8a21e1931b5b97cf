# ------------------------------------------------------------------------------
# test_sampler_bench.py   Sampling switch bench: deck and post-processing
# ------------------------------------------------------------------------------

import math

import pytest

from raptil.analysis.capacitance import MeasurementError
from raptil.benches import sampler as bench
from raptil.primitives.sampler import DEVICES, INNER_NETS
from raptil.sizes import load_sizes
from tests.conftest import printed, run_deck

SIZES = load_sizes("sky130", "sampler")
NAMES = [device.name for device in DEVICES]


def tone(amplitude=0.94, harmonic=0.0):
    """Held samples: the DC steps, then the tone with a third harmonic."""
    values = [2 * level * bench.AMPLITUDE for level in bench.LEVELS]
    for index in range(bench.WARM + bench.POINTS):
        angle = 2 * math.pi * bench.CYCLES * index / bench.POINTS + 0.3
        values.append(amplitude * math.sin(angle) + harmonic * math.sin(3 * angle))
    return values


def record(supply=1.8, peaks=None, samples=None, tracks=None, off="2E-07 2e+07", end=True):
    """A stand-in record. peaks maps (side, device) to (vgs, vgd, vds), and
    every other device reads 1.0 V on each."""
    peaks = peaks or {}
    lines = [f"supply {supply}"]
    for index, value in enumerate(tone(harmonic=0.001) if samples is None else samples):
        lines.append(f"sample {index} {value!r}")
    for side, values in (tracks or {"p": (0.6, 45e-9, 46e-9), "n": (0.6, 125e-9, 126e-9)}).items():
        lines.append(f"track {side} {' '.join(repr(value) for value in values)}")
    for side in bench.SIDES:
        for name in NAMES:
            lines.append(f"stress {side} {name} {' '.join(str(value) for value in peaks.get((side, name), (1, 1, 1)))}")
    if off:
        lines.append(f"off {off}")
    if end:
        lines.append("end")
    return "\n".join(lines) + "\n"


def figures(text):
    return printed(bench.report(text))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_of_the_project_size(sky130):
    lines = bench.deck(sky130, SIZES).splitlines()
    assert lines[0].startswith("sampler bench")
    assert "set num_threads=1" in lines
    assert "VAVDD avdd 0 dc {vdd}" in lines
    assert "XP in_p out_p track boost avdd 0 sampler_2p0" in lines
    assert "XN in_n out_n track boost avdd 0 sampler_2p0" in lines
    assert "XLP out_p 0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=128" in lines
    assert ".ic v(out_p)=0.43" in lines and ".ic v(out_n)=1.37" in lines
    assert any(line.startswith("let vgs = vecmax(abs(v(xp.x0.g) - v(in_p)))") for line in lines)
    assert not any(line.lower().startswith((".include", ".lib", ".model")) for line in lines)
    assert sum(line.startswith('echo "sample ') for line in lines) == bench.samples_total()


def test_deck_takes_another_device_under_test(sky130):
    nets = {**bench.BENCH_NETS}
    probes = {}
    for side in bench.SIDES:
        probes[side] = {**nets, "IN": f"in_{side}", "OUT": f"xdut.top_{side}",
                        **{net: f"xdut.xs{side}.x0.{net.lower()}" for net in INNER_NETS}}
    dut = bench.Harness(["XDUT in_p in_n track boost avdd 0 sar_cdac"], probes)
    text = bench.deck(sky130, [], dut)
    assert "XDUT in_p in_n track boost avdd 0 sar_cdac" in text
    assert "let held = v(xdut.top_p) - v(xdut.top_n)" in text
    assert "v(xdut.xsn.x0.ct)" in text
    assert "voff" not in text.lower()


def test_controls_follow_the_logic_polarity(sky130):
    track, boost = bench.controls()
    assert track.startswith("VTRACK track 0 pulse({vdd} 0 1e-08 ")
    assert boost.startswith("VBOOST boost 0 pulse(0 {vdd} 3.33333e-09 ")
    # Both fall at the sampling edge.
    boost_fall = bench.CLOCK + bench.EDGE + 2 * bench.CLOCK - bench.EDGE
    assert boost_fall == pytest.approx(bench.sampling_edge(0))


def test_deck_needs_one_size(sky130):
    with pytest.raises(ValueError, match="one size, not 2"):
        bench.deck(sky130, SIZES * 2)


def test_timing_follows_the_logic():
    assert bench.sampling_edge(0) == pytest.approx(10e-9)
    assert bench.sampling_edge(1) - bench.sampling_edge(0) == pytest.approx(40e-9)
    assert bench.frequency() == pytest.approx(29 / 64 * 25e6)
    step = 2 * bench.AMPLITUDE * math.sin(math.pi * bench.CYCLES / bench.POINTS)
    assert step == pytest.approx(0.93, abs=0.005)
    assert bench.RAMP_START + bench.RAMP_TIME < bench.sampling_edge(3) - 3 * bench.CLOCK


# ------------------------------------------------------------------------------
# Stress
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [((1.2, 1.79, 0.5), (1.5, 0.3, 1.1)), ((1.5, 0.3, 1.1), (1.2, 1.79, 0.5))])
def test_stress_is_the_largest_peak_in_either_order(first, second):
    found = figures(record(peaks={("p", "switch"): first, ("n", "gate_pass"): second}))
    assert found["stress_v"] == pytest.approx(1.79)
    assert found["stress_margin_v"] == pytest.approx(0.01)


def test_stress_just_past_the_supply_reads_negative():
    found = figures(record(peaks={("n", "node_keep"): (0.2, 1.8001, 0.4)}))
    assert found["stress_v"] == pytest.approx(1.8001)
    assert found["stress_margin_v"] == pytest.approx(-0.0001)


def test_stress_uses_the_recorded_supply():
    found = figures(record(supply=1.62, peaks={("p", "top_charge"): (1.62, 0, 0)}))
    assert found["stress_margin_v"] == 0


def test_every_device_gets_a_log_line():
    lines = [line for line in bench.report(record()).splitlines() if line.startswith("* ")]
    assert len(lines) == len(DEVICES) * len(bench.SIDES)
    assert lines[0].startswith(f"* p {DEVICES[0].name}")


# ------------------------------------------------------------------------------
# SNDR, settling and tracking
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("harmonic, expected", [(0.0094, 40.0), (0.00094, 60.0)])
def test_sndr_of_a_known_harmonic(harmonic, expected):
    values = tone(harmonic=harmonic)[len(bench.LEVELS) + bench.WARM:]
    assert bench.sndr_db(values) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("count, cycles, message", [(4, 1, "too short"), (63, 29, "odd"), (64, 32, "no tone")])
def test_sndr_of_a_bad_record_fails(count, cycles, message):
    with pytest.raises(MeasurementError, match=message):
        bench.sndr_db([0.0] * count, cycles)


def test_settling_picks_the_larger_step():
    values = tone()
    values[2] -= 3 * bench.LSB
    values[4] += 1 * bench.LSB
    assert bench.settle_lsb(values) == pytest.approx(3)
    values[4] += 4 * bench.LSB
    assert bench.settle_lsb(values) == pytest.approx(5)


SPAN = math.log(10) * 1e-9


@pytest.mark.parametrize("p_span, n_span, expected", [(SPAN, SPAN / 2, 1.0), (SPAN / 2, SPAN, 1.0)])
def test_tau_is_the_slower_side(p_span, n_span, expected):
    tracks = {"p": (0.6, 45e-9, 45e-9 + p_span), "n": (0.6, 125e-9, 125e-9 + n_span)}
    assert figures(record(tracks=tracks))["tau_ns"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("track, message", [
    ((0.02, 45e-9, 46e-9), "under the 30 mV"),
    ((0.6, 46e-9, 46e-9), "not after"),
    ((0.6, 46e-9, 45e-9), "not after"),
])
def test_bad_tracking_fails(track, message):
    with pytest.raises(MeasurementError, match=message):
        bench.report(record(tracks={"p": track, "n": (0.6, 125e-9, 126e-9)}))


def test_off_capacitance():
    assert figures(record(off="2E-07 2e+07"))["off_ff"] == pytest.approx(10)
    assert "off_ff" not in figures(record(off=""))
    with pytest.raises(MeasurementError, match="not a capacitance"):
        bench.report(record(off="-2E-07 2e+07"))


# ------------------------------------------------------------------------------
# Broken records
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    (record(end=False), "no end line"),
    ("", "no end line"),
    (record().replace("sample 3 ", "sample 3 x"), "not understood"),
    (record().replace("supply 1.8", "supply nan"), "not a finite number"),
    (record().replace("stress p switch 1 1 1", "stress p switch 1 1"), "not understood"),
    (record().replace("stress p switch 1 1 1", "stress p switch 1 -1 1"), "cannot be negative"),
    (record().replace("stress n gate_pass 1 1 1\n", ""), "no voltages of the gate_pass device on side n"),
    (record().replace("end\n", "stress n gate_bypass 1 1 1\nend\n"), "unknown device"),
    (record().replace("sample 7 ", "sample 70 "), "holds 70 of 70 samples; first missing: 7"),
    (record().replace("sample 7 ", "sample 8 "), "sample 8 appears twice"),
    (record().replace("track n", "track q"), "not understood"),
    ("\n".join(line for line in record().splitlines() if not line.startswith("track n")) + "\n",
     "no tracking step for side n"),
    (record().replace("supply 1.8\n", ""), "gives no supply"),
    (record() + "sample 0 0.1\n", "after its end line"),
])
def test_broken_records_fail(text, message):
    with pytest.raises(MeasurementError, match=message):
        bench.report(text)


def test_main_reads_the_record(tmp_path, capsys, monkeypatch):
    path = tmp_path / bench.RECORD
    path.write_text(record())
    assert bench.main(["post", str(path)]) == 0
    assert "stress_margin_v = 0.8000" in capsys.readouterr().out

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    path.write_text(record(end=False))
    assert bench.main(["post"]) == 1
    assert "no end line" in capsys.readouterr().err


def test_missing_record_fails(tmp_path, capsys):
    assert bench.main(["post", str(tmp_path / "absent.txt")]) == 1
    assert "wrote no record" in capsys.readouterr().err


def test_unknown_command_fails(capsys):
    assert bench.main(["plot"]) == 1
    assert "usage" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Deck run on a stand-in
# ------------------------------------------------------------------------------

def test_stand_in_switch_against_hand_values(sky130, cases, tmp_path):
    run_deck(tmp_path, bench.deck(sky130, [{"cell": "sampler_stand_in"}]), [cases / "sampler_stand_in.spice"])

    found = figures((tmp_path / bench.RECORD).read_text())
    load = bench.SIDE_UNITS * 30e-15 + bench.SIDE_UNITS * bench.FRINGE_F + bench.COMPARATOR_F
    assert found["tau_ns"] == pytest.approx(150 * load * 1e9, rel=0.05)
    assert found["off_ff"] == pytest.approx(5, rel=0.05)
    assert found["stress_v"] == pytest.approx(2.5, abs=0.01)
    assert found["stress_margin_v"] == pytest.approx(-0.7, abs=0.01)
    assert found["settle_lsb"] < 0.01
    assert found["sndr_db"] > 60
