# ------------------------------------------------------------------------------
# comparator.py   Offset, decision time and noise of the comparator
# ------------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

import numpy as np

from raptil.analysis.capacitance import MeasurementError
from raptil.analysis.records import record_lines

PROBIT_ITERATIONS = 100
PROBIT_HALVINGS   = 40
PROBIT_TOLERANCE  = 1e-10
CURRENT_FLOOR_A   = 1e-6

# Records print inputs to about seven digits, which can widen a bracket of
# exactly the resolution by a part in a thousand, so allow ten times that.
BRACKET_SLACK     = 1e-2

# Below this argument Phi nears the bottom of double precision, so the
# tail series of the Mills ratio takes over.
TAIL_Z            = -30.0

LABEL = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


# ------------------------------------------------------------------------------
# Record fields
# ------------------------------------------------------------------------------

def read_number(word, what, line_number):
    try:
        value = float(word)
    except ValueError as error:
        raise MeasurementError(f"line {line_number} of the record: {what} {word!r} is not a number") from error
    if not math.isfinite(value):
        raise MeasurementError(f"line {line_number} of the record: {what} is {word}")
    return value


def read_integer(word, what, line_number):
    try:
        value = int(word)
    except ValueError as error:
        raise MeasurementError(f"line {line_number} of the record: {what} {word!r} is not an integer") from error
    if value < 0:
        raise MeasurementError(f"line {line_number} of the record: {what} {value} is negative")
    return value


def read_label(word, line_number):
    if not LABEL.match(word):
        raise MeasurementError(f"line {line_number} of the record: {word!r} is not a label")
    return word


def finite(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{what} {value!r} is not a number") from error
    if not math.isfinite(value):
        raise MeasurementError(f"{what} is {value}")
    return value


# ------------------------------------------------------------------------------
# Offset search
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class SearchRecord:
    steps: dict
    decisions: dict
    capacitances: dict = None


def offset_from_search(steps, resolution):
    """Offset in V from the (differential input, decision) steps of a
    threshold search: the midpoint between the largest input that decided 0
    and the smallest that decided 1."""
    resolution = finite(resolution, "the search resolution")
    if not resolution > 0:
        raise MeasurementError(f"a resolution of {resolution} V cannot bound a search")
    if not steps:
        raise MeasurementError("the search holds no steps")

    zeros, ones = [], []
    for index, step in enumerate(steps):
        try:
            input_v, decision = step
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"step {index} of the search is not an input and a decision") from error
        input_v = finite(input_v, f"step {index}'s input")
        if isinstance(decision, bool) or decision not in (0, 1):
            raise MeasurementError(f"step {index} decided {decision!r}, not 0 or 1")
        (ones if decision else zeros).append(input_v)

    low = min(zeros + ones)
    high = max(zeros + ones)
    if not zeros or not ones:
        raise MeasurementError(f"every step decided {1 if ones else 0}, so the threshold lies outside "
                               f"the searched {low:g} to {high:g} V")

    highest_zero = max(zeros)
    lowest_one = min(ones)
    if lowest_one <= highest_zero:
        raise MeasurementError(f"an input of {lowest_one:g} V decided 1 and one of {highest_zero:g} V "
                               "decided 0, so the decisions do not rise with the input")
    width = lowest_one - highest_zero
    if width > resolution * (1 + BRACKET_SLACK):
        raise MeasurementError(f"the final bracket is {width:g} V wide, more than the {resolution:g} V "
                               "resolution, so the search stopped early")
    return (highest_zero + lowest_one) / 2


def read_search(text):
    """Steps and decision times of a search record, by label."""
    steps, indices, decisions, capacitances = {}, {}, {}, {}
    for number, words, line in record_lines(text):
        if words[0] == "step" and len(words) == 5:
            name = read_label(words[1], number)
            index = read_integer(words[2], "the step index", number)
            input_v = read_number(words[3], "the input", number)
            if words[4] not in ("0", "1"):
                raise MeasurementError(f"line {number} of the record: decision {words[4]!r} is not 0 or 1")
            if index in indices.setdefault(name, set()):
                raise MeasurementError(f"line {number} of the record repeats step {index} of {name}")
            indices[name].add(index)
            steps.setdefault(name, []).append((input_v, int(words[4])))
        elif words[0] == "decision" and len(words) == 4:
            name = read_label(words[1], number)
            if name in decisions:
                raise MeasurementError(f"line {number} of the record repeats the decision of {name}")
            decisions[name] = (read_number(words[2], "the clock time", number),
                               read_number(words[3], "the output time", number))
        elif words[0] == "capacitance" and len(words) == 3:
            name = read_label(words[1], number)
            if name in capacitances:
                raise MeasurementError(f"line {number} of the record repeats the capacitance of {name}")
            capacitances[name] = read_number(words[2], "the capacitance", number)
            if not capacitances[name] > 0:
                raise MeasurementError(f"line {number} of the record: {name} reads {capacitances[name]:g} F")
        else:
            raise MeasurementError(f"line {number} of the record is not understood: {line!r}")
    if not steps:
        raise MeasurementError("the record holds no search steps")
    return SearchRecord(steps=steps, decisions=decisions, capacitances=capacitances)


def decision_time(t_clock, t_output, half_period):
    """Delay from the clock edge to the latched output, in s."""
    t_clock = finite(t_clock, "the clock time")
    t_output = finite(t_output, "the output time")
    half_period = finite(half_period, "the half period")
    if not half_period > 0:
        raise MeasurementError(f"a half period of {half_period} s holds no evaluation")
    delay = t_output - t_clock
    if not delay > 0:
        raise MeasurementError(f"the output moved {delay:g} s from the clock edge, not after it")
    if not delay < half_period:
        raise MeasurementError(f"the output took {delay:g} s, so no decision came within the "
                               f"{half_period:g} s evaluate half-cycle")
    return delay


# ------------------------------------------------------------------------------
# Probit noise fit
# ------------------------------------------------------------------------------

def log_cdf(z):
    if z > 0:
        return math.log1p(-0.5 * math.erfc(z / math.sqrt(2)))
    if z > TAIL_Z:
        return math.log(0.5 * math.erfc(-z / math.sqrt(2)))
    return -z * z / 2 - math.log(-z) - 0.5 * math.log(2 * math.pi) + math.log1p(-1 / z**2 + 3 / z**4)


def mills(z):
    """phi(z) / Phi(z)."""
    if z > TAIL_Z:
        return math.exp(-z * z / 2) / math.sqrt(2 * math.pi) / (0.5 * math.erfc(-z / math.sqrt(2)))
    return -z / (1 - 1 / z**2 + 3 / z**4)


def log_likelihood(eta, ones, totals):
    return sum(k * log_cdf(e) + (n - k) * log_cdf(-e) for e, k, n in zip(eta, ones, totals))


def probit_fit(levels, ones, totals, iterations=PROBIT_ITERATIONS):
    """Mean and sigma in V of P(1 | x) = Phi((x - mean) / sigma), by
    maximum likelihood over the counts of 1-decisions at each input level."""
    if not len(levels) == len(ones) == len(totals):
        raise MeasurementError(f"{len(levels)} levels, {len(ones)} counts of ones and {len(totals)} "
                               "totals do not pair up")
    if len(levels) < 2:
        raise MeasurementError(f"a probit fit needs two or more input levels, got {len(levels)}")
    x = np.array([finite(level, f"level {index}") for index, level in enumerate(levels)])
    k = np.array([finite(count, f"the ones of level {index}") for index, count in enumerate(ones)])
    n = np.array([finite(count, f"the total of level {index}") for index, count in enumerate(totals)])
    for index in range(len(x)):
        if not (n[index] > 0 and 0 <= k[index] <= n[index] and k[index] == int(k[index])
                and n[index] == int(n[index])):
            raise MeasurementError(f"level {index} counts {ones[index]} ones of {totals[index]}")
    if len(set(x)) < 2:
        raise MeasurementError("the input levels are all the same, so no slope can be fitted")
    if all(count in (0, total) for count, total in zip(k, n)):
        raise MeasurementError("every level decided all 0 or all 1, so the noise is not decided: "
                               "the levels are too far apart for this sigma")

    # Fit a + b u on scaled inputs, so both parameters are near 1
    center = x.mean()
    scale = x.std()
    u = (x - center) / scale
    theta = np.array([0.0, 1.0])

    def eta_of(parameters):
        return parameters[0] + parameters[1] * u

    current = log_likelihood(eta_of(theta), k, n)
    for _ in range(iterations):
        eta = eta_of(theta)
        rising = np.array([mills(e) for e in eta])
        falling = np.array([mills(-e) for e in eta])
        score = k * rising - (n - k) * falling
        weight = n * rising * falling
        gradient = np.array([score.sum(), (score * u).sum()])
        information = np.array([[weight.sum(), (weight * u).sum()],
                                [(weight * u).sum(), (weight * u * u).sum()]])
        try:
            step = np.linalg.solve(information, gradient)
        except np.linalg.LinAlgError as error:
            raise MeasurementError("the probit fit lost its curvature, so the noise is not decided") from error

        # Step-halving line search
        for _ in range(PROBIT_HALVINGS):
            trial = theta + step
            value = log_likelihood(eta_of(trial), k, n)
            if value >= current - 1e-12 * abs(current):
                break
            step = step / 2
        else:
            raise MeasurementError("the probit fit found no step that raises the likelihood")
        theta, current = trial, value
        if np.max(np.abs(step)) < PROBIT_TOLERANCE:
            break
    else:
        raise MeasurementError(f"the probit fit did not converge in {iterations} iterations, "
                               "so the noise is not decided")

    a, b = theta
    if not b > 0:
        raise MeasurementError("the fitted slope is not positive: decisions fall as the input rises")
    sigma = scale / b
    return center - a * sigma, sigma


# ------------------------------------------------------------------------------
# Noise bench record
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class NoiseRecord:
    levels: list
    ones: list
    totals: list
    devices: list
    amplitudes: dict
    threshold: float = 0.0
    integration: tuple = ()


def read_noise_record(text):
    """Input levels with their decision counts, in index order, and the
    (name, current in A, density in A/rtHz) of each sized device. A device
    line may end in the trnoise amplitude that the run applied, and the
    bench adds its threshold and the integration window of the bias run."""
    levels, devices, amplitudes = {}, {}, {}
    threshold, integration = 0.0, ()
    for number, words, line in record_lines(text):
        if words[0] == "level" and len(words) == 5:
            index = read_integer(words[1], "the level index", number)
            if index in levels:
                raise MeasurementError(f"line {number} of the record repeats level {index}")
            input_v = read_number(words[2], "the input", number)
            ones = read_integer(words[3], "the count of ones", number)
            total = read_integer(words[4], "the total", number)
            if total == 0 or ones > total:
                raise MeasurementError(f"line {number} of the record counts {ones} ones of {total}")
            levels[index] = (input_v, ones, total)
        elif words[0] == "threshold" and len(words) == 2:
            threshold = read_number(words[1], "the threshold", number)
        elif words[0] == "integration" and len(words) == 3:
            integration = tuple(read_number(word, "the integration time", number) for word in words[1:])
            if not integration[1] > integration[0]:
                raise MeasurementError(f"line {number} of the record: integration ends before it starts")
        elif words[0] == "device" and len(words) in (4, 5):
            name = read_label(words[1], number)
            if name in devices:
                raise MeasurementError(f"line {number} of the record repeats device {name}")
            current = read_number(words[2], "the current", number)
            density = read_number(words[3], "the density", number)
            if not density > 0:
                raise MeasurementError(f"line {number} of the record: {name} has a density of "
                                       f"{density:g} A/rtHz")
            devices[name] = (name, current, density)
            if len(words) == 5:
                amplitudes[name] = read_number(words[4], "the trnoise amplitude", number)
        else:
            raise MeasurementError(f"line {number} of the record is not understood: {line!r}")
    if not levels:
        raise MeasurementError("the record holds no input levels")
    if not devices:
        raise MeasurementError("the record names no noisy device, so the bench added no noise")
    ordered = [levels[index] for index in sorted(levels)]
    return NoiseRecord(levels=[level[0] for level in ordered],
                       ones=[level[1] for level in ordered],
                       totals=[level[2] for level in ordered],
                       devices=list(devices.values()),
                       amplitudes=amplitudes,
                       threshold=threshold,
                       integration=integration)


# ------------------------------------------------------------------------------
# Transient noise sources
# ------------------------------------------------------------------------------

def trnoise_amplitude(density, step):
    """NA of ngspice's trnoise(NA NT 0 0) for a white one-sided density in
    units/rtHz. Samples of rms NA every NT seconds carry a one-sided
    density of 2 NA^2 NT up to 1/(2 NT)."""
    density = finite(density, "the noise density")
    step = finite(step, "the trnoise step")
    if not density > 0:
        raise MeasurementError(f"a density of {density:g} /rtHz sizes no source")
    if not step > 0:
        raise MeasurementError(f"a trnoise step of {step:g} s is not a time step")
    return density / math.sqrt(2 * step)


def check_bias(name, current, floor=CURRENT_FLOOR_A):
    """Stop on a device whose current is too small for its density to be
    the one that it has while the comparator integrates."""
    current = finite(current, f"the current of {name}")
    floor = finite(floor, "the current floor")
    if not floor > 0:
        raise MeasurementError(f"a current floor of {floor:g} A checks nothing")
    if abs(current) < floor:
        raise MeasurementError(f"{name}: device near zero current ({current:.3g} A, below the "
                               f"{floor:.3g} A floor), so its noise source cannot be sized")
    return current


def sized_sources(devices, step, floor=CURRENT_FLOOR_A):
    """(name, trnoise NA) of each (name, current, density) device."""
    if not devices:
        raise MeasurementError("no noisy device was given, so the bench would add no noise")
    sources, names = [], set()
    for name, current, density in devices:
        if name in names:
            raise MeasurementError(f"device {name} is given twice")
        names.add(name)
        check_bias(name, current, floor)
        sources.append((name, trnoise_amplitude(density, step)))
    return sources
