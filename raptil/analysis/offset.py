# ------------------------------------------------------------------------------
# offset.py   Gate offset of a pair from a swept differential input
# ------------------------------------------------------------------------------

import math

from raptil.analysis.capacitance import MeasurementError


def read_sweep(text):
    """Columns of a wrdata table written with wr_vecnames and
    wr_singlescale, by name. The first column is the swept voltage."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasurementError("the sweep table is empty")
    names = lines[0]
    if len(names) < 2 or len(set(names)) != len(names):
        raise MeasurementError(f"the sweep table's header {' '.join(names)!r} does not name each column once")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise MeasurementError(f"line {number} of the sweep table has {len(words)} columns, "
                                   f"not {len(names)}")
        for name, word in zip(names, words):
            try:
                value = float(word)
            except ValueError as error:
                raise MeasurementError(f"line {number} of the sweep table: {word!r} is not a number") from error
            if not math.isfinite(value):
                raise MeasurementError(f"line {number} of the sweep table: {name} is {word}")
            columns[name].append(value)
    if len(columns[names[0]]) < 2:
        raise MeasurementError("the sweep table holds fewer than two points")
    return names[0], columns


def zero_crossing(inputs, currents):
    """Input at which the current difference crosses zero, by linear
    interpolation between the two points around its only sign change."""
    if len(inputs) != len(currents) or len(inputs) < 2:
        raise MeasurementError("the sweep needs two or more points of input and current")
    if any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise MeasurementError("the swept input does not rise from point to point")
    signs = [(current > 0) - (current < 0) for current in currents]
    if signs[0] == 0 or signs[-1] == 0:
        raise MeasurementError("the current difference is zero at an end of the sweep, "
                               "so the crossing may lie outside it")
    if signs[0] == signs[-1]:
        raise MeasurementError("the current difference never changes sign, so the offset lies "
                               f"outside the swept {inputs[0]:g} to {inputs[-1]:g} V")
    nonzero = [index for index, sign in enumerate(signs) if sign]
    changes = [(first, second) for first, second in zip(nonzero, nonzero[1:]) if signs[first] != signs[second]]
    if len(changes) != 1:
        raise MeasurementError(f"the current difference changes sign {len(changes)} times, "
                               "so the crossing is not decided")
    first, second = changes[0]
    if second - first > 1:
        return inputs[first + 1]
    x1, x2 = inputs[first], inputs[second]
    y1, y2 = currents[first], currents[second]
    return x1 - y1 * (x2 - x1) / (y2 - y1)


def offsets_mv(text, cells):
    """Signed gate offset in mV of each cell, read from the columns named
    after the cells."""
    scale, columns = read_sweep(text)
    result = {}
    for cell in cells:
        if cell not in columns or cell == scale:
            raise MeasurementError(f"the sweep table has no column for {cell}")
        try:
            result[cell] = zero_crossing(columns[scale], columns[cell]) * 1e3
        except MeasurementError as error:
            raise MeasurementError(f"{cell}: {error}") from error
    return result
