# ------------------------------------------------------------------------------
# sampler.py   Sampling switch bench: deck writer and post-processing
# ------------------------------------------------------------------------------
# A full-scale differential tone near Nyquist is sampled on both sides and
# the held differential values give the SNDR. Full-scale DC steps ahead of
# the tone give each side's tracking time constant and the settling of a
# full step. Terminal voltages of every device are tracked over the whole run.

import cmath
import math
import sys
from dataclasses import dataclass, field

from raptil.analysis.capacitance import MeasurementError
from raptil.analysis.records import record_lines
from raptil.benches import post
from raptil.primitives.sampler import DEVICES, INNER_NETS, PORTS

RECORD = "sampler.txt"
SIDES  = ("p", "n")

# ------------------------------------------------------------------------------
# Timing and input
# ------------------------------------------------------------------------------

PERIOD   = 40e-9     # s, 25 MS/s
CLOCK    = PERIOD / 12
EDGE     = 20e-12
VCM      = 0.9
AMPLITUDE = 0.47     # V on each side, full scale
POINTS   = 64
CYCLES   = 29        # tone cycles in POINTS samples
STEP     = 10e-12
MAX_STEP = 50e-12

# Samples ahead of the tone, in full scales of the p side: a rising step on
# each side, each followed by a repeat that settles from no step at all.
LEVELS   = (-1, 1, 1, -1, -1)
SETTLES  = ((1, 2), (3, 4))
RISES    = {"p": 1, "n": 3}
WARM     = 1         # tone samples left out of the FFT

READ     = 25e-9     # s after the sampling edge, held value read back
CHANGE   = 15e-9     # s after the sampling edge, DC levels move
TONE     = CHANGE + 1e-9

# Tracking error levels between which the time constant is taken
ERROR_HIGH = 0.03
ERROR_LOW  = 0.003

LSB = 7.34e-3        # V, differential

# Capacitor DAC side that the harness hangs on each switch
UNIT_UM      = 2.5
SIDE_UNITS   = 128
FRINGE_F     = 1.5e-15
COMPARATOR_F = 60e-15

# Off-capacitance ramp on a spare switch held open
RAMP_START = 3 * CLOCK + 2 * PERIOD + 18e-9
RAMP_TIME  = 8e-9
RAMP_V     = 0.2


def samples_total():
    return len(LEVELS) + WARM + POINTS


def sampling_edge(index):
    return 3 * CLOCK + index * PERIOD


def tone_start():
    return sampling_edge(len(LEVELS) - 1) + TONE


def frequency():
    return CYCLES / POINTS / PERIOD


def stop_time():
    return sampling_edge(samples_total() - 1) + READ + 1e-9


# ------------------------------------------------------------------------------
# Device under test
# ------------------------------------------------------------------------------

@dataclass
class Harness:
    """What the bench drives. lines instantiate the device under test and
    its load on the bench's nets, probes give the node of every sampler net
    on each side, and off_cap says whether a spare switch for the off-state
    capacitance is among the lines."""
    lines: list
    probes: dict
    off_cap: bool = False
    cells: list = field(default_factory=list)


BENCH_NETS = {"TRACK": "track", "BOOST": "boost", "AVDD": "avdd", "AVSS": "0"}


def harness(cell):
    """The size's own cell on each side, loaded with kit MIM units."""
    mim = f"sky130_fd_pr__cap_mim_m3_1 w={UNIT_UM:g} l={UNIT_UM:g}"
    lines, probes = [], {}
    for side in SIDES:
        nets = {**BENCH_NETS, "IN": f"in_{side}", "OUT": f"out_{side}"}
        lines += [
            f"X{side.upper()} {' '.join(nets[port] for port in PORTS)} {cell}",
            f"XL{side.upper()} out_{side} 0 {mim} m={SIDE_UNITS}",
            f"CL{side.upper()} out_{side} 0 {SIDE_UNITS * FRINGE_F + COMPARATOR_F:.6g}",
        ]
        probes[side] = {**nets, **{net: f"x{side}.x0.{net.lower()}" for net in INNER_NETS}}
    nets = {**BENCH_NETS, "IN": "in_off", "OUT": "out_off"}
    lines += [f"XOFF {' '.join(nets[port] for port in PORTS)} {cell}",
              f"VIOFF in_off 0 dc {VCM:g}",
              f"VOFF out_off 0 pwl(0 {VCM:g} {RAMP_START:.6g} {VCM:g} {RAMP_START + RAMP_TIME:.6g} "
              f"{VCM + RAMP_V:g})"]
    return Harness(lines, probes, off_cap=True, cells=[cell])


def probe(node):
    return "0" if node == "0" else f"v({node})"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def level_source(side):
    """DC levels, then zero once the tone starts."""
    sign = 1 if side == "p" else -1
    points = [(0.0, VCM + sign * LEVELS[0] * AMPLITUDE)]
    for index, level in enumerate(LEVELS[1:], 1):
        moved = sampling_edge(index - 1) + CHANGE
        points += [(moved, points[-1][1]), (moved + 1e-9, VCM + sign * level * AMPLITUDE)]
    points += [(tone_start() - 1e-9, points[-1][1]), (tone_start(), VCM)]
    text = " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)
    return [f"VL{side.upper()} level_{side} 0 pwl({text})",
            f"VT{side.upper()} in_{side} level_{side} sin(0 {sign * AMPLITUDE:g} {frequency():.10g} "
            f"{tone_start():.6g})"]


def controls():
    """TRACK and BOOST in the logic's polarity, for a period that starts
    with tracking. Both fall at the sampling edge."""
    return [
        f"VTRACK track 0 pulse({{vdd}} 0 {3 * CLOCK:.6g} {EDGE:g} {EDGE:g} {9 * CLOCK - EDGE:.6g} {PERIOD:g})",
        f"VBOOST boost 0 pulse(0 {{vdd}} {CLOCK:.6g} {EDGE:g} {EDGE:g} {2 * CLOCK - EDGE:.6g} {PERIOD:g})",
    ]


def stress_lines(probes):
    lines = []
    for side in SIDES:
        nodes = probes[side]
        for device in DEVICES:
            drain, gate, source = (probe(nodes[net]) for net in (device.drain, device.gate, device.source))
            lines += [
                f"let vgs = vecmax(abs({gate} - {source}))",
                f"let vgd = vecmax(abs({gate} - {drain}))",
                f"let vds = vecmax(abs({drain} - {source}))",
                f'echo "stress {side} {device.name} $&vgs $&vgd $&vds" >> {RECORD}',
            ]
    return lines


def tracking_lines(probes):
    """Last times after the boost edge at which each side's rising step
    still lies ERROR_HIGH and ERROR_LOW short of its input."""
    lines = []
    for side, index in RISES.items():
        start = sampling_edge(index) - 2 * CLOCK + EDGE
        end = sampling_edge(index)
        lines += [
            f"let error = {probe(probes[side]['IN'])} - {probe(probes[side]['OUT'])}",
            f"let window = (time gt {start:.6g}) * (time lt {end:.6g})",
            f"let first = vecmin(index + 1e9 * (1 - window))",
            "let start_error = error[first]",
        ]
        for name, level in (("t_high", ERROR_HIGH), ("t_low", ERROR_LOW)):
            lines += [
                f"let k = vecmax(index * window * (error gt {level:g}))",
                "let k = k - (k gt (last - 1))",
                f"let {name} = time[k] + ({level:g} - error[k]) * (time[k + 1] - time[k]) / "
                f"(error[k + 1] - error[k] + 1e-30)",
            ]
        lines.append(f'echo "track {side} $&start_error $&t_high $&t_low" >> {RECORD}')
    return lines


def sample_lines(probes):
    outputs = [probe(probes[side]["OUT"]) for side in SIDES]
    lines = [f"let held = {outputs[0]} - {outputs[1]}"]
    for index in range(samples_total()):
        read = sampling_edge(index) + READ
        lines += [
            f"let k = vecmax(index * (time lt {read:.6g}))",
            "let value = held[k]",
            f'echo "sample {index} $&value" >> {RECORD}',
        ]
    return lines


def off_lines():
    """Mean current of the ramp source over the middle half of the ramp,
    less its current just before the ramp."""
    before = RAMP_START - 1e-9
    first, second = RAMP_START + RAMP_TIME / 4, RAMP_START + 3 * RAMP_TIME / 4
    return [
        "let current = -i(voff)",
        f"let k = vecmax(index * (time lt {before:.6g}))",
        "let leak = current[k]",
        f"let ramp = (time gt {first:.6g}) * (time lt {second:.6g})",
        "let ramp_current = mean(current * ramp) / mean(ramp) - leak",
        f'echo "off $&ramp_current {RAMP_V / RAMP_TIME:.6g}" >> {RECORD}',
    ]


def kept_vectors(probes, off_cap):
    nodes = {node for side in SIDES for node in probes[side].values() if node != "0"}
    kept = [f"v({node})" for node in sorted(nodes)]
    if off_cap:
        kept.append("voff#branch")
    return kept


def deck(kit, sizes, dut=None):
    if dut is None:
        if len(sizes) != 1:
            raise ValueError(f"the sampler bench drives one size, not {len(sizes)}")
        dut = harness(sizes[0]["cell"])
    written = f"sizes/{kit.NAME}/sampler.toml" if dut.cells else "its harness"
    lines = [
        "sampler bench: held samples, tracking and device voltages of the sampling switch",
        f"* written by raptil.benches.sampler from {written}",
        "",
        "* supply and controls",
        "VAVDD avdd 0 dc {vdd}",
        *controls(),
        "",
        "* inputs",
        *level_source("p"),
        *level_source("n"),
        "",
        "* device under test",
        *dut.lines,
        "",
    ]
    # Each top plate starts at its first input, as after a settled sample.
    for side in SIDES:
        sign = 1 if side == "p" else -1
        lines.append(f".ic v({dut.probes[side]['OUT']})={VCM + sign * LEVELS[0] * AMPLITUDE:g}")

    control = [
        f"let supply = {probe(dut.probes['p']['AVDD'])}[0]",
        f'echo "supply $&supply" >> {RECORD}',
        "let index = vector(length(time))",
        "let last = length(time) - 1",
        *sample_lines(dut.probes),
        *tracking_lines(dut.probes),
        *stress_lines(dut.probes),
        *(off_lines() if dut.off_cap else []),
    ]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"shell rm -f {RECORD}",
        f"save {' '.join(kept_vectors(dut.probes, dut.off_cap))}",
        f"tran {STEP:g} {stop_time():.6g} 0 {MAX_STEP:g}",
        *control,
        f'echo "end" >> {RECORD}',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Post-processing
# ------------------------------------------------------------------------------

@dataclass
class Record:
    supply: float = math.nan
    samples: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)
    stresses: dict = field(default_factory=dict)
    off: tuple = ()


def finite(words, where):
    values = []
    for word in words:
        value = float(word)
        if not math.isfinite(value):
            raise MeasurementError(f"{where}: {word} is not a finite number")
        values.append(value)
    return values


def read_record(text):
    record = Record()
    for number, words, line in record_lines(text):
        where = f"line {number} of the record"
        try:
            if words[0] == "supply" and len(words) == 2:
                (record.supply,) = finite(words[1:], where)
                continue
            if words[0] == "sample" and len(words) == 3:
                index = int(float(words[1]))
                if index in record.samples:
                    raise MeasurementError(f"{where}: sample {index} appears twice")
                (record.samples[index],) = finite(words[2:], where)
                continue
            if words[0] == "track" and len(words) == 5 and words[1] in SIDES:
                record.tracks[words[1]] = tuple(finite(words[2:], where))
                continue
            if words[0] == "stress" and len(words) == 6 and words[1] in SIDES:
                values = finite(words[3:], where)
                if min(values) < 0:
                    raise MeasurementError(f"{where}: a largest magnitude cannot be negative: {line!r}")
                record.stresses[(words[1], words[2])] = tuple(values)
                continue
            if words[0] == "off" and len(words) == 3:
                record.off = tuple(finite(words[1:], where))
                continue
        except ValueError as error:
            if isinstance(error, MeasurementError):
                raise
        raise MeasurementError(f"{where} is not understood: {line!r}")
    return record


def held(record):
    """Every held sample in order, after checking that none is missing."""
    total = samples_total()
    missing = [index for index in range(total) if index not in record.samples]
    if missing:
        raise MeasurementError(f"the record holds {len(record.samples)} of {total} samples; "
                               f"first missing: {missing[0]}")
    extra = sorted(set(record.samples) - set(range(total)))
    if extra:
        raise MeasurementError(f"the record holds sample {extra[0]}, past the {total} of the bench")
    return [record.samples[index] for index in range(total)]


def sndr_db(values, cycles=CYCLES):
    """SNDR of a coherently sampled tone: the tone's bin against every other
    bin but DC, over the positive half of the spectrum."""
    count = len(values)
    if count < 8 or count % 2:
        raise MeasurementError(f"an FFT of {count} samples is too short or odd")
    if not 0 < cycles < count // 2:
        raise MeasurementError(f"{cycles} cycles in {count} samples is no tone below Nyquist")
    power = []
    for bin_index in range(count // 2 + 1):
        total = sum(value * cmath.exp(-2j * math.pi * bin_index * index / count)
                    for index, value in enumerate(values))
        power.append(abs(total) ** 2)
    signal = power[cycles]
    rest = sum(power[1:]) - signal
    if signal <= 0:
        raise MeasurementError("the tone's bin is empty")
    if rest <= 0:
        raise MeasurementError("the spectrum holds nothing but the tone, which no simulation gives")
    return 10 * math.log10(signal / rest)


def tau_ns(record):
    """Largest tracking time constant of the sides, in ns."""
    worst = None
    for side in SIDES:
        if side not in record.tracks:
            raise MeasurementError(f"the record holds no tracking step for side {side}")
        start_error, t_high, t_low = record.tracks[side]
        if start_error <= ERROR_HIGH:
            raise MeasurementError(f"side {side} starts its boosted step {start_error * 1e3:.3g} mV short, "
                                   f"under the {ERROR_HIGH * 1e3:g} mV that the fit needs")
        if not t_low > t_high:
            raise MeasurementError(f"side {side}: the error reaches {ERROR_LOW * 1e3:g} mV at {t_low:.6g} s, "
                                   f"not after {ERROR_HIGH * 1e3:g} mV at {t_high:.6g} s")
        tau = (t_low - t_high) / math.log(ERROR_HIGH / ERROR_LOW) * 1e9
        worst = tau if worst is None else max(worst, tau)
    return worst


def settle_lsb(values):
    return max(abs(values[step] - values[repeat]) for step, repeat in SETTLES) / LSB


def stress(record):
    """(side, device, vgs, vgd, vds) of every device, and the largest value."""
    rows = []
    for side in SIDES:
        for device in DEVICES:
            key = (side, device.name)
            if key not in record.stresses:
                raise MeasurementError(f"the record holds no voltages of the {device.name} device on side {side}")
            rows.append((side, device.name, *record.stresses[key]))
    known = {(side, device.name) for side in SIDES for device in DEVICES}
    unknown = sorted(set(record.stresses) - known)
    if unknown:
        raise MeasurementError(f"the record holds voltages of an unknown device: {unknown[0]}")
    return rows, max(max(row[2:]) for row in rows)


def off_ff(record):
    current, slope = record.off
    if slope <= 0:
        raise MeasurementError(f"the off-capacitance ramp of {slope} V/s does not rise")
    capacitance = current / slope * 1e15
    if capacitance <= 0:
        raise MeasurementError(f"the off-state capacitance reads {capacitance:.4g} fF, which is not a capacitance")
    return capacitance


def report(text):
    record = read_record(text)
    if not record.supply > 0:
        raise MeasurementError("the record gives no supply")
    values = held(record)
    rows, worst = stress(record)
    lines = [f"* {side} {name:<14} vgs {vgs:.4f}  vgd {vgd:.4f}  vds {vds:.4f}" for side, name, vgs, vgd, vds in rows]
    lines += [
        f"sndr_db = {sndr_db(values[len(LEVELS) + WARM:]):.4g}",
        f"settle_lsb = {settle_lsb(values):.4g}",
        f"tau_ns = {tau_ns(record):.4g}",
        f"stress_v = {worst:.4f}",
        f"stress_margin_v = {record.supply - worst:.4f}",
    ]
    if record.off:
        lines.append(f"off_ff = {off_ff(record):.4g}")
    return "\n".join(lines)



# ------------------------------------------------------------------------------
# Hold state
# ------------------------------------------------------------------------------

HOLD_RECORD = "sampler_hold.txt"
HOLD_LEVELS = (VCM - AMPLITUDE, VCM, VCM + AMPLITUDE)
STARTS      = ("free", "on")

# A gate above this level counts as a switch left on. The hold state puts G
# at CB, which sits at AVSS.
GATE_ON = 0.2


def hold_deck(kit, sizes, cell=None):
    """Operating point with TRACK and BOOST low: one copy of the cell at each
    input level without a nodeset, and one started from the switch-on state."""
    if cell is None:
        if len(sizes) != 1:
            raise ValueError(f"the hold bench drives one size, not {len(sizes)}")
        cell = sizes[0]["cell"]
    written = f"sizes/{kit.NAME}/sampler.toml" if sizes else "its harness"
    lines = [
        "sampler hold bench: operating point of the sampler with its controls low",
        f"* written by raptil.benches.sampler from {written}",
        "",
        "* supply and controls",
        "VAVDD avdd 0 dc {vdd}",
        "VTRACK track 0 dc 0",
        "VBOOST boost 0 dc 0",
    ]
    nodesets, gates = [], []
    for level_index, level in enumerate(HOLD_LEVELS):
        lines += ["", f"* input at {level:g} V", f"VIN{level_index} in{level_index} 0 dc {level:g}"]
        for start in STARTS:
            name = f"x{start}{level_index}"
            lines += [f"{name.upper()} in{level_index} out_{start}{level_index} track boost avdd 0 {cell}",
                      f"R{name[1:].upper()} out_{start}{level_index} in{level_index} 1e9"]
            gates.append((start, level, f"{name}.x0.g"))
            if start == "on":
                nodesets += [f"v({name}.x0.g)={{vdd}}", f"v({name}.x0.ct)={{vdd}}",
                             f"v({name}.x0.n)=0", f"v({name}.x0.cb)=0"]
    lines += ["", "* switch-on state as the start of the second copy", ".nodeset " + " ".join(nodesets)]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"shell rm -f {HOLD_RECORD}",
        "op",
        "let supply = v(avdd)",
        "let current = -i(vavdd)",
        f'echo "supply $&supply $&current" >> {HOLD_RECORD}',
    ]
    for start, level, node in gates:
        lines += [f"let gate = v({node})", f'echo "gate {start} {level:g} $&gate" >> {HOLD_RECORD}']
    lines += [f'echo "end" >> {HOLD_RECORD}', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def hold_report(text):
    supply = current = None
    found = {}
    for number, words, line in record_lines(text):
        where = f"line {number} of the record"
        try:
            if words[0] == "supply" and len(words) == 3:
                supply, current = finite(words[1:], where)
                continue
            if words[0] == "gate" and len(words) == 4 and words[1] in STARTS:
                key = (words[1], float(words[2]))
                if key in found:
                    raise MeasurementError(f"{where}: the gate from {key[0]} at {key[1]:g} V appears twice")
                (found[key],) = finite(words[3:], where)
                continue
        except ValueError as error:
            if isinstance(error, MeasurementError):
                raise
        raise MeasurementError(f"{where} is not understood: {line!r}")
    if not supply or supply <= 0:
        raise MeasurementError("the record gives no supply")
    expected = {(start, float(f"{level:g}")) for start in STARTS for level in HOLD_LEVELS}
    missing = sorted(expected - set(found))
    if missing:
        raise MeasurementError(f"the record holds no gate from {missing[0][0]} at {missing[0][1]:g} V")
    extra = sorted(set(found) - expected)
    if extra:
        raise MeasurementError(f"the record holds a gate from {extra[0][0]} at {extra[0][1]:g} V, "
                               "which the bench does not set")
    lines = [f"* gate from {start:<4} at {level:.2f} V: {value:.4f} V"
             for (start, level), value in sorted(found.items())]
    lines += [
        f"hold_gate_v = {max(found.values()):.4f}",
        f"hold_supply_na = {current * 1e9:.6g}",
        f"switch_on_count = {sum(value > GATE_ON for value in found.values())}",
    ]
    return "\n".join(lines)

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

USAGE = ("usage: python3 -m raptil.benches.sampler deck [KIT] | post [RECORD] | hold-deck [KIT] | "
         "hold-post [RECORD]")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    writers = {"deck": ("sampler_cell", deck), "hold-deck": ("sampler_hold", hold_deck)}
    if argv[:1] and argv[0] in writers:
        from raptil.kits import get_kit
        from raptil.sizes import ROOT, load_sizes

        name, writer = writers[argv[0]]
        kit = get_kit(argv[1] if len(argv) > 1 else "sky130")
        folder = ROOT / "build" / kit.NAME / "benches"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{name}.sp"
        path.write_text(writer(kit, load_sizes(kit.NAME, "sampler")))
        print(f"bench {name}: {path}")
        return 0
    if argv[:1] == ["post"]:
        return post("sampler", RECORD, argv[1:], report)
    if argv[:1] == ["hold-post"]:
        return post("sampler_hold", HOLD_RECORD, argv[1:], hold_report)
    print(USAGE, file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
