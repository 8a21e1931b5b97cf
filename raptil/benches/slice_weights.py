# ------------------------------------------------------------------------------
# slice_weights.py   Capacitor weights measured on the whole slice
# ------------------------------------------------------------------------------
# The bottom plates lie inside the slice, so each is selected through the
# drivers: its group's select sits at DVDD and every other select at 0 V, so
# that one net is on VREFP and every other on AVSS. VREF_IN carries 1 V of AC
# at 10 kHz, where the buffer follows it, and each weight is the top plate's
# response over the probed VREFP. The extra current that the supplies deliver
# over a run with every plate on AVSS is the net's charge from VREFP. A last
# run tracks with every plate on AVSS and AC on both inputs, and each input's
# current gives its top plate's total capacitance.

import math

from raptil.analysis.capacitance import MeasurementError
from raptil.analysis.records import record_lines
from raptil.analysis.sar import SIDES, read_steps
from raptil.benches import check_pins
from raptil.benches.cdac_weights import VCM, VREFP, Weights, number
from raptil.blocks import drivers

RECORD = "slice_weights.txt"
IBIAS  = 10e-6       # A into the buffer's IBIAS pin
PROBES = ("topp", "topn", "vrefp")

# Far below the buffer's unity gain, so that its loop holds VREFP through
# every state, and still high enough that the top plates' leakage is 1e-5
# of their susceptance.
FREQUENCY = 10e3     # Hz


def select_of(side, group):
    return drivers.select_net(side, group.upper())


def selects(steps):
    """(side, group) of every group select, in the logic's net order."""
    return {select_of(side, group): (side, group) for side, group in steps.nets}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def circuit(ports, steps, prefix=""):
    """The extracted slice with its supplies, every select at 0 V and the
    reference carrying the AC. Net and source names take prefix, so that the
    slice can share a run with another bench."""
    names = selects(steps)
    nets = {"VINP": f"{prefix}vinp", "VINN": f"{prefix}vinn", "VREF_IN": f"{prefix}vref_in",
            "IBIAS": f"{prefix}ibias", "CLK": "0", "OUTP": f"{prefix}outp", "OUTN": f"{prefix}outn",
            "TRACK": f"{prefix}track", "BOOST": "0", "AVDD": f"{prefix}avdd", "DVDD": f"{prefix}dvdd", "AVSS": "0"}
    nets.update({name: f"{prefix}{name.lower()}" for name in names})
    check_pins("sar_slice", ports, nets)
    lines = [
        f"V{prefix}AVDD {prefix}avdd 0 dc {{vdd}}",
        f"V{prefix}DVDD {prefix}dvdd 0 dc {{vdd}}",
        f"V{prefix}VREF {prefix}vref_in 0 dc {VREFP:g} ac 0",
        f"V{prefix}VINP {prefix}vinp 0 dc {VCM:g} ac 0",
        f"V{prefix}VINN {prefix}vinn 0 dc {VCM:g} ac 0",
        f"V{prefix}TRACK {prefix}track 0 dc 0",
        f"I{prefix}BIAS {prefix}avdd {prefix}ibias dc {IBIAS:g}",
        *[f"V{prefix}{name} {prefix}{name.lower()} 0 dc 0" for name in names],
        f"X{prefix}DUT {' '.join(nets[port] for port in ports)} sar_slice",
    ]
    return lines


def control(steps, prefix="", charges=True):
    """Control lines of the weight runs, up to but not including the record's
    end line. Without charges the base and tracking runs are left out."""
    names = list(selects(steps))
    dut = f"x{prefix.lower()}dut"
    probes = " ".join(f"v({dut}.{net})" for net in PROBES)
    supplies = [f"i(v{prefix.lower()}avdd)", f"i(v{prefix.lower()}dvdd)"]
    supply = " + ".join(supplies)

    def run(tag):
        return [
            f"  ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            *[f"  let {net}_re = real(v({dut}.{net}))" for net in PROBES],
            *[f"  let {net}_im = imag(v({dut}.{net}))" for net in PROBES],
            f"  let supply_re = real({supply})",
            f"  let supply_im = imag({supply})",
            f'  echo "{tag} ' + " ".join(f"$&{net}_re $&{net}_im" for net in PROBES)
            + f' $&supply_re $&supply_im" >> {RECORD}',
        ]

    lines = [
        f"shell rm -f {RECORD}",
        "set numdgt=12",
        f"save {probes} {' '.join(supplies)} v({prefix.lower()}dvdd)",
        "op",
        f"let logic = v({prefix.lower()}dvdd)",
        "set logic = $&logic",
        f"alter v{prefix.lower()}vref acmag = 1",
        *([line.strip() for line in run("base")] if charges else []),
        f"foreach source {' '.join('v' + prefix.lower() + name.lower() for name in names)}",
        "  alter $source dc = $logic",
        *run("net $source"),
        "  alter $source dc = 0",
        "end",
    ]
    if charges:
        low = prefix.lower()
        inputs = [f"i(v{low}vinp)", f"i(v{low}vinn)"]
        lines += [
            f"alter v{low}vref acmag = 0",
            f"alter v{low}track dc = $logic",
            f"alter v{low}vinp acmag = 1",
            f"alter v{low}vinn acmag = 1",
            f"save {' '.join(inputs)}",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            *[f"let input_{side.lower()}_re = real({current})" for side, current in zip(SIDES, inputs)],
            *[f"let input_{side.lower()}_im = imag({current})" for side, current in zip(SIDES, inputs)],
            'echo "track ' + " ".join(f"$&input_{side.lower()}_re $&input_{side.lower()}_im" for side in SIDES)
            + f'" >> {RECORD}',
            f"alter v{low}vinp acmag = 0",
            f"alter v{low}vinn acmag = 0",
            f"alter v{low}track dc = 0",
        ]
    lines.append(f"alter v{prefix.lower()}vref acmag = 0")
    return lines


def deck(kit, ports, steps=None, circuit_lines=(), control_lines=(), charges=True):
    steps = steps or read_steps()
    lines = [
        "slice_weights bench: weight and charge of every bottom-plate net on the extracted slice",
        "* written by raptil.build from the pins of the sar_slice schematic",
        "",
        *circuit(ports, steps),
        "",
        *circuit_lines,
        ".control",
        "set num_threads=1",
        *control(steps, charges=charges),
        *control_lines,
        f'echo "end" >> {RECORD}',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

class Run:
    """One AC run: each probe and the supply current as complex numbers."""

    def __init__(self, values):
        self.tops = {"P": complex(values[0], values[1]), "N": complex(values[2], values[3])}
        self.vrefp = complex(values[4], values[5])
        self.supply = complex(values[6], values[7])


def charge(run, base):
    """Charge per volt of VREFP that a state draws beyond the base run: the
    supplies' extra current, which ngspice counts into each source's
    positive end."""
    omega = 2 * math.pi * FREQUENCY
    return -((run.supply - base.supply) / run.vrefp).imag / omega


def read_record(text, steps=None, charges=True, prefix=""):
    """Weights in volts of every net, and with charges each net's charge
    from VREFP and each top plate's total capacitance. Each run names its
    select's source, v and the prefix of the run's circuit before it."""
    steps = steps or read_steps()
    head = f"v{prefix}".lower()
    names = selects(steps)
    base, nets, track = None, {}, None
    for number_of_line, words, line in record_lines(text):
        if words[0] == "base" and len(words) == 9:
            if base is not None:
                raise MeasurementError(f"line {number_of_line} repeats the base run")
            base = Run([number(word, number_of_line) for word in words[1:]])
            continue
        if words[0] == "net" and len(words) == 10:
            name = words[1][len(head):].upper() if words[1].lower().startswith(head) else ""
            if name not in names:
                raise MeasurementError(f"line {number_of_line} names no group select: {line!r}")
            if names[name] in nets:
                raise MeasurementError(f"line {number_of_line} repeats {name}")
            nets[names[name]] = Run([number(word, number_of_line) for word in words[2:]])
            continue
        if words[0] == "track" and len(words) == 5:
            if track is not None:
                raise MeasurementError(f"line {number_of_line} repeats the tracking run")
            values = [number(word, number_of_line) for word in words[1:]]
            track = {"P": complex(values[0], values[1]), "N": complex(values[2], values[3])}
            continue
        raise MeasurementError(f"line {number_of_line} of the record is not understood: {line!r}")

    missing = [] if base is not None or not charges else ["the base run"]
    missing += [name for name, key in names.items() if key not in nets]
    missing += ["the tracking run"] if track is None and charges else []
    if missing:
        raise MeasurementError(f"the record lacks {', '.join(missing)}")
    if not charges and (base is not None or track is not None):
        raise MeasurementError("the record holds charge runs that this bench does not take")
    runs = list(nets.items()) + ([(("", "base"), base)] if base is not None else [])
    for key, run in runs:
        if abs(run.vrefp) < 0.5:
            raise MeasurementError(f"VREFP follows VREF_IN by only {abs(run.vrefp):.3g} in the run of "
                                   f"{key[0]}{key[1]}, so the buffer is not working")

    fractions = {key: (run.tops[key[0]] / run.vrefp).real for key, run in nets.items()}
    for (side, group), value in fractions.items():
        if not 0 < value < 1:
            raise MeasurementError(f"{select_of(side, group)} weighs {value:.4g} of VREFP, outside 0 to 1")
    volts = {key: VREFP * value for key, value in fractions.items()}
    if not charges:
        return Weights(volts, {}, {})

    farads = {key: charge(run, base) for key, run in nets.items()}
    for (side, group) in farads:
        if not farads[(side, group)] > 0:
            raise MeasurementError(f"{select_of(side, group)} draws {farads[(side, group)]:.4g} F from VREFP, "
                                   "which is not positive")

    # While the samplers track, each input source drives its top plate with
    # every bottom plate at AC ground, so its current is the plate's total
    # capacitance, plus the tracking switch's own channel.
    omega = 2 * math.pi * FREQUENCY
    tops = {}
    for side in SIDES:
        value = -track[side].imag / omega
        if not value > 0:
            raise MeasurementError(f"top plate {side} reads {value:.4g} F, which is not positive")
        tops[side] = value
    return Weights(volts, farads, tops)

