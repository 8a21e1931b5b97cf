# ------------------------------------------------------------------------------
# edges.py   Driver edge delays and switch overlap
# ------------------------------------------------------------------------------

import numpy as np

from raptil.analysis.capacitance import MeasurementError


def crossings(time, wave, level):
    """(time, +1 rising or -1 falling) of every crossing of level, by linear
    interpolation between samples."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size != wave.size or time.size < 2:
        raise MeasurementError(f"a waveform of {wave.size} samples on {time.size} time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasurementError("a waveform holds a value that is not finite")
    above = wave > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        v1, v2 = wave[index], wave[index + 1]
        t1, t2 = time[index], time[index + 1]
        found.append((t1 + (level - v1) * (t2 - t1) / (v2 - v1), 1 if v2 > v1 else -1))
    return found


def edge_delays(time, source, output, level, inverted, name="output"):
    """Delay of each of the source's edges to the output's next crossing of
    level in the sense that the stage gives. An edge that the output does
    not follow, or follows the wrong way, is an error."""
    edges = crossings(time, source, level)
    if not edges:
        raise MeasurementError(f"the input of {name} never crosses {level:g} V")
    answers = crossings(time, output, level)
    delays = []
    for index, (start, sense) in enumerate(edges):
        end = edges[index + 1][0] if index + 1 < len(edges) else float("inf")
        expected = -sense if inverted else sense
        following = [(at, way) for at, way in answers if start <= at < end]
        if not following:
            raise MeasurementError(f"{name} does not follow its input's edge at {start * 1e9:.3f} ns")
        at, way = following[0]
        if way != expected:
            raise MeasurementError(f"{name} moves the wrong way after its input's edge at {start * 1e9:.3f} ns")
        delays.append((sense, at - start))
    return delays


def slowest(delays):
    """(name, delay) of the largest delay in {name: [(sense, delay), ...]}."""
    if not delays:
        raise MeasurementError("no edge was measured")
    worst = None
    for name, edges in delays.items():
        if not edges:
            raise MeasurementError(f"{name} has no edge")
        for _, delay in edges:
            if worst is None or delay > worst[1]:
                worst = (name, delay)
    return worst


def overlap(time, gate_p, gate_n, p_on_below, n_on_above):
    """Total time in which both legs of a bottom-plate switch conduct: the
    PMOS while its gate is below p_on_below and the NMOS while its gate is
    above n_on_above."""
    time = np.asarray(time, dtype=float)
    gate_p = np.asarray(gate_p, dtype=float)
    gate_n = np.asarray(gate_n, dtype=float)
    if not (time.size == gate_p.size == gate_n.size) or time.size < 2:
        raise MeasurementError("the gate waveforms and the time points differ in length")
    if not (np.all(np.isfinite(gate_p)) and np.all(np.isfinite(gate_n))):
        raise MeasurementError("a gate waveform holds a value that is not finite")

    # Both legs conduct where the smaller of the two overdrives is positive.
    # The crossing of zero is interpolated inside each sample step.
    drive = np.minimum(p_on_below - gate_p, gate_n - n_on_above)
    total = 0.0
    for index in range(time.size - 1):
        d1, d2 = drive[index], drive[index + 1]
        step = time[index + 1] - time[index]
        if d1 > 0 and d2 > 0:
            total += step
        elif d1 > 0 or d2 > 0:
            total += step * max(d1, d2) / abs(d2 - d1)
    return total
