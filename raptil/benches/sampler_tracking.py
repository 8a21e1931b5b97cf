# ------------------------------------------------------------------------------
# sampler_tracking.py   Full-scale steps tracked in the slice's frame
# ------------------------------------------------------------------------------
# The extracted array sits behind the extracted driver strip as sar_slice
# wires them, with the extracted comparator in reset on its top plates.
# Kit buffers drive TRACK and BOOST into the strip, and the differential
# input steps by up to full scale from one frame to the next, moving during
# the conversion of the frame before.

import math
import sys

from raptil.analysis.capacitance import MeasurementError
from raptil.analysis.records import record_lines
from raptil.analysis.sar import read_steps
from raptil.benches import check_pins, post
from raptil.benches.driver_timing import array_nets, gate_nets, group_names
from raptil.blocks import drivers

RECORD = "sampler_tracking.txt"
SIDES  = ("p", "n")

# ------------------------------------------------------------------------------
# Frame and input
# ------------------------------------------------------------------------------

FRAME    = 40e-9          # s, 25 MS/s
CLOCK    = FRAME / 12
START    = 2e-9           # s, first rise of TRACK
EDGE     = 20e-12
CHANGE   = 15e-9          # s after a sampling edge, the input moves
RAMP     = 1e-9
STEP     = 10e-12
MAX_STEP = 50e-12

VCM      = 0.9            # V
VREFP    = 1.0
SOURCE_R = 50             # ohm a side

# Differential input of each frame; the first starts from rest.
LEVELS = (-0.9, 0.9, -0.9, 0.3, 0.0)

LIMIT_MV = 3.5            # below half an LSB at the smallest array gain
BUFFER   = "sky130_fd_sc_hd__buf_2"


def track_rise(frame):
    return START + frame * FRAME


def boost_rise(frame):
    return track_rise(frame) + CLOCK


def sampling_edge(frame):
    return track_rise(frame) + 3 * CLOCK


def stop_time():
    return sampling_edge(len(LEVELS) - 1) + 0.5e-9


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def input_source(side):
    """Each side's input through its source resistance, the level of frame
    k settling during the conversion of frame k - 1."""
    sign = 1 if side == "p" else -1
    points = [(0.0, VCM + sign * LEVELS[0] / 2)]
    for frame, level in enumerate(LEVELS[1:], 1):
        moved = sampling_edge(frame - 1) + CHANGE
        points += [(moved, points[-1][1]), (moved + RAMP, VCM + sign * level / 2)]
    text = " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)
    return [f"VS{side.upper()} source_{side} 0 pwl({text})",
            f"RS{side.upper()} source_{side} in_{side} {SOURCE_R}"]


def control_source(name, rise, high):
    return (f"V{name.upper()} {name}_logic 0 pulse(0 {{vdd}} {rise:.6g} {EDGE:g} {EDGE:g} "
            f"{high - EDGE:.6g} {FRAME:g})")


def deck(kit, driver_ports, cdac_ports, comparator_ports, steps=None):
    steps = steps or read_steps()
    groups = group_names(kit)

    selects = {drivers.select_net(side, name): steps.at_vrefp_in_reset(name.lower())
               for side in drivers.SIDES for name in groups}

    driver_nets = {net: ("dvdd" if at_vrefp else "0") for net, at_vrefp in selects.items()}
    driver_nets.update({net: net.lower() for net in gate_nets(groups)})
    driver_nets.update({name: name.lower() for name in drivers.CONTROLS})
    driver_nets.update({drivers.control_output(name): drivers.control_output(name).lower()
                        for name in drivers.CONTROLS})
    driver_nets.update({"DVDD": "dvdd", "DVSS": "0"})
    check_pins("sar_drivers", driver_ports, driver_nets)
    cdac_nets = array_nets(cdac_ports, groups, ("in_p", "in_n"))

    comparator_nets = {"INP": "topp", "INN": "topn", "CLK": "0", "AVDD": "avdd", "AVSS": "0",
                       "OUTP": "outp", "OUTN": "outn"}
    check_pins("sar_comparator", comparator_ports, comparator_nets)

    lines = [
        "sampler_tracking bench: full-scale steps tracked in the slice's frame",
        "* written by raptil.build from the pins of the sar_drivers, sar_cdac and sar_comparator schematics",
        "",
        "VDVDD  dvdd 0 dc {vdd}",
        "VAVDD  avdd 0 dc {vdd}",
        f"VVREFP vrefp 0 dc {VREFP}",
        "",
        "* sampler controls from the logic, through kit buffers",
        control_source("track", track_rise(0), 3 * CLOCK),
        control_source("boost", boost_rise(0), 2 * CLOCK),
        f"XBTRACK track_logic 0 0 dvdd dvdd track {BUFFER}",
        f"XBBOOST boost_logic 0 0 dvdd dvdd boost {BUFFER}",
        "",
        "* inputs",
        *input_source("p"),
        *input_source("n"),
        "",
        f"XDRV {' '.join(driver_nets[port] for port in driver_ports)} sar_drivers",
        f"XCDAC {' '.join(cdac_nets[port] for port in cdac_ports)} sar_cdac",
        f"XCMP {' '.join(comparator_nets[port] for port in comparator_ports)} sar_comparator",
        "",
    ]

    gate = {side: f"v(xcdac.xsamp{side}.g)" for side in SIDES}
    control = [
        "let index = vector(length(time))",
        "let half = mean(v(avdd)) / 2",
        "let held = v(topp) - v(topn)",
        "let wanted = v(source_p) - v(source_n)",
    ]
    for frame in range(len(LEVELS)):
        words = []
        for side in SIDES:
            control += [
                f"let gate = {gate[side]}",
                f"let lift = {gate[side]} - v(in_{side})",
                *crossing("gate_time", "gate", "half", track_rise(frame), sampling_edge(frame)),
                f"let k = vecmax(index * (time lt {boost_rise(frame):.6g}))",
                f"let before_{side} = {gate[side]}[k]",
                f"let k = vecmax(index * (time lt {sampling_edge(frame):.6g}))",
                f"let lift_{side} = lift[k]",
                *crossing("lift_time", "lift", f"0.9 * lift_{side}", boost_rise(frame), sampling_edge(frame)),
                f"let rise_{side} = (gate_time - {track_rise(frame):.6g}) * 1e9",
                f"let boost_{side} = (lift_time - {boost_rise(frame):.6g}) * 1e9",
            ]
            words += [f"$&rise_{side}", f"$&before_{side}", f"$&boost_{side}", f"$&lift_{side}"]
        control += [
            f"let k = vecmax(index * (time lt {sampling_edge(frame):.6g}))",
            "let value = held[k]",
            "let input = wanted[k]",
            f'echo "frame {frame} $&input $&value {" ".join(words)}" >> {RECORD}',
        ]
    lines += [
        ".control",
        "set num_threads=1",
        f"shell rm -f {RECORD}",
        f"save v(avdd) v(topp) v(topn) v(in_p) v(in_n) v(source_p) v(source_n) {gate['p']} {gate['n']}",
        f"tran {STEP:g} {stop_time():.6g} 0 {MAX_STEP:g}",
        *control,
        f'echo "end" >> {RECORD}',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def crossing(name, vector, level, start, stop):
    """Control lines that set name to the first time in (start, stop) at
    which the named vector reaches level, interpolated from the sample
    before, or to -1 s where it never does."""
    return [
        f"let above = ({vector} ge {level}) * (time gt {start:.6g}) * (time lt {stop:.6g})",
        "let k = vecmin(index + 1e9 * (1 - above))",
        "let found = k lt 1e9",
        "let k = k * found",
        "let j = k - (k gt 0)",
        f"let {name} = time[k] - ({vector}[k] - {level}) * (time[k] - time[j]) / ({vector}[k] - {vector}[j] + 1e-30)",
        f"let {name} = {name} * found - (1 - found)",
    ]


# ------------------------------------------------------------------------------
# Post-processing
# ------------------------------------------------------------------------------

SIDE_FIELDS = ("rise_ns", "before_v", "boost_ns", "lift_v")
FIELDS = ("input", "held") + tuple(f"{field}_{side}" for side in SIDES for field in SIDE_FIELDS)


def read_record(text):
    """Frames by index, each a dict of FIELDS: the inputs and held
    differences in V, and for each side the time from TRACK to the gate at
    half the supply, the gate at the BOOST edge, the time from BOOST to 90 %
    of the lift and the lift over the input at the sampling edge."""
    frames = {}
    for number, words, line in record_lines(text):
        if words[0] != "frame" or len(words) != 2 + len(FIELDS):
            raise MeasurementError(f"line {number} of the record is not understood: {line!r}")
        try:
            frame = int(words[1])
            values = [float(word) for word in words[2:]]
        except ValueError as error:
            raise MeasurementError(f"line {number} holds a word that is not a number: {line!r}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"line {number} holds a value that is not finite: {line!r}")
        if frame in frames:
            raise MeasurementError(f"frame {frame} is recorded twice")
        frames[frame] = dict(zip(FIELDS, values))
    missing = [frame for frame in range(len(LEVELS)) if frame not in frames]
    if missing:
        raise MeasurementError(f"frames {' '.join(map(str, missing))} are missing from the record")
    for frame, values in sorted(frames.items()):
        for side in SIDES:
            if values[f"rise_ns_{side}"] < 0:
                raise MeasurementError(f"frame {frame}: the {side} gate never reached half the supply")
            if values[f"boost_ns_{side}"] < 0:
                raise MeasurementError(f"frame {frame}: the {side} gate never reached 90 % of its lift")
    return frames


def worst_frame(frames):
    """Frame whose held difference lies furthest from its input, and that
    distance in V with its sign."""
    errors = {frame: values["held"] - values["input"] for frame, values in frames.items()}
    frame = max(sorted(errors), key=lambda key: abs(errors[key]))
    return frame, errors[frame]


def side_values(frames, field):
    return [values[f"{field}_{side}"] for values in frames.values() for side in SIDES]


def report(text):
    frames = read_record(text)
    lines = []
    for frame, values in sorted(frames.items()):
        error = values["held"] - values["input"]
        sides = "; ".join(f"{side} gate at half supply {values[f'rise_ns_{side}']:.2f} ns after TRACK, "
                          f"{values[f'before_v_{side}']:.3f} V at BOOST, 90 % of its "
                          f"{values[f'lift_v_{side}']:.3f} V lift {values[f'boost_ns_{side}']:.2f} ns after it"
                          for side in SIDES)
        lines.append(f"* frame {frame}: input {values['input']:+.3f} V, error {error * 1e3:+.3f} mV; {sides}")
    frame, error = worst_frame(frames)
    lines += [
        f"* worst frame {frame}; limit {LIMIT_MV} mV",
        f"tracking_error_mv = {abs(error) * 1e3:.6g}",
        f"gate_rise_ns = {max(side_values(frames, 'rise_ns')):.6g}",
        f"gate_before_v = {min(side_values(frames, 'before_v')):.6g}",
        f"boost_rise_ns = {max(side_values(frames, 'boost_ns')):.6g}",
        f"lift_least_v = {min(side_values(frames, 'lift_v')):.6g}",
    ]
    return "\n".join(lines)


def main(argv=None):
    return post("sampler_tracking", RECORD, sys.argv[1:] if argv is None else argv, report)


if __name__ == "__main__":
    sys.exit(main())
