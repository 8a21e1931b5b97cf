# ------------------------------------------------------------------------------
# cdac_weights.py   Capacitor DAC weights: deck writer and record reader
# ------------------------------------------------------------------------------
# Every switch is held off and each bottom-plate pin is driven in turn at
# 1 MHz with the others at AC ground. The top plate's response is that net's
# weight, and the source's current gives the capacitance that a switching
# event charges. A current into each top plate gives its total capacitance.
# The comparator hangs on the top plates in its reset state (clock low), the
# state in which the bottom plates switch.

import math
import re

from raptil.analysis.capacitance import MeasurementError
from raptil.analysis.records import record_lines
from raptil.analysis.sar import SIDES, read_steps
from raptil.benches import check_pins

FREQUENCY = 1e6
RECORD    = "cdac_weights.txt"

VREFP        = 1.0       # V at every corner
VCM          = 0.9       # V, input common mode
COMPARATOR_F = 60e-15    # comparator input budget on each top plate
SIDE_UNITS   = 128
SWITCHED     = 127       # units a side on switched nets; the other is the dummy

TOPS = {"P": "TOPP", "N": "TOPN"}


def plate_pin(side, group):
    return f"B{side}{group.upper()}"


def plate_pins(steps):
    """(side, group) of every bottom-plate pin, in the logic's net order."""
    return {plate_pin(side, group): (side, group) for side, group in steps.nets}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def pin_net(pin):
    """Bench net of every sar_cdac pin other than the bottom plates: supplies,
    top plates, inputs at VCM, and switch gates and sampler controls at
    their off levels."""
    if pin == "AVSS":
        return "0"
    if pin in ("AVDD", "VREFP", "TOPP", "TOPN"):
        return pin.lower()
    if pin in ("VINP", "VINN"):
        return "vcm"
    if pin.endswith("_GP") or pin.endswith("_B"):
        return "high"
    if pin.endswith("_GN") or pin in ("TRACK", "BOOST"):
        return "0"
    raise ValueError(f"sar_cdac pin {pin} has no net in the weight bench")


def subckt_ports(netlist_text, cell):
    """Port list of CELL's .subckt line in a netlist, continuation lines
    included."""
    lines = netlist_text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise ValueError(f"the netlist has no .subckt {cell}")


COMPARATOR_NETS = {"INP": "topp", "INN": "topn", "CLK": "0", "OUTP": "cmp_outp", "OUTN": "cmp_outn",
                   "AVDD": "avdd", "AVSS": "0"}


def comparator_line(ports):
    """The comparator in reset on the top plates, its outputs left open."""
    check_pins("sar_comparator", ports, COMPARATOR_NETS)
    return f"XCMP {' '.join(COMPARATOR_NETS[port] for port in ports)} sar_comparator"


def deck(kit, ports, comparator_ports, steps=None, circuit=(), control=()):
    """The weight deck; circuit and control lines of another bench that
    shares the run go before its control block and before its end line."""
    steps = steps or read_steps()
    plates = plate_pins(steps)
    missing = [pin for pin in plates if pin not in ports]
    if missing:
        raise ValueError(f"sar_cdac lacks the bottom-plate pins {' '.join(missing)}")
    nets = [pin.lower() if pin in plates else pin_net(pin) for pin in ports]
    omega = 2 * math.pi * FREQUENCY
    lines = [
        "cdac_weights bench: weight and charge of every bottom-plate net",
        "* written by raptil.build from the pins of the sar_cdac schematic",
        "",
        "* supplies and off levels",
        f"VVREFP vrefp 0 dc {{{VREFP} + 0}}",
        "VAVDD  avdd 0 dc {vdd}",
        "VHIGH  high 0 dc {vdd}",
        f"VVCM   vcm 0 dc {VCM}",
        "",
        "* bottom plates at their reset levels",
    ]
    for pin, (side, group) in plates.items():
        level = VREFP if steps.at_vrefp_in_reset(group) else 0
        lines.append(f"V{pin} {pin.lower()} 0 dc {level:g} ac 0")

    # The top plates get a DC path of 1 Gohm, far above their 80 kohm
    # reactance at the test frequency, because a node held by capacitors
    # alone leaves the operating point singular.
    lines += ["", "* top plates: DC path, test current"]
    for side in SIDES:
        top = TOPS[side].lower()
        lines += [
            f"RDC{side}  {top} vcm 1e9",
            f"ITOP{side} 0 {top} dc 0 ac 0",
        ]
    lines += ["", f"XDUT {' '.join(nets)} sar_cdac", comparator_line(comparator_ports), "", *circuit]

    lines += [
        ".control",
        "set num_threads=1",
        f"shell rm -f {RECORD}",
        "save v(topp) v(topn)" + "".join(f" v{pin.lower()}#branch" for pin in plates),
        f"foreach source {' '.join('v' + pin.lower() for pin in plates)}",
        "  alter $source acmag = 1",
        f"  ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "  let weight_p = real(v(topp))",
        "  let weight_n = real(v(topn))",
        f"  let charge = -imag(i($source)) / {omega:.10g}",
        f'  echo "plate $source $&weight_p $&weight_n $&charge" >> {RECORD}',
        "  alter $source acmag = 0",
        "end",
    ]
    for side in SIDES:
        top = TOPS[side].lower()
        lines += [
            f"alter itop{side.lower()} acmag = 1",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let total = 1 / ({omega:.10g} * mag(v({top})))",
            f'echo "top {side} $&total" >> {RECORD}',
            f"alter itop{side.lower()} acmag = 0",
        ]
    lines += [*control, f'echo "end" >> {RECORD}', ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

class Weights:
    """Weights in volts by (side, group), each net's switched capacitance in
    farads, and each top plate's total capacitance."""

    def __init__(self, volts, farads, tops):
        self.volts = volts
        self.farads = farads
        self.tops = tops

    def array_gain(self, side):
        """Cs / (Cs + Cp) of one side. The dummy unit sits on AVSS, which the
        bench cannot drive, so it counts as one mean switched unit."""
        fraction = sum(volts for (net_side, _), volts in self.volts.items() if net_side == side) / VREFP
        return fraction * SIDE_UNITS / SWITCHED


NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def number(word, number_of_line):
    if not NUMBER.match(word):
        raise MeasurementError(f"line {number_of_line} of the record holds {word!r}, not a number")
    value = float(word)
    if not math.isfinite(value):
        raise MeasurementError(f"line {number_of_line} of the record holds {word!r}")
    return value


def read_record(text, steps=None):
    plates = plate_pins(steps or read_steps())
    volts, farads, tops = {}, {}, {}
    for number_of_line, words, line in record_lines(text):
        if words[0] == "plate" and len(words) == 5:
            pin = words[1][1:].upper() if words[1].lower().startswith("v") else ""
            if pin not in plates:
                raise MeasurementError(f"line {number_of_line} names no bottom-plate pin: {line!r}")
            side, group = plates[pin]
            if (side, group) in volts:
                raise MeasurementError(f"line {number_of_line} repeats {pin}")
            weight_p, weight_n, charge = (number(word, number_of_line) for word in words[2:])
            volts[(side, group)] = VREFP * (weight_p if side == "P" else weight_n)
            farads[(side, group)] = charge
            continue
        if words[0] == "top" and len(words) == 3 and words[1] in SIDES:
            tops[words[1]] = number(words[2], number_of_line)
            continue
        raise MeasurementError(f"line {number_of_line} of the record is not understood: {line!r}")

    missing = [pin for pin, key in plates.items() if key not in volts]
    missing += [f"top plate {side}" for side in SIDES if side not in tops]
    if missing:
        raise MeasurementError(f"the record lacks {', '.join(missing)}")
    for key, value in volts.items():
        if not 0 < value < VREFP:
            raise MeasurementError(f"{plate_pin(*key)} weighs {value:.4g} V, outside 0 to VREFP")
    for key, value in farads.items():
        if not value > 0:
            raise MeasurementError(f"{plate_pin(*key)} charges {value:.4g} F, which is not positive")
    for side, value in tops.items():
        if not value > 0:
            raise MeasurementError(f"top plate {side} reads {value:.4g} F, which is not positive")
    return Weights(volts, farads, tops)
