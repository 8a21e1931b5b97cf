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


def folder_post(name, report, argv):
    """Run a bench's post step on its run folder, given in argv[0] or by
    signoff, and print report(folder). Returns the exit status."""
    if argv:
        folder = Path(argv[0])
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print(f"{name}: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        print(report(folder))
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0


def read_records(folder, names):
    """Texts of the records that a run wrote, in the order named."""
    texts = []
    for name in names:
        path = Path(folder) / name
        if not path.is_file():
            raise MeasurementError(f"{path}: the bench wrote no record")
        texts.append(path.read_text())
    return texts


def check_pins(cell, ports, nets):
    """Raise unless a cell's pins are exactly those that a bench wires."""
    missing = [port for port in nets if port not in ports]
    unknown = [port for port in ports if port not in nets]
    if missing or unknown:
        raise ValueError(f"{cell} pins differ from the bench's: missing {' '.join(missing) or 'none'}, "
                         f"unknown {' '.join(unknown) or 'none'}")

