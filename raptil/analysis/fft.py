# ------------------------------------------------------------------------------
# fft.py   SNDR of a coherent sine record
# ------------------------------------------------------------------------------

import math

import numpy as np

from raptil.analysis.capacitance import MeasurementError

POINTS = 4096
CYCLES = 1901


def check_record_plan(points, cycles):
    if points < 8 or points % 2:
        raise MeasurementError(f"a record of {points} points cannot be analysed")
    if not 0 < cycles < points // 2 or math.gcd(points, cycles) != 1:
        raise MeasurementError(f"{cycles} cycles in {points} points is not a coherent record")


def sine_inputs(span_v, dbfs, points=POINTS, cycles=CYCLES, phase=0.0):
    """Differential sine whose peak-to-peak equals the span at 0 dBFS."""
    check_record_plan(points, cycles)
    if not (math.isfinite(span_v) and span_v > 0 and math.isfinite(dbfs)):
        raise ValueError(f"a span of {span_v!r} V at {dbfs!r} dBFS is not a tone")
    amplitude = span_v / 2 * 10 ** (dbfs / 20)
    return amplitude * np.sin(2 * math.pi * cycles * np.arange(points) / points + phase)


def sndr_db(codes, points=POINTS, cycles=CYCLES):
    """Signal against everything else from the first bin to Nyquist, with no
    window, so the record must hold exactly the planned number of cycles."""
    check_record_plan(points, cycles)
    try:
        record = np.asarray(codes, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError("the record holds something that is not a code") from error
    if record.ndim != 1 or record.size != points:
        raise MeasurementError(f"the record holds {record.size} points, not {points}")
    if not np.all(np.isfinite(record)):
        raise MeasurementError("the record holds a value that is not a number")

    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    power[1:-1] *= 2
    power[0] = 0.0
    if not power.any():
        raise MeasurementError("the record holds no tone")
    peak = int(np.argmax(power))
    if peak != cycles:
        raise MeasurementError(f"the largest tone is in bin {peak}, not in bin {cycles} where fin puts it")
    signal = power[cycles]
    rest = power.sum() - signal
    if not rest > 0:
        raise MeasurementError("the record holds no noise or distortion, so the SNDR is not defined")
    return 10 * math.log10(signal / rest)
