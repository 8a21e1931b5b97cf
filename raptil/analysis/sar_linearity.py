# ------------------------------------------------------------------------------
# sar_linearity.py   Static linearity and major-carry codes of the loop
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from raptil.analysis.capacitance import MeasurementError
from raptil.analysis.sar import CODES, STEPS, net_vector

# Transfer search: a coarse ramp, then bisection of every code change
RAMP_LSB = 1 / 8
TOLERANCE_LSB = 1e-9
MARGIN_LSB = 4
EDGE_CODES = (1, CODES // 2 - 1, CODES // 2, CODES - 2)


# ------------------------------------------------------------------------------
# Transfer and DNL / INL
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Linearity:
    widths_lsb: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    mean_width_lsb: float
    monotonic: bool


def transfer(loop):
    """Segments (start V, end V, code) of the loop's transfer, in input order,
    from MARGIN_LSB below the span to MARGIN_LSB above it."""
    if not loop.is_static:
        raise MeasurementError("transitions need a loop without noise and without a VREFP model")
    lsb = loop.lsb_v
    reach = (CODES / 2 + MARGIN_LSB) * lsb
    ramp = np.linspace(-reach, reach, int(round(2 * reach / (RAMP_LSB * lsb))) + 1)
    codes = loop.convert(ramp)
    if codes[0] != 0 or codes[-1] != CODES - 1:
        raise MeasurementError(f"the loop gives codes {codes[0]} and {codes[-1]} {MARGIN_LSB} LSB beyond "
                               f"the span, not 0 and {CODES - 1}")

    # Bisect every interval whose ends differ until it is narrower than the
    # tolerance. A code found inside keeps both halves.
    changes = np.nonzero(np.diff(codes))[0]
    low, high = ramp[changes], ramp[changes + 1]
    code_low, code_high = codes[changes], codes[changes + 1]
    while low.size and (high - low).max() > TOLERANCE_LSB * lsb:
        middle = (low + high) / 2
        code_middle = loop.convert(middle)
        left = code_middle != code_low
        right = code_middle != code_high
        low = np.concatenate([low[left], middle[right]])
        high = np.concatenate([middle[left], high[right]])
        code_low, code_high = (np.concatenate([code_low[left], code_middle[right]]),
                               np.concatenate([code_middle[left], code_high[right]]))
        order = np.argsort(low, kind="stable")
        low, high, code_low, code_high = low[order], high[order], code_low[order], code_high[order]

    edges = (low + high) / 2
    starts = np.concatenate([[-reach], edges])
    ends = np.concatenate([edges, [reach]])
    return starts, ends, np.concatenate([[codes[0]], code_high])


def linearity(loop):
    """DNL of codes 1 to 254 against their mean width and INL at the lower
    transition of codes 1 to 255 against the line through the first and last
    transitions, both in LSB of the span. Each code's width is the total
    input width that gives it, so a non-monotonic transfer is still measured,
    and the transitions are the cumulative widths from the first one."""
    starts, ends, codes = transfer(loop)
    lsb = loop.lsb_v
    widths = np.zeros(CODES)
    np.add.at(widths, codes, (ends - starts) / lsb)
    widths[0] = widths[-1] = np.nan

    inner = widths[1:-1]
    mean = inner.mean()
    if not mean > 0:
        raise MeasurementError("the loop gives no code between 0 and 255")
    dnl = np.full(CODES, np.nan)
    dnl[1:-1] = inner - mean
    inl = np.full(CODES, np.nan)
    inl[1:] = np.concatenate([[0.0], np.cumsum(inner)]) - np.arange(CODES - 1) * mean
    return Linearity(widths, dnl, inl, float(mean), bool(np.all(np.diff(codes) > 0)))


def worst(values):
    """Index and value of the largest magnitude, the first of equals."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.all(np.isnan(values)):
        raise MeasurementError("there is no value to take the worst of")
    index = int(np.nanargmax(np.abs(values)))
    return index, float(values[index])


# ------------------------------------------------------------------------------
# Major-carry codes
# ------------------------------------------------------------------------------

def thresholds(steps, decision):
    """Input levels in LSB from mid-scale at which decision s(decision) flips,
    for every path of earlier decisions that reaches it with nominal weights."""
    if decision not in range(1, STEPS + 1):
        raise ValueError(f"decision s{decision} has no step before it")
    found = []

    def walk(level, depth, low, high):
        if depth == decision:
            if low < level < high:
                found.append(level)
            return
        weight = steps.weights[depth]
        walk(level + weight, depth + 1, max(low, level), high)
        walk(level - weight, depth + 1, low, min(high, level))

    walk(0, 0, -CODES / 2, CODES / 2)
    return sorted(found)


def default_decisions(steps):
    """Decisions read right after the split steps, which carry the largest
    steps and so the largest settling shortfalls."""
    return [step for step in range(1, STEPS + 1) if steps.split[step - 1]]


def major_carry_codes(steps, decisions=None):
    """For every threshold of the listed decisions, the two codes around it
    and the first and second codes beyond the redundancy of the step that
    follows, plus codes 1, 127, 128 and 254."""
    if decisions is None:
        decisions = default_decisions(steps)
    codes = set(EDGE_CODES)
    for decision in decisions:
        if decision not in range(1, STEPS) or steps.redundancy(decision + 1) < 1:
            raise ValueError(f"the step after decision s{decision} leaves no redundancy")
        spare = steps.redundancy(decision + 1)
        for level in thresholds(steps, decision):
            below = int(level) + CODES // 2 - 1
            codes.update([below, below + 1, below - spare, below + 1 + spare, below - spare - 1,
                          below + 2 + spare])
    return sorted(code for code in codes if 0 <= code < CODES)


def far_alternating(codes):
    """Lowest, highest, second lowest, second highest and so on, so that
    consecutive conversions lie far apart."""
    ordered = sorted(codes)
    result = []
    while ordered:
        result.append(ordered.pop(0))
        if ordered:
            result.append(ordered.pop())
    return result


def largest_code_error(listed, measured, reference):
    """Listed code with the largest difference between two conversions of
    its centre, and that difference (measured minus reference)."""
    listed, measured, reference = (np.asarray(values) for values in (listed, measured, reference))
    if listed.size == 0 or not (listed.shape == measured.shape == reference.shape):
        raise MeasurementError("the code lists are empty or of unequal length")
    index, error = worst(measured.astype(float) - reference)
    return int(listed[index]), int(error)


# ------------------------------------------------------------------------------
# Common-mode swing
# ------------------------------------------------------------------------------

def cm_reduction_pct(steps, weights=None):
    """Comparator common-mode swing against plain monotonic switching of the
    same weights, 1 - (unsplit weight) / (all weight) in percent, from unit
    counts or from a weight map in volts that covers both sides."""
    unsplit_groups = {str(weight) for weight, split in zip(steps.weights, steps.split) if not split}
    if weights is None:
        total = sum(steps.weights)
        unsplit = sum(weight for weight, split in zip(steps.weights, steps.split) if not split)
    else:
        values = net_vector(steps, weights, "weights")
        total = values.sum()
        unsplit = sum(value for (_, group), value in zip(steps.nets, values) if group in unsplit_groups)
    return (1 - unsplit / total) * 100
