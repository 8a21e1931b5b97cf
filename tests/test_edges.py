# ------------------------------------------------------------------------------
# test_edges.py   Driver edge delays, switch overlap and timing report
# ------------------------------------------------------------------------------

import math
import tomllib

import numpy as np
import pytest

from raptil.analysis.capacitance import MeasurementError
from raptil.analysis.edges import crossings, edge_delays, overlap, slowest
from raptil.benches import driver_timing
from raptil.blocks import drivers
from tests.conftest import ROOT, printed

GROUPS = ["60A", "60B", "32A", "32B", "16", "8", "5", "3", "2", "1"]
VDD    = 1.8
LEVEL  = VDD / 2
RISE   = driver_timing.RISE
FALL   = driver_timing.FALL
EDGE   = driver_timing.EDGE
STEP   = 1e-12
STOP   = 2.4e-9
TIME   = np.arange(round(STOP / STEP) + 1) * STEP

# Break-before-make answers: on a rising select GN falls before GP, on a
# falling one GP rises before GN.
GP_DELAYS      = (100e-12, 80e-12)
GN_DELAYS      = (60e-12, 120e-12)
CONTROL_DELAYS = (70e-12, 70e-12)

P_ON_BELOW = driver_timing.VREFP - driver_timing.ON_MARGIN
N_ON_ABOVE = driver_timing.ON_MARGIN


# ------------------------------------------------------------------------------
# Waveforms and records
# ------------------------------------------------------------------------------

def pulse(rise, fall, time=TIME):
    """0 V, up to VDD at rise and back at fall, each in one bench edge."""
    return VDD * (np.clip((time - rise) / EDGE, 0, 1) - np.clip((time - fall) / EDGE, 0, 1))


def select(time=TIME):
    return pulse(RISE, FALL, time)


def answer(delays, inverted=True, time=TIME):
    """A stage's output after (rising, falling) delays from the select's
    half-supply points."""
    wave = pulse(RISE + delays[0], FALL + delays[1], time)
    return VDD - wave if inverted else wave


def bench_waves(late=None):
    """Every vector of the bench by net; late maps a gate net to its own
    (rising, falling) delays."""
    late = late or {}
    waves = {}
    for side in drivers.SIDES:
        for name in GROUPS:
            waves[drivers.select_net(side, name)] = select()
    for side in drivers.SIDES:
        for name in GROUPS:
            gp, gn = drivers.gate_pair(side, name)
            waves[gp] = answer(late.get(gp, GP_DELAYS))
            waves[gn] = answer(late.get(gn, GN_DELAYS))
    for name in drivers.CONTROLS:
        waves[name] = select()
        waves[drivers.control_output(name)] = answer(CONTROL_DELAYS, inverted=False)
    return waves


def waves_record(waves, time=TIME):
    """wrdata text with wr_singlescale and wr_vecnames."""
    names = [f"v({net.lower()})" for net in waves]
    lines = [" time            " + "".join(f"{name:<16s}" for name in names)]
    columns = np.column_stack([time] + list(waves.values()))
    lines += ["".join(f"{number: .8e} " for number in row) for row in columns]
    return "\n".join(lines) + "\n"


def run_folder(tmp_path, waves=None, record="vdd 1.8\nend\n"):
    if waves is None:
        waves = bench_waves()
    if record is not None:
        (tmp_path / driver_timing.RECORD).write_text(record)
    if waves is not False:
        (tmp_path / driver_timing.WAVES).write_text(waves_record(waves))
    return tmp_path


# ------------------------------------------------------------------------------
# Delays
# ------------------------------------------------------------------------------

def test_delay_against_analytic_crossing():
    # select from 0 to VDD in 20 ps from 300 ps, an RC fall from 400 ps; a
    # 7 ps grid puts neither half-supply point on a sample
    time = np.arange(0, 1.2e-9, 7e-12)
    tau = 50e-12
    source = VDD * np.clip((time - 300e-12) / 20e-12, 0, 1)
    output = np.where(time < 400e-12, VDD, VDD * np.exp(-(time - 400e-12) / tau))
    expected = 400e-12 + tau * math.log(2) - 310e-12

    ((sense, delay),) = edge_delays(time, source, output, LEVEL, True)
    assert sense == 1
    assert abs(delay - expected) < 0.1e-12


def test_both_edges_of_an_inverted_stage():
    delays = edge_delays(TIME, select(), answer((90e-12, 130e-12)), LEVEL, True)
    assert [sense for sense, _ in delays] == [1, -1]
    assert np.allclose([delay for _, delay in delays], [90e-12, 130e-12], rtol=0, atol=1e-15)


def test_crossings_of_a_pulse():
    found = crossings(TIME, select(), LEVEL)
    assert [sense for _, sense in found] == [1, -1]
    assert np.allclose([at for at, _ in found], [RISE + EDGE / 2, FALL + EDGE / 2], rtol=0, atol=1e-15)


@pytest.mark.parametrize("late_first", [True, False])
def test_slowest_takes_the_larger_edge(late_first):
    late = ("P8_GN", edge_delays(TIME, select(), answer((60e-12, 140e-12)), LEVEL, True))
    early = ("P8_GP", edge_delays(TIME, select(), answer((135e-12, 80e-12)), LEVEL, True))
    found = dict([late, early] if late_first else [early, late])
    name, delay = slowest(found)
    assert name == "P8_GN"
    assert delay == pytest.approx(140e-12, abs=1e-15)


@pytest.mark.parametrize("rising_first", [True, False])
def test_slowest_within_one_gate(rising_first):
    edges = [(1, 120e-12), (-1, 95e-12)]
    name, delay = slowest({"N1_GP": edges if rising_first else edges[::-1]})
    assert (name, delay) == ("N1_GP", 120e-12)


# ------------------------------------------------------------------------------
# Waveforms that give no delay
# ------------------------------------------------------------------------------

def flat():
    return np.full(TIME.size, VDD)


def with_nan():
    wave = answer(GP_DELAYS)
    wave[700] = np.nan
    return wave


@pytest.mark.parametrize("source, output, match", [
    (select(), flat(), "does not follow"),
    (select(), answer(GP_DELAYS, inverted=False), "wrong way"),
    (select(), with_nan(), "not finite"),
    (select(), answer(GP_DELAYS)[:-1], "samples"),
    (np.zeros(TIME.size), answer(GP_DELAYS), "never crosses"),
])
def test_edge_faults(source, output, match):
    with pytest.raises(MeasurementError, match=match):
        edge_delays(TIME, source, output, LEVEL, True, "P5_GP")


def test_answer_after_the_next_edge_fails():
    # the output's fall comes only after the select has fallen again
    output = answer((FALL - RISE + 50e-12, 0.4e-9))
    with pytest.raises(MeasurementError, match="does not follow"):
        edge_delays(TIME, select(), output, LEVEL, True)


def test_no_edges_fail():
    with pytest.raises(MeasurementError):
        slowest({})
    with pytest.raises(MeasurementError):
        slowest({"P1_GP": []})


# ------------------------------------------------------------------------------
# Overlap
# ------------------------------------------------------------------------------

# Gates fall from 1.8 V at 0.1 V/ps on a 4 ps grid. GP reaches 0.7 V 11 ps
# after it starts, GN reaches 0.3 V 15 ps after it starts.
OVERLAP_TIME = np.arange(0, 400e-12, 4e-12)


def falling(start):
    return VDD * (1 - np.clip((OVERLAP_TIME - start) / 18e-12, 0, 1))


def test_overlap_of_late_nmos_gate():
    # PMOS on from 111 ps, NMOS off from 121 ps
    both = overlap(OVERLAP_TIME, falling(100e-12), falling(106e-12), 0.7, 0.3)
    assert abs(both - 10e-12) < 0.5e-12


def test_overlap_on_both_edges():
    # GN rises first: NMOS on at 593 ps, PMOS off at 607 ps
    time = np.arange(0, 1e-9, 4e-12)
    gate_p = VDD * (1 - np.clip((time - 100e-12) / 18e-12, 0, 1) + np.clip((time - 600e-12) / 18e-12, 0, 1))
    gate_n = VDD * (1 - np.clip((time - 106e-12) / 18e-12, 0, 1) + np.clip((time - 590e-12) / 18e-12, 0, 1))
    # falls overlap 10 ps, rises from 593 ps to 607 ps
    both = overlap(time, gate_p, gate_n, 0.7, 0.3)
    assert abs(both - 24e-12) < 0.5e-12


def test_break_before_make_gives_no_overlap():
    # NMOS off at 105 ps, PMOS on at 111 ps
    assert overlap(OVERLAP_TIME, falling(100e-12), falling(90e-12), 0.7, 0.3) == 0


@pytest.mark.parametrize("gate_n", [falling(90e-12)[:-1], np.where(OVERLAP_TIME > 200e-12, np.nan, 1.0)])
def test_overlap_faults(gate_n):
    with pytest.raises(MeasurementError):
        overlap(OVERLAP_TIME, falling(100e-12), gate_n, 0.7, 0.3)


# ------------------------------------------------------------------------------
# Report on a run folder
# ------------------------------------------------------------------------------

def test_limit_is_the_spec():
    specs = tomllib.loads((ROOT / "signoff" / "sky130_slice.toml").read_text())["spec"]
    (spec,) = [spec for spec in specs if spec["name"] == "driver_delay"]
    assert spec["max"] == driver_timing.LIMIT_PS


def test_clean_run(tmp_path):
    text = driver_timing.report(run_folder(tmp_path), groups=GROUPS)
    figures = printed(text)
    assert figures["driver_delay_ps"] == pytest.approx(120, abs=1e-6)
    assert figures["control_delay_ps"] == pytest.approx(70, abs=1e-6)
    assert figures["driver_overlap_ps"] == 0


def test_one_picosecond_past_the_limit(tmp_path):
    waves = bench_waves({"N3_GP": (driver_timing.LIMIT_PS * 1e-12 + 1e-12, GP_DELAYS[1])})
    text = driver_timing.report(run_folder(tmp_path, waves), groups=GROUPS)
    assert printed(text)["driver_delay_ps"] - driver_timing.LIMIT_PS == pytest.approx(1, abs=1e-6)
    assert "slowest gate N3_GP;" in text
    assert f"after a rising select {driver_timing.LIMIT_PS + 1:.1f} ps" in text


def test_late_gate_overlaps(tmp_path):
    # P16_GN falls 40 ps after P16_GP: GP passes 0.7 V 11/18 of an edge
    # after it starts, GN passes 0.3 V 15/18 of an edge after it starts
    start_p = GP_DELAYS[0]
    start_n = start_p + 40e-12
    expected = (start_n + (VDD - N_ON_ABOVE) / VDD * EDGE) - (start_p + (VDD - P_ON_BELOW) / VDD * EDGE)
    waves = bench_waves({"P16_GN": (start_n, GN_DELAYS[1])})
    text = driver_timing.report(run_folder(tmp_path, waves), groups=GROUPS)
    assert abs(printed(text)["driver_overlap_ps"] - expected * 1e12) < 0.5
    assert "longest overlap of the two legs: P16_REF," in text


def test_main_prints_the_figures(tmp_path, capsys):
    assert driver_timing.main([str(run_folder(tmp_path))]) == 0
    assert printed(capsys.readouterr().out)["driver_delay_ps"] == pytest.approx(120, abs=1e-6)


def without(net):
    waves = bench_waves()
    del waves[net]
    return waves


def nan_in(net):
    waves = bench_waves()
    waves[net][500] = np.nan
    return waves


@pytest.mark.parametrize("waves, record, match", [
    (False, "vdd 1.8\nend\n", "wrote no record"),
    (None, None, "wrote no record"),
    (None, "vdd 1.8\n", "no end line"),
    (None, "vdd 1.8 V\nend\n", "not understood"),
    (None, "vdd one\nend\n", "no supply voltage"),
    (None, "end\n", "no supply voltage"),
    (without("N1_GN"), "vdd 1.8\nend\n", "no vector v\\(n1_gn\\)"),
    (nan_in("P2_GP"), "vdd 1.8\nend\n", "nan"),
])
def test_broken_runs_fail(tmp_path, capsys, waves, record, match):
    folder = run_folder(tmp_path, waves, record)
    with pytest.raises(MeasurementError, match=match):
        driver_timing.report(folder, groups=GROUPS)
    assert driver_timing.main([str(folder)]) == 1
    assert capsys.readouterr().err.startswith("driver_timing: ")


def test_gate_that_never_answers_fails(tmp_path):
    waves = bench_waves()
    waves["P60B_GN"] = flat()
    with pytest.raises(MeasurementError, match="P60B_GN does not follow"):
        driver_timing.report(run_folder(tmp_path, waves), groups=GROUPS)


def test_gate_that_follows_its_select_fails(tmp_path):
    waves = bench_waves()
    waves["N32A_GP"] = answer(GP_DELAYS, inverted=False)
    with pytest.raises(MeasurementError, match="N32A_GP moves the wrong way"):
        driver_timing.report(run_folder(tmp_path, waves), groups=GROUPS)


def test_missing_groups_fail(tmp_path):
    with pytest.raises(MeasurementError, match="not 40"):
        driver_timing.report(run_folder(tmp_path), groups=GROUPS[:9])
