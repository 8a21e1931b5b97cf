# ------------------------------------------------------------------------------
# __init__.py   Bench decks and their post-processing
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from raptil.analysis.capacitance import MeasurementError


def post(name, record, argv, report):
    """Run a bench's post step: read its record from argv[0], or from the
    run folder that signoff gives, and print report(text). Returns the exit
    status, non-zero on any missing or unreadable record."""
    if argv:
        path = Path(argv[0])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / record
    else:
        print(f"{name}: give the record's path or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        if not path.is_file():
            raise MeasurementError(f"{path}: the bench wrote no record")
        print(report(path.read_text()))
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0
