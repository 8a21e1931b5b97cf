# ------------------------------------------------------------------------------
# test_slice_benches.py   Post steps of linearity and sar_loop
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from raptil.analysis.capacitance import MeasurementError
from raptil.analysis.sar import Reference, SarLoop
from raptil.benches import buffer_loop, cdac_weights, linearity, sar_loop, slice_weights, weights_match
from tests.conftest import printed, run_deck
from tests.test_cdac_weights import check_hand_values, known_record

OMEGA = 2 * math.pi * slice_weights.FREQUENCY

DECOUPLING = 100e-12
RECOVERY   = 16e-9


def scaled(text, pin, factor):
    """The record with one net's weight and charge scaled."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[:2] == ["plate", f"v{pin.lower()}"]:
            words[2:5] = [f"{float(word) * factor:.9g}" for word in words[2:5]]
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def symmetric(text):
    """The record with the N side's nets and top plate copied from the P
    side's, so that both sides have the same array gain."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["plate"] and words[1].startswith("vbp"):
            values[words[1][3:]] = words[2:5]
        if words[:2] == ["top", "P"]:
            values["top"] = words[2]
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["plate"] and words[1].startswith("vbn"):
            weight_p, _, charge = values[words[1][3:]]
            line = f"{words[0]} {words[1]} 0 {weight_p} {charge}"
        if words[:2] == ["top", "N"]:
            line = f"top N {values['top']}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def as_slice(text, charges=True):
    """A sar_cdac weight record written as the slice bench writes its own:
    each net on VREFP alone with VREFP at 1 V, the supplies delivering each
    state's charge, and the inputs charging the top plates while tracking."""
    weights = cdac_weights.read_record(text)
    steps = slice_weights.read_steps()
    lines = ["base 0 0 0 0 1 0 0 0"] if charges else []
    for side, group in steps.nets:
        own = weights.volts[(side, group)] / cdac_weights.VREFP
        top_p, top_n = (own, 0.0) if side == "P" else (0.0, own)
        charge = weights.farads[(side, group)]
        lines.append(f"net v{slice_weights.select_of(side, group).lower()} {top_p:.12g} 0 {top_n:.12g} 0 "
                     f"1 0 0 {-OMEGA * charge:.12g}")
    if charges:
        lines.append("track " + " ".join(f"0 {-OMEGA * weights.tops[side]:.12g}" for side in cdac_weights.SIDES))
    return "\n".join(lines + ["end"]) + "\n"


@pytest.fixture
def cdac_record(sky130, cases, tmp_path):
    return known_record(sky130, cases, tmp_path)


@pytest.fixture
def record(cdac_record):
    return as_slice(cdac_record)


def one_pole_step(decoupling=DECOUPLING, recovery=RECOVERY, stop=buffer_loop.STEP_STOP):
    """wrdata record of VREFP recovering with one pole from the array's
    charge, drawn at a constant current as the bench draws it."""
    time = np.linspace(0.0, stop, 20001)
    current = buffer_loop.STEP_CHARGE / buffer_loop.STEP_WIDTH
    after = np.clip(time - buffer_loop.STEP_START, 0.0, None)
    during = np.minimum(after, buffer_loop.STEP_WIDTH)
    # charge drawn so far, decayed through the recovery's time constant
    fall = np.exp(-(after - during) / recovery)
    vrefp = 1.0 - current * recovery / decoupling * (1 - np.exp(-during / recovery)) * fall
    rows = [" time v(vrefp_step)"] + [f" {t:.12e} {v:.15e}" for t, v in zip(time, vrefp)]
    return "\n".join(rows) + "\n"


def test_linearity_of_the_stand_in(cdac_record):
    result = printed(linearity.report(cdac_record))
    # Equal units on both sides; only the unequal top-plate parasitics of
    # the two sides (a of 0.914 and 0.932) bend the split steps.
    assert result["dnl_lsb"] < 0.05
    assert result["inl_lsb"] < 0.05
    assert result["array_gain"] == pytest.approx(1920 / 2100, rel=1e-4)


def test_one_unit_missing_from_the_p_side_vrefp_half_reads_minus_one(cdac_record):
    result = printed(linearity.report(scaled(symmetric(cdac_record), "BP60A", 29 / 30)))
    assert result["dnl_lsb"] == pytest.approx(1.0, abs=0.02)


def test_symmetric_stand_in_is_linear(cdac_record):
    result = printed(linearity.report(symmetric(cdac_record)))
    assert result["dnl_lsb"] < 1e-3
    assert result["inl_lsb"] < 1e-3


def test_older_model_draw_depends_on_the_seed(cdac_record, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    first = printed(linearity.report(cdac_record))["dnl_older_model_lsb"]
    monkeypatch.setenv("SIGNOFF_SEED", "4")
    second = printed(linearity.report(cdac_record))["dnl_older_model_lsb"]
    assert first != second
    assert 0 < first < 1 and 0 < second < 1


def test_sar_loop_of_the_stand_in(record, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    result = printed(sar_loop.report(record, one_pole_step()))
    # The ideal quantizer reads 49.5 dB; 1 mV of comparator noise against a
    # 7.2 mV LSB adds 0.019 LSB^2 to 0.083 LSB^2 of quantization noise.
    assert 48.0 < result["sndr_db"] < 49.4
    assert result["cm_reduction_pct"] == pytest.approx(100 * (1 - 35 / 127), abs=0.01)


def test_sar_loop_needs_the_temperature(record, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(MeasurementError):
        sar_loop.report(record, one_pole_step())


def test_buffer_response_is_the_one_pole_kernel():
    # The draw lasts 0.5 ns, so k half periods after its start the node has
    # recovered for k T/2 less a quarter of a nanosecond, to first order.
    response, recovery = sar_loop.buffer_response(one_pole_step())
    half = 0.5 / 300e6
    for k in (1, 6, 30):
        expected = -math.exp(-(k * half - buffer_loop.STEP_WIDTH / 2) / RECOVERY) / DECOUPLING
        assert response[k - 1] == pytest.approx(expected, rel=0.01)
    width = buffer_loop.STEP_WIDTH
    droop = 1.3e-12 / DECOUPLING * RECOVERY / width * (1 - math.exp(-width / RECOVERY))
    assert recovery.droop_mv == pytest.approx(droop * 1e3, rel=0.02)


def test_measured_response_converts_as_its_one_pole_model(record):
    # A draw spread over the width W moves a one-pole node as an instant
    # draw on C / ((tau / W) (exp(W / tau) - 1)) would, from then on. The
    # record runs 27 time constants, so the cut response leaves no tail.
    weights = slice_weights.read_record(record)
    capacitance = sar_loop.net_capacitances(weights)
    response, _ = sar_loop.buffer_response(one_pole_step(stop=buffer_loop.STEP_START + 27 * RECOVERY))
    width = buffer_loop.STEP_WIDTH
    equivalent = DECOUPLING / (RECOVERY / width * math.expm1(width / RECOVERY))
    gain = linearity.span_gain(weights)
    inputs = np.random.default_rng(11).uniform(-0.5, 0.5, 400) * 2 * gain
    runs = []
    for reference in (Reference(None, capacitance, response_v_per_c=tuple(response)),
                      Reference(equivalent, capacitance, RECOVERY)):
        loop = SarLoop(weights.volts, gain, cdac_weights.VREFP, reference=reference)
        runs.append(loop.run(inputs))
    measured, model = runs
    deviation = np.abs(model.vrefp - cdac_weights.VREFP).max()
    assert deviation > 1e-3
    assert np.abs(measured.vrefp - model.vrefp).max() < 1e-4 * deviation
    assert np.array_equal(measured.codes, model.codes)


@pytest.mark.parametrize("recovery, fails", [(16e-9, False), (28e-9, True)])
def test_response_must_die_away_within_the_record(recovery, fails):
    # Over the record's last tenth a 16 ns pole keeps 0.11 % of its peak and
    # a 28 ns pole 2.1 %. Both end inside the 0.1 LSB band (7 uV and 0.18 mV
    # off), but the second is over the 1 % tail.
    if fails:
        with pytest.raises(MeasurementError, match="cut its response short"):
            sar_loop.buffer_response(one_pole_step(recovery=recovery))
    else:
        sar_loop.buffer_response(one_pole_step(recovery=recovery))


def test_buffer_that_never_settles_fails():
    with pytest.raises(MeasurementError, match="never settles"):
        sar_loop.buffer_response(one_pole_step(recovery=200e-9))


def test_net_capacitance_holds_coupling_and_bottom_plate(record):
    weights = slice_weights.read_record(record)
    farads = sar_loop.net_capacitances(weights)
    assert farads[("P", "60a")] == pytest.approx(450e-15, rel=1e-3)
    assert farads[("N", "1")] == pytest.approx(15e-15, rel=1e-3)


def test_charge_below_the_coupling_fails(cdac_record):
    lines = []
    for line in cdac_record.splitlines():
        words = line.split()
        if words[:2] == ["plate", "vbp60a"]:
            words[4] = f"{float(words[4]) * 0.5:.9g}"
        lines.append(" ".join(words))
    weights = slice_weights.read_record(as_slice("\n".join(lines) + "\n"))
    with pytest.raises(MeasurementError):
        sar_loop.net_capacitances(weights)


def test_post_steps_fail_without_a_record(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert linearity.main([str(tmp_path / "missing.txt")]) != 0
    assert sar_loop.main([str(tmp_path / "missing.txt")]) != 0
    assert linearity.main([]) != 0


def test_sar_loop_deck_on_stand_ins(sky130, cases, tmp_path, monkeypatch):
    # The slice stand-in and the buffer stand-in in one run: the buffer's
    # droop is the draw on its 100 pF less what it recovers in 0.5 ns, and
    # its response then feeds the loop.
    stand_ins = [cases / "slice_stand_in.spice", cases / "buffer_stand_in.spice"]
    ports = [cdac_weights.subckt_ports(path.read_text(), cell)
             for path, cell in zip(stand_ins, ("sar_slice", "ref_buffer"))]
    run_deck(tmp_path, sar_loop.deck(sky130, *ports), stand_ins, ["vdd=1.8"])
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    result = printed(sar_loop.report((tmp_path / slice_weights.RECORD).read_text(),
                                     (tmp_path / sar_loop.STEP).read_text()))
    assert 48.0 < result["sndr_db"] < 49.4
    assert result["step_droop_mv"] == pytest.approx(1.3e-12 / 114e-12 * 1e3, rel=0.05)
    assert 0 < result["step_recovery_ns"] < 200
    assert sar_loop.main([str(tmp_path)]) == 0


def test_slice_deck_gives_the_stand_in_hand_values(sky130, cases, tmp_path):
    # Weights, charges and totals of the slice stand-in through the whole
    # deck: the same hand values as the array stand-in with its comparator.
    stand_in = cases / "slice_stand_in.spice"
    ports = cdac_weights.subckt_ports(stand_in.read_text(), "sar_slice")
    run_deck(tmp_path, slice_weights.deck(sky130, ports), [stand_in], ["vdd=1.8"])
    check_hand_values(slice_weights.read_record((tmp_path / slice_weights.RECORD).read_text()))


def test_weights_without_charge_runs(sky130, cases, tmp_path):
    # The slice deck without its charge runs gives the same weights.
    stand_in = cases / "slice_stand_in.spice"
    ports = cdac_weights.subckt_ports(stand_in.read_text(), "sar_slice")
    run_deck(tmp_path, slice_weights.deck(sky130, ports, charges=False), [stand_in], ["vdd=1.8"])
    text = (tmp_path / slice_weights.RECORD).read_text()
    assert "base" not in text and "track" not in text
    weights = slice_weights.read_record(text, charges=False)
    assert weights.array_gain("P") == pytest.approx(1920 / 2100, rel=1e-4)


def test_weights_match_deck_on_stand_ins(sky130, cases, tmp_path):
    # The slice stand-in holds the array stand-in and the comparator
    # stand-in's 60 fF a side, so both measurements agree.
    stand_ins = [cases / "known_cdac.spice", cases / "comparator_stand_in.spice", cases / "slice_stand_in.spice"]
    ports = [cdac_weights.subckt_ports(path.read_text(), cell)
             for path, cell in zip(stand_ins, ("sar_cdac", "sar_comparator", "sar_slice"))]
    run_deck(tmp_path, weights_match.deck(sky130, *ports), stand_ins, ["vdd=1.8"])
    result = printed(weights_match.report(tmp_path))
    assert result["weight_error_pct"] < 0.01
