# ------------------------------------------------------------------------------
# records.py   Lines of a bench record up to its end
# ------------------------------------------------------------------------------

from raptil.analysis.capacitance import MeasurementError


def record_lines(text):
    """(line number, words, line) of each line of a bench record before its
    end line. A record without that line, or with lines after it, comes
    from a run that stopped early or was written twice."""
    lines = []
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if ended:
            raise MeasurementError(f"line {number} of the record comes after its end line: {line!r}")
        if words == ["end"]:
            ended = True
            continue
        lines.append((number, words, line))
    if not ended:
        raise MeasurementError("the record has no end line, so the run stopped early")
    return lines
