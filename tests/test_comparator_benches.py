# ------------------------------------------------------------------------------
# test_comparator_benches.py   Comparator offset and noise benches
# ------------------------------------------------------------------------------

import pytest

from raptil.analysis.capacitance import MeasurementError
from raptil.benches import comparator_noise as noise
from raptil.benches import comparator_offset as offset
from raptil.benches.cdac_weights import subckt_ports
from tests.conftest import printed, run_deck

# ------------------------------------------------------------------------------
# Offset search on a clocked stand-in
# ------------------------------------------------------------------------------


def run_stand_in(tmp_path, cases, vos):
    stand_in = cases / "clocked_comparator.spice"
    ports = subckt_ports(stand_in.read_text(), "sar_comparator")
    lines = offset.deck(None, ports).splitlines()
    lines = [line + f" vos={vos:g}" if line.startswith("XDUT") else line for line in lines]
    deck = "\n".join(lines) + "\n"
    run_deck(tmp_path, deck, [stand_in], ["vdd=1.8"])
    return (tmp_path / offset.RECORD).read_text()


@pytest.mark.parametrize("vos", [1.3e-3, -2.1e-3])
def test_search_finds_a_known_offset_in_both_signs(tmp_path, cases, vos):
    figures = printed(offset.report(run_stand_in(tmp_path, cases, vos)))
    for name in ("offset_mv", "offset_low_cm_mv"):
        assert figures[name] == pytest.approx(vos * 1e3, abs=offset.resolution() * 1e3)
    # 1 kohm into 50 fF reaches half swing after 35 ps
    assert 0.02 < figures["decision_ns"] < 0.1
    assert figures["input_ff"] == pytest.approx(60, rel=1e-3)


def test_threshold_outside_the_range_fails(tmp_path, cases):
    text = run_stand_in(tmp_path, cases, 20e-3)
    with pytest.raises(MeasurementError):
        offset.report(text)
    steps = [line for line in text.splitlines() if line.startswith(("step", "capacitance"))]
    with pytest.raises(MeasurementError, match="outside"):
        offset.report("\n".join(steps + ["decision rise 1e-9 1.1e-9", "decision fall 2e-9 2.1e-9", "end"]))


def test_post_fails_without_a_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main([]) == 1


def test_record_without_decisions_fails(tmp_path, cases):
    text = run_stand_in(tmp_path, cases, 1e-3)
    kept = "\n".join(line for line in text.splitlines() if not line.startswith("decision fall"))
    with pytest.raises(MeasurementError, match="fall"):
        offset.report(kept)


def test_record_without_input_capacitance_fails(tmp_path, cases):
    text = run_stand_in(tmp_path, cases, 1e-3)
    kept = "\n".join(line for line in text.splitlines() if not line.startswith("capacitance vinn"))
    with pytest.raises(MeasurementError, match="capacitance"):
        offset.report(kept)


def test_offset_deck_refuses_other_pins():
    with pytest.raises(ValueError):
        offset.deck(None, ["INP", "INN", "CLK", "AVDD", "AVSS", "OUTP"])


# ------------------------------------------------------------------------------
# Noise sources on an extracted netlist
# ------------------------------------------------------------------------------

EXTRACTED = """\
.subckt sar_comparator INP INN CLK AVDD AVSS OUTP OUTN
X0 dn INP tail AVSS sky130_fd_pr__nfet_01v8 ad=0.3 w=3 l=0.5
X1 tail INN dp AVSS sky130_fd_pr__nfet_01v8 ad=0.3 w=3 l=0.5
X2 tail tail tail AVSS sky130_fd_pr__nfet_01v8 w=3 l=0.5
X3 sn sp dn AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.25
X4 dp__1 sn sp AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.25
X5 tail CLK AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X6 sn sp AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
C0 dn dp 1f
.ends
"""


def test_fingers_pick_the_integrating_devices():
    found = noise.fingers(EXTRACTED)
    by_group = {}
    for finger in found:
        by_group.setdefault(finger.group.name, []).append(finger)
    assert {name: len(items) for name, items in by_group.items()} == {"input": 2, "latch": 2, "tail": 1}
    assert {(finger.w, finger.l) for finger in by_group["input"]} == {(3.0, 0.5)}


def test_noisy_netlist_puts_a_source_across_each_finger():
    found = noise.fingers(EXTRACTED)
    text = noise.noisy_netlist(EXTRACTED, found)
    sources = [line.split() for line in text.splitlines() if line.startswith("INOISE")]
    assert len(sources) == len(found)
    assert sources[0][1:3] == ["dn", "tail"]
    assert f"trnoise({{na_input}} {noise.STEP:g} 0 0)" in " ".join(sources[0])
    assert f".subckt {noise.NOISY} " in text


def test_missing_group_stops_the_bench():
    text = "\n".join(line for line in EXTRACTED.splitlines() if "CLK" not in line.split()[2:3])
    with pytest.raises(MeasurementError, match="tail group"):
        noise.fingers(text)


def test_multiplied_device_stops_the_bench():
    text = EXTRACTED.replace("w=2 l=0.15", "w=2 l=0.15 m=4")
    with pytest.raises(MeasurementError, match="m=4"):
        noise.fingers(text)


def noise_record(currents=(24e-6, 1.2e-6, 196e-6), counts=(5, 60, 190, 245), applied=None):
    lines = ["threshold 1e-6", "integration 1.1e-10 3.6e-10"]
    for (name, current), density in zip(zip(("input", "latch", "tail"), currents), (3e-12, 8e-13, 6e-12)):
        amplitude = noise.trnoise_amplitude(density, noise.STEP) if applied is None else applied
        lines.append(f"device {name} {current:g} {density:g} {amplitude:g}")
    for index, (level, ones) in enumerate(zip(noise.LEVELS, counts)):
        lines.append(f"level {index} {level:g} {ones} {noise.DECISIONS}")
    return "\n".join(lines + ["end"]) + "\n"


def test_noise_report_gives_the_probit_sigma():
    figures = printed(noise.report(noise_record()))
    assert 0.2 < figures["noise_mv"] < 1.0


def test_device_near_zero_current_stops_the_bench():
    with pytest.raises(MeasurementError, match="latch: device near zero current"):
        noise.report(noise_record(currents=(24e-6, 1e-12, 196e-6)))


@pytest.mark.parametrize("current", [noise.FLOOR * 0.99, noise.FLOOR * 1.01])
def test_floor_is_a_limit(current):
    text = noise_record(currents=(24e-6, current, 196e-6))
    if current < noise.FLOOR:
        with pytest.raises(MeasurementError):
            noise.report(text)
    else:
        assert "noise_mv" in printed(noise.report(text))


def test_applied_amplitude_must_match_the_sizing():
    with pytest.raises(MeasurementError, match="applied trnoise"):
        noise.report(noise_record(applied=1e-9))


def test_calibration_reports_the_error_against_the_known_sigma():
    text = noise_record(applied=0.0)
    figures = printed(noise.report(text, calibrate=True))
    assert "calibration_error_pct" in figures and "noise_mv" not in figures


def test_separated_levels_leave_the_fit_undecided():
    with pytest.raises(MeasurementError):
        noise.report(noise_record(counts=(0, 0, 250, 250)))


def test_command_fails_without_a_netlist(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert noise.main(["run"]) == 1
