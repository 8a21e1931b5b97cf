# ------------------------------------------------------------------------------
# buffer_psrr.py   Supply rejection of ref_buffer
# ------------------------------------------------------------------------------
# The follower is closed through Tian's probe, which gives fu for the plain
# Miller hand figure, and AVDD carries 1 V of AC with the array on VREFP.

import sys

from raptil.analysis.capacitance import MeasurementError
from raptil.analysis.loop import miller_psrr_db, phase_margins, psrr_db, read_ac, tian_runs
from raptil.analysis.records import record_lines
from raptil.benches import folder_post, read_records
from raptil.benches.buffer_loop import cdac_load, follower, supplies, sweep

CELL    = "ref_buffer"
RECORD  = "buffer_psrr.txt"
VOLTAGE = "buffer_psrr_voltage.txt"
CURRENT = "buffer_psrr_current.txt"
SUPPLY  = "buffer_psrr_supply.txt"


def deck(kit, ports, cdac_ports):
    lines = [
        "buffer_psrr bench: rejection from AVDD to VREFP of ref_buffer at 1 MHz",
        "* written by raptil.build from the pins of the ref_buffer and sar_cdac schematics",
        "",
        *supplies(),
        "",
        *follower("XDUT", ports),
        "VPROBE vfb vrefp dc 0 ac 0",
        "IPROBE 0 vfb dc 0 ac 0",
        *cdac_load("XCDAC", cdac_ports, "vrefp"),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"shell rm -f {RECORD} {VOLTAGE} {CURRENT} {SUPPLY}",
        "save v(vfb) i(vprobe) v(vrefp)",
        "alter vprobe acmag = 1",
        sweep(),
        f"wrdata {VOLTAGE} v(vfb) i(vprobe)",
        "alter vprobe acmag = 0",
        "alter iprobe acmag = 1",
        sweep(),
        f"wrdata {CURRENT} v(vfb) i(vprobe)",
        "alter iprobe acmag = 0",
        "alter vavdd acmag = 1",
        sweep(),
        f"wrdata {SUPPLY} v(vrefp)",
        f'echo "end" > {RECORD}',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def report(folder):
    names = (RECORD, VOLTAGE, CURRENT, SUPPLY)
    texts = dict(zip(names, read_records(folder, names)))
    if record_lines(texts[RECORD]):
        raise MeasurementError(f"{RECORD} holds more than its end line")

    frequency, loop_gain = tian_runs(texts[VOLTAGE], texts[CURRENT], node="v(vfb)", probe="i(vprobe)")
    fu = phase_margins(frequency, loop_gain).fu_hz
    supply_frequency, supply = read_ac(texts[SUPPLY], ["v(vrefp)"])
    rejection = psrr_db(supply_frequency, supply["v(vrefp)"])
    return "\n".join([
        f"* fu {fu / 1e6:.2f} MHz; a plain Miller buffer would reject {miller_psrr_db(fu):.1f} dB at 1 MHz",
        f"psrr_db = {rejection:.6g}",
        f"miller_psrr_db = {miller_psrr_db(fu):.6g}",
    ])


def main(argv=None):
    return folder_post("buffer_psrr", report, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
