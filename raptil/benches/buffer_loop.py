# ------------------------------------------------------------------------------
# buffer_loop.py   Loop gain and load-step circuit of ref_buffer
# ------------------------------------------------------------------------------
# One run holds two copies of the follower, each with the CDAC in its reset
# state on VREFP: one with Tian's probe between VREFP and VFB, and one broken
# by a large inductor and driven through a large capacitor. The load step
# runs in sar_loop's deck, whose VREFP node follows it, and sar_loop prints
# its figures.

import sys

from raptil.analysis.capacitance import MeasurementError
from raptil.analysis.loop import broken_loop_gain, gain_margins, phase_margins, read_ac, tian_runs
from raptil.analysis.records import record_lines
from raptil.analysis.sar import read_steps
from raptil.benches import check_pins, folder_post, read_records
from raptil.benches.cdac_weights import pin_net, plate_pins

CELL      = "ref_buffer"
RECORD    = "buffer_loop.txt"
VOLTAGE   = "buffer_loop_voltage.txt"
CURRENT   = "buffer_loop_current.txt"
BROKEN    = "buffer_loop_broken.txt"

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

VREF_IN     = 1.0        # V
IBIAS       = 10e-6      # A into the IBIAS pin
VCM         = 0.9        # V on the array's inputs
SWEEP       = (1e3, 3e8, 10)     # Hz from, to, points a decade
LARGE_L     = 1e3        # H, open above a few Hz
LARGE_C     = 1.0        # F, short above a few Hz

# The array draws this charge from VREFP at the start of tracking: the 81
# units that return to VREFP, at about 15.5 fF each with VREFP at 1.0 V.
STEP_CHARGE = 1.3e-12    # C
STEP_WIDTH  = 0.5e-9     # s, the bottom-plate switches' settling window
STEP_EDGE   = 20e-12
STEP_START  = 10e-9
STEP_STOP   = 130e-9
STEP_TIME   = 0.2e-9     # s, largest time step
LSB         = 7.34e-3    # V, span / 256 at an array gain of 0.94
BAND        = 0.1 * LSB

BENCH_NETS = {"VREF_IN": "vref_in", "VFB": "vfb", "VREFP": "vrefp", "IBIAS": "ibias", "AVDD": "avdd",
              "AVSS": "0"}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def follower(name, ports, suffix=""):
    """One buffer instance on its own copy of the bench nets, with its own
    bias current. VREF_IN and the supply are shared."""
    check_pins(CELL, ports, BENCH_NETS)
    nets = []
    for port in ports:
        net = BENCH_NETS[port]
        nets.append(net + suffix if port in ("VFB", "VREFP", "IBIAS") else net)
    return [f"{name} {' '.join(nets)} {CELL}", f"IBIAS{suffix.upper()} avdd ibias{suffix} dc {IBIAS:g}"]


def reset_level(pin, steps):
    """Gate level of a bottom-plate switch in reset: both gates low for a
    group at VREFP, both high for one at VREFN."""
    side_group, gate = pin.rsplit("_", 1)
    group = side_group[1:].lower()
    high = not steps.at_vrefp_in_reset(group)
    return "avdd" if high else "0"


def cdac_load(name, cdac_ports, vrefp, steps=None):
    """The array on VREFP with every switch in its reset state and the
    samplers holding."""
    steps = steps or read_steps()
    plates = plate_pins(steps)
    nets = []
    for pin in cdac_ports:
        if pin.endswith(("_GP", "_GN")):
            nets.append(reset_level(pin, steps))
        elif pin == "VREFP":
            nets.append(vrefp)
        elif pin in plates or pin in ("TOPP", "TOPN"):
            nets.append(f"{name.lower()}_{pin.lower()}")
        else:
            net = pin_net(pin)
            nets.append("avdd" if net == "high" else net)
    # Plates get the weight bench's DC path of 1 Gohm as well, far above the
    # switches that hold them.
    lines = [f"{name} {' '.join(nets)} sar_cdac"]
    for pin in cdac_ports:
        if pin in plates or pin in ("TOPP", "TOPN"):
            lines.append(f"R{name}{pin} {name.lower()}_{pin.lower()} vcm 1e9")
    return lines


def reference():
    return f"VVREF vref_in 0 dc {VREF_IN:g}"


def supplies():
    return ["VAVDD avdd 0 dc {vdd} ac 0", reference(), f"VVCM  vcm 0 dc {VCM:g}"]


def step_circuit(ports):
    """A closed follower that takes the array's charge at STEP_START. The
    array's own few pF on VREFP, 3 % of the decoupling, are left out: with
    the extracted array in the run the transient took four times as long."""
    pulse = STEP_CHARGE / STEP_WIDTH
    return [
        "* load step: the array's charge at the start of tracking",
        *follower("XSTEP", ports, "_step"),
        "VCLOSE vfb_step vrefp_step dc 0",
        f"ISTEP vrefp_step 0 dc 0 pwl(0 0 {STEP_START:g} 0 {STEP_START + STEP_EDGE:g} {pulse:g} "
        f"{STEP_START + STEP_WIDTH - STEP_EDGE:g} {pulse:g} {STEP_START + STEP_WIDTH:g} 0)",
    ]


def step_control(record):
    return ["set wr_singlescale", "set wr_vecnames", "set numdgt=15", f"tran {STEP_TIME:g} {STEP_STOP:g}",
            f"wrdata {record} v(vrefp_step)"]


def sweep():
    start, stop, points = SWEEP
    return f"ac dec {points} {start:g} {stop:g}"


def deck(kit, ports, cdac_ports):
    lines = [
        "buffer_loop bench: loop gain of ref_buffer by Tian's probe and by a broken loop",
        "* written by raptil.build from the pins of the ref_buffer and sar_cdac schematics",
        "",
        *supplies(),
        "",
        "* Tian's probe: VPROBE from VREFP to VFB, IPROBE into VFB",
        *follower("XTIAN", ports),
        "VPROBE vfb vrefp dc 0 ac 0",
        "IPROBE 0 vfb dc 0 ac 0",
        *cdac_load("XCDAC", cdac_ports, "vrefp"),
        "",
        "* broken loop: DC through the inductor, AC into VFB through the capacitor",
        *follower("XBROKEN", ports, "_broken"),
        f"LBROKEN vrefp_broken vfb_broken {LARGE_L:g}",
        f"CBROKEN vfb_broken drive {LARGE_C:g}",
        "VDRIVE drive 0 dc 0 ac 0",
        *cdac_load("XCDACB", cdac_ports, "vrefp_broken"),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"shell rm -f {RECORD} {VOLTAGE} {CURRENT} {BROKEN}",
        "save v(vfb) i(vprobe) v(vrefp) v(vref_in) v(vrefp_broken) v(vfb_broken)",
        "op",
        f'echo "op vrefp $&v(vrefp) vref_in $&v(vref_in)" > {RECORD}',
        "alter vprobe acmag = 1",
        sweep(),
        f"wrdata {VOLTAGE} v(vfb) i(vprobe)",
        "alter vprobe acmag = 0",
        "alter iprobe acmag = 1",
        sweep(),
        f"wrdata {CURRENT} v(vfb) i(vprobe)",
        "alter iprobe acmag = 0",
        "alter vdrive acmag = 1",
        sweep(),
        f"wrdata {BROKEN} v(vrefp_broken) v(vfb_broken)",
        "alter vdrive acmag = 0",
        f'echo "end" >> {RECORD}',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Post-processing
# ------------------------------------------------------------------------------

def read_op(text):
    """VREFP and VREF_IN at the operating point, from the run's record."""
    found = {}
    for number, words, line in record_lines(text):
        if words[0] != "op" or len(words) != 5 or words[1] != "vrefp" or words[3] != "vref_in":
            raise MeasurementError(f"line {number} of the record is not understood: {line!r}")
        try:
            found = {"vrefp": float(words[2]), "vref_in": float(words[4])}
        except ValueError as error:
            raise MeasurementError(f"line {number} holds no operating point: {line!r}") from error
    if not found:
        raise MeasurementError("the record holds no operating point")
    return found


def report(folder):
    names = (RECORD, VOLTAGE, CURRENT, BROKEN)
    texts = dict(zip(names, read_records(folder, names)))
    op = read_op(texts[RECORD])

    frequency, loop_gain = tian_runs(texts[VOLTAGE], texts[CURRENT], node="v(vfb)", probe="i(vprobe)")
    margins = phase_margins(frequency, loop_gain)
    gains = gain_margins(frequency, loop_gain)

    broken_frequency, broken = read_ac(texts[BROKEN], ["v(vrefp_broken)", "v(vfb_broken)"])
    broken_margins = phase_margins(broken_frequency,
                                   broken_loop_gain(broken["v(vrefp_broken)"], broken["v(vfb_broken)"]))

    crossings = ", ".join(f"{crossing.margin:.1f} deg at {crossing.frequency_hz / 1e6:.2f} MHz"
                          for crossing in margins.crossings)
    return "\n".join([
        f"* unity crossings: {crossings}",
        f"* broken loop: {broken_margins.least_deg:.2f} deg at {broken_margins.least_hz / 1e6:.2f} MHz",
        f"phase_margin_deg = {margins.least_deg:.6g}",
        f"gain_margin_db = {gains.least_db:.6g}",
        f"unity_gain_mhz = {margins.fu_hz / 1e6:.6g}",
        f"method_difference_deg = {abs(margins.least_deg - broken_margins.least_deg):.6g}",
        f"offset_mv = {(op['vrefp'] - op['vref_in']) * 1e3:.6g}",
    ])


def main(argv=None):
    return folder_post("buffer_loop", report, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
