# ------------------------------------------------------------------------------
# test_comparator_analysis.py   Offset search, probit fit and trnoise sizing
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from raptil.analysis.capacitance import MeasurementError
from raptil.analysis.comparator import (check_bias, decision_time, offset_from_search, probit_fit,
                                        read_noise_record, read_search, sized_sources, trnoise_amplitude)
from raptil.analysis.records import record_lines
from tests.conftest import run_deck

BOLTZMANN    = 1.380649e-23
KELVIN       = 300.15
SPAN_V       = 12e-3
HALVINGS     = 14
RESOLUTION_V = 2 * SPAN_V / 2**HALVINGS
HALF_PERIOD  = 1 / 300e6 / 2

LEVELS_V     = np.array([-0.75, -0.25, 0.25, 0.75]) * 1e-3
DRAWS        = 250
SIGMA_V      = 0.5e-3

RESISTOR     = 10e3
CAPACITOR    = 1e-12
TRNOISE_STEP = 0.5e-9
GAMMA        = 2 / 3
DRAIN_A      = 25e-6


# ------------------------------------------------------------------------------
# Comparator stand-ins
# ------------------------------------------------------------------------------

def bisection(offset_v, halvings=HALVINGS):
    """Steps of a threshold search on an ideal comparator with this offset."""
    low, high = -SPAN_V, SPAN_V
    steps = []
    for _ in range(halvings):
        middle = (low + high) / 2
        decision = int(middle > offset_v)
        steps.append((middle, decision))
        if decision:
            high = middle
        else:
            low = middle
    return steps


def noisy_decisions(mean_v, seed):
    """Counts of 1-decisions at each level from a comparator with Gaussian
    input noise of SIGMA_V and a threshold at mean_v."""
    generator = np.random.default_rng(seed)
    return [int((level + generator.normal(0.0, SIGMA_V, DRAWS) > mean_v).sum()) for level in LEVELS_V]


# ------------------------------------------------------------------------------
# Offset search
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset_v", [1.3e-3, -2.1e-3])
def test_search_recovers_the_offset(offset_v):
    assert offset_from_search(bisection(offset_v), RESOLUTION_V) == pytest.approx(offset_v, abs=RESOLUTION_V)


@pytest.mark.parametrize("offset_v", [1.3e-3, -2.1e-3])
def test_search_record_round_trip(offset_v):
    lines = [f"step vcm {index} {input_v:.9e} {decision}" for index, (input_v, decision) in
             enumerate(bisection(offset_v))]
    lines += ["decision vcm 10.0e-9 10.9e-9", "end"]
    record = read_search("\n".join(lines))
    assert record.decisions == {"vcm": (10.0e-9, 10.9e-9)}
    assert offset_from_search(record.steps["vcm"], RESOLUTION_V) == pytest.approx(offset_v, abs=RESOLUTION_V)


@pytest.mark.parametrize("offset_v", [20e-3, -20e-3])
def test_search_that_never_flips_fails(offset_v):
    with pytest.raises(MeasurementError, match="outside the searched"):
        offset_from_search(bisection(offset_v), RESOLUTION_V)


def test_search_one_halving_short_fails():
    assert offset_from_search(bisection(1.3e-3), RESOLUTION_V)
    with pytest.raises(MeasurementError, match="stopped early"):
        offset_from_search(bisection(1.3e-3, HALVINGS - 1), RESOLUTION_V)


@pytest.mark.parametrize("steps", [
    [(-1e-3, 1), (1e-3, 0)],
    [(0.0, 0), (1e-3, 1), (2e-3, 0), (3e-3, 1)],
    [(1e-3, 0), (1e-3, 1)],
])
def test_falling_decisions_fail(steps):
    with pytest.raises(MeasurementError, match="do not rise"):
        offset_from_search(steps, 1.0)


@pytest.mark.parametrize("steps, resolution", [
    ([], RESOLUTION_V),
    ([(0.0, 0), (1e-3, 2)], 1.0),
    ([(0.0, 0), (1e-3, "1")], 1.0),
    ([(math.nan, 0), (1e-3, 1)], 1.0),
    ([(0.0,), (1e-3, 1)], 1.0),
    ([(0.0, 0), (1e-3, 1)], 0.0),
])
def test_broken_searches_fail(steps, resolution):
    with pytest.raises(MeasurementError):
        offset_from_search(steps, resolution)


@pytest.mark.parametrize("text", [
    "",
    "step vcm 0 1e-3 1",
    "end",
    "decision vcm 1e-9 2e-9\nend",
    "step vcm 0 1e-3 2\nend",
    "step vcm 0 1e-3 one\nend",
    "step vcm 0 1mV 1\nend",
    "step vcm 0 nan 1\nend",
    "step vcm 0 1e-3\nend",
    "step vcm 0 1e-3 1 1\nend",
    "step vcm x 1e-3 1\nend",
    "step vcm -1 1e-3 1\nend",
    "step 3vcm 0 1e-3 1\nend",
    "step vcm 0 1e-3 1\nstep vcm 0 2e-3 1\nend",
    "step vcm 0 1e-3 1\ndecision vcm 1e-9\nend",
    "step vcm 0 1e-3 1\ndecision vcm 1e-9 late\nend",
    "step vcm 0 1e-3 1\ndecision vcm 1e-9 2e-9\ndecision vcm 1e-9 2e-9\nend",
    "ramp vcm 0 1e-3 1\nend",
    "step vcm 0 1e-3 1\nend\nstep vcm 1 2e-3 1",
    "step vcm 0 1e-3 1\ncapacitance vinp\nend",
    "step vcm 0 1e-3 1\ncapacitance vinp 60fF\nend",
    "step vcm 0 1e-3 1\ncapacitance vinp 0\nend",
    "step vcm 0 1e-3 1\ncapacitance vinp 6e-14\ncapacitance vinp 6e-14\nend",
])
def test_garbled_search_records_fail(text):
    with pytest.raises(MeasurementError):
        read_search(text)


def test_labels_keep_their_own_steps():
    record = read_search("step vcm 0 1e-3 1\nstep low 0 -1e-3 0\nstep vcm 1 -1e-3 0\nend")
    assert record.steps == {"vcm": [(1e-3, 1), (-1e-3, 0)], "low": [(-1e-3, 0)]}
    assert record.decisions == {}


# ------------------------------------------------------------------------------
# Decision time
# ------------------------------------------------------------------------------

def test_decision_just_inside_the_half_cycle():
    delay = decision_time(10e-9, 10e-9 + HALF_PERIOD * 0.999, HALF_PERIOD)
    assert delay == pytest.approx(HALF_PERIOD * 0.999, rel=1e-6)


@pytest.mark.parametrize("t_output", [10e-9 + HALF_PERIOD * 1.001, 10e-9 + HALF_PERIOD, 10e-9, 9e-9])
def test_late_or_early_decision_fails(t_output):
    with pytest.raises(MeasurementError):
        decision_time(10e-9, t_output, HALF_PERIOD)


@pytest.mark.parametrize("arguments", [(math.nan, 1e-9, HALF_PERIOD), ("x", 1e-9, HALF_PERIOD), (0.0, 1e-9, 0.0)])
def test_garbled_times_fail(arguments):
    with pytest.raises(MeasurementError):
        decision_time(*arguments)


# ------------------------------------------------------------------------------
# Probit noise fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("mean_v, seed", [(0.2e-3, 1), (-0.3e-3, 2)])
def test_probit_recovers_a_known_sigma(mean_v, seed):
    mean, sigma = probit_fit(LEVELS_V, noisy_decisions(mean_v, seed), [DRAWS] * len(LEVELS_V))
    assert mean == pytest.approx(mean_v, abs=0.1e-3)
    assert sigma == pytest.approx(SIGMA_V, rel=0.15)


def test_probit_through_the_noise_record():
    ones = noisy_decisions(0.2e-3, 3)
    lines = [f"level {index} {level:.6e} {count} {DRAWS}" for index, (level, count) in
             enumerate(zip(LEVELS_V, ones))]
    lines.reverse()
    lines += ["device xm1 2.5e-05 3.0e-12", "device xm2 2.5e-05 3.0e-12", "end"]
    record = read_noise_record("\n".join(lines))
    assert record.levels == pytest.approx(list(LEVELS_V))
    assert record.ones == ones and record.totals == [DRAWS] * 4
    assert record.devices == [("xm1", 2.5e-5, 3.0e-12), ("xm2", 2.5e-5, 3.0e-12)]
    mean, sigma = probit_fit(record.levels, record.ones, record.totals)
    assert mean == pytest.approx(0.2e-3, abs=0.1e-3)
    assert sigma == pytest.approx(SIGMA_V, rel=0.15)


@pytest.mark.parametrize("ones", [[0, 0, 250, 250], [0, 0, 0, 0], [250, 250, 250, 250], [250, 250, 0, 0]])
def test_separated_decisions_fail(ones):
    with pytest.raises(MeasurementError, match="not decided"):
        probit_fit(LEVELS_V, ones, [DRAWS] * 4)


def test_one_mixed_level_between_separated_levels_fails():
    with pytest.raises(MeasurementError, match="not converge"):
        probit_fit(LEVELS_V[:3], [0, 125, 250], [DRAWS] * 3)


def test_falling_decisions_fail_the_fit():
    ones = [DRAWS - count for count in noisy_decisions(0.2e-3, 1)]
    with pytest.raises(MeasurementError, match="fall"):
        probit_fit(LEVELS_V, ones, [DRAWS] * 4)


@pytest.mark.parametrize("levels, ones, totals", [
    (LEVELS_V, [10, 50, 150], [DRAWS] * 4),
    (LEVELS_V[:3], [10, 50, 150], [DRAWS] * 4),
    (LEVELS_V[:1], [10], [DRAWS]),
    (LEVELS_V, [-1, 50, 150, 240], [DRAWS] * 4),
    (LEVELS_V, [10, 50, 150, 251], [DRAWS] * 4),
    (LEVELS_V, [10, 50.5, 150, 240], [DRAWS] * 4),
    (LEVELS_V, [10, 50, 150, 240], [DRAWS, DRAWS, 0, DRAWS]),
    ([1e-3] * 4, [10, 50, 150, 240], [DRAWS] * 4),
    ([math.nan, 0, 1e-3, 2e-3], [10, 50, 150, 240], [DRAWS] * 4),
])
def test_mismatched_or_impossible_counts_fail(levels, ones, totals):
    with pytest.raises(MeasurementError):
        probit_fit(levels, ones, totals)


def test_probit_gives_up_by_count():
    with pytest.raises(MeasurementError, match="in 1 iterations"):
        probit_fit(LEVELS_V, noisy_decisions(0.2e-3, 1), [DRAWS] * 4, iterations=1)


@pytest.mark.parametrize("text", [
    "",
    "level 0 1e-3 10 250",
    "end",
    "level 0 1e-3 10 250\nend",
    "device xm1 2.5e-05 3e-12\nend",
    "level 0 1e-3 10 250\nlevel 0 2e-3 10 250\ndevice xm1 2.5e-05 3e-12\nend",
    "level 0 1e-3 251 250\ndevice xm1 2.5e-05 3e-12\nend",
    "level 0 1e-3 0 0\ndevice xm1 2.5e-05 3e-12\nend",
    "level 0 1e-3 10.5 250\ndevice xm1 2.5e-05 3e-12\nend",
    "level 0 1e-3 10\ndevice xm1 2.5e-05 3e-12\nend",
    "level 0 1e-3 10 250\ndevice xm1 2.5e-05\nend",
    "level 0 1e-3 10 250\ndevice xm1 2.5e-05 0\nend",
    "level 0 1e-3 10 250\ndevice xm1 2.5e-05 inf\nend",
    "level 0 1e-3 10 250\ndevice xm1 25uA 3e-12\nend",
    "level 0 1e-3 10 250\ndevice xm1 2.5e-05 3e-12\ndevice xm1 2.5e-05 3e-12\nend",
    "level 0 1e-3 10 250\nsource xm1 2.5e-05 3e-12\nend",
    "level 0 1e-3 10 250\ndevice xm1 2.5e-05 3e-12 3e-7 1\nend",
    "level 0 1e-3 10 250\ndevice xm1 2.5e-05 3e-12 big\nend",
    "level 0 1e-3 10 250\ndevice xm1 2.5e-05 3e-12\nthreshold\nend",
    "level 0 1e-3 10 250\ndevice xm1 2.5e-05 3e-12\nthreshold 1mV\nend",
    "level 0 1e-3 10 250\ndevice xm1 2.5e-05 3e-12\nintegration 3e-10 1e-10\nend",
    "level 0 1e-3 10 250\ndevice xm1 2.5e-05 3e-12\nintegration 1e-10\nend",
])
def test_garbled_noise_records_fail(text):
    with pytest.raises(MeasurementError):
        read_noise_record(text)


# ------------------------------------------------------------------------------
# trnoise sizing
# ------------------------------------------------------------------------------

def test_trnoise_amplitude_convention():
    assert trnoise_amplitude(1.0, 0.5) == pytest.approx(1.0)
    assert trnoise_amplitude(3e-12, 0.5e-9) == pytest.approx(3e-12 / math.sqrt(1e-9))


@pytest.mark.parametrize("density, step", [(0.0, 1e-9), (-1e-12, 1e-9), (1e-12, 0.0), (1e-12, math.nan)])
def test_trnoise_without_a_density_or_step_fails(density, step):
    with pytest.raises(MeasurementError):
        trnoise_amplitude(density, step)


def test_bias_floor_in_both_signs():
    assert check_bias("xm1", 1.001e-6, 1e-6) == 1.001e-6
    assert check_bias("xm5", -1.001e-6, 1e-6) == -1.001e-6
    for current in (0.999e-6, -0.999e-6, 0.0):
        with pytest.raises(MeasurementError, match="xm1: device near zero current"):
            check_bias("xm1", current, 1e-6)


def test_sized_sources_stop_on_a_device_without_current():
    devices = [("xm1", 25e-6, 3e-12), ("xm2", -25e-6, 2e-12)]
    assert sized_sources(devices, 1e-9) == [("xm1", pytest.approx(3e-12 / math.sqrt(2e-9))),
                                            ("xm2", pytest.approx(2e-12 / math.sqrt(2e-9)))]
    with pytest.raises(MeasurementError, match="xm3: device near zero current"):
        sized_sources(devices + [("xm3", 1e-12, 1e-15)], 1e-9)
    for broken in ([], devices + [devices[0]]):
        with pytest.raises(MeasurementError):
            sized_sources(broken, 1e-9)


# ------------------------------------------------------------------------------
# trnoise sizing against ngspice
# ------------------------------------------------------------------------------

def figures(folder):
    path = folder / "figures"
    if not path.is_file():
        pytest.fail("the deck wrote no figures")
    found = {}
    for number, words, line in record_lines(path.read_text()):
        if len(words) != 2:
            pytest.fail(f"line {number} of the figures is not a name and a value: {line!r}")
        found[words[0]] = float(words[1])
    return found


def resistor_density(folder):
    deck = f"""* resistor current noise
.temp 27
RNOISY node 0 {RESISTOR:g}
VSENSE node 0 dc 0 ac 1
HSENSE sense 0 VSENSE 1
.control
set num_threads=1
noise v(sense) vsense lin 1 1meg 1meg
setplot noise1
let density = onoise_spectrum
echo "density $&density" > figures
echo end >> figures
.endc
.end
"""
    run_deck(folder, deck)
    return figures(folder)["density"]


def test_resistor_noise_density(tmp_path):
    density = resistor_density(tmp_path)
    assert density == pytest.approx(math.sqrt(4 * BOLTZMANN * KELVIN / RESISTOR), rel=0.02)


def test_trnoise_source_gives_kt_over_c(tmp_path):
    amplitude = trnoise_amplitude(resistor_density(tmp_path), TRNOISE_STEP)

    # ngspice fills its trnoise pool from the process id before any seed
    # setting is read, so this run cannot be repeated exactly. Over nearly
    # 5000 RC the variance scatters by about 2 %, far inside the bound.
    deck = f"""* trnoise source across R and C
INOISE 0 node trnoise({amplitude:.6e} {TRNOISE_STEP:g} 0 0)
RLOAD node 0 {RESISTOR:g}
CLOAD node 0 {CAPACITOR:g}
.control
set num_threads=1
tran {TRNOISE_STEP:g} 50u 1u
linearize v(node)
let held = v(node)
let average = mean(held)
let variance = mean(held * held) - average * average
echo "variance $&variance" > figures
echo end >> figures
.endc
.end
"""
    run_deck(tmp_path, deck)
    assert figures(tmp_path)["variance"] == pytest.approx(BOLTZMANN * KELVIN / CAPACITOR, rel=0.15)


def nfet_figures(folder, models, gate):
    """Drain current, gm and drain noise density at 100 MHz of a 5/1 nfet
    with its drain at 0.9 V."""
    model_lines = "\n".join(models)
    deck = f"""* nfet drain noise
{model_lines}
.temp 27
IBIAS 0 diode {DRAIN_A:g}
XDIODE diode diode 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
* A 1 F capacitor holds the copy's gate still at 100 MHz, so that only the
* measured device's noise reaches the output.
CDIODE diode 0 1
{gate}
XM1 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
VDRAIN supply 0 dc 0.9 ac 1
VSENSE supply drain 0
HSENSE sense 0 VSENSE 1
.control
set num_threads=1
op
let current = i(vsense)
let gm = @m.xm1.msky130_fd_pr__nfet_01v8[gm]
echo "current $&current" > figures
echo "gm $&gm" >> figures
noise v(sense) vdrain lin 1 100meg 100meg
setplot noise1
let density = onoise_spectrum
echo "density $&density" >> figures
echo end >> figures
.endc
.end
"""
    run_deck(folder, deck)
    return figures(folder)


def test_nfet_at_25_ua_sizes_a_source(tmp_path, typical_models):
    found = nfet_figures(tmp_path, typical_models, "EGATE gate 0 diode 0 1")
    assert found["current"] == pytest.approx(DRAIN_A, rel=0.05)
    assert sized_sources([("xm1", found["current"], found["density"])], TRNOISE_STEP) == [
        ("xm1", pytest.approx(found["density"] / math.sqrt(2 * TRNOISE_STEP)))]


# Listed miss: the kit's nfet (tnoimod=1) reads about 3.4 times the drain
# noise power of 4kT (2/3) gm at 25 uA, an effective gamma near 2.3, over
# L from 0.5 to 8 um. The case stays as written and is tracked in
# signoff/pending under raptil:trnoise_sizing.
@pytest.mark.xfail(strict=True, reason="kit nfet noise is that of gamma near 2.3, not 2/3")
def test_nfet_at_25_ua_against_4kt_gamma_gm(tmp_path, typical_models):
    found = nfet_figures(tmp_path, typical_models, "EGATE gate 0 diode 0 1")
    hand = 4 * BOLTZMANN * KELVIN * GAMMA * found["gm"]
    ratio = found["density"] ** 2 / hand
    assert ratio == pytest.approx(1.0, rel=0.2), (
        f"density {found['density']:.4g} A/rtHz against {math.sqrt(hand):.4g} A/rtHz from gm "
        f"{found['gm']:.4g} S; the model's noise is that of gamma {GAMMA * ratio:.2f}")


def test_nfet_near_zero_current_stops_the_sizing(tmp_path, typical_models):
    found = nfet_figures(tmp_path, typical_models, "VGATE gate 0 0")
    assert abs(found["current"]) < 1e-9
    with pytest.raises(MeasurementError, match="xm1: device near zero current"):
        check_bias("xm1", found["current"])
    with pytest.raises(MeasurementError, match="xm1: device near zero current"):
        sized_sources([("xm1", found["current"], max(found["density"], 1e-30))], TRNOISE_STEP)


def test_search_record_keeps_the_input_capacitance():
    record = read_search("capacitance vinp 6.5e-14\nstep vcm 0 1e-3 1\nend\n")
    assert record.capacitances == {"vinp": pytest.approx(6.5e-14)}


def test_noise_record_keeps_the_applied_amplitude_and_window():
    record = read_noise_record("threshold 3e-6\nintegration 1.1e-10 3.6e-10\n"
                               "device input 2.5e-05 3e-12 3e-07\nlevel 0 1e-3 10 250\nend\n")
    assert record.amplitudes == {"input": pytest.approx(3e-7)}
    assert record.threshold == pytest.approx(3e-6)
    assert record.integration == (pytest.approx(1.1e-10), pytest.approx(3.6e-10))
