# ------------------------------------------------------------------------------
# comparator_noise.py   Transient noise bench of sar_comparator
# ------------------------------------------------------------------------------
# ngspice has no device noise in a transient, and a StrongARM has no DC state
# that carries its integration current. The bench therefore reads each noisy
# device's terminal voltages at mid-integration from a noiseless transient,
# biases a one-finger copy of the device there, takes its drain-current
# density from .noise, and puts a trnoise current source of that density
# across every finger of the device in a copy of the extracted netlist.

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from raptil.analysis.capacitance import MeasurementError
from raptil.analysis.comparator import (check_bias, probit_fit, read_noise_record, trnoise_amplitude)
from raptil.benches import post
from raptil.benches.cdac_weights import subckt_ports
from raptil.benches.comparator_offset import BENCH_NETS, CELL, DELAY, EDGE, OUTPUT_F, PERIOD, READ, VCM, bisect

NOISY  = "sar_comparator_noisy"
DECK   = "comparator_noise.sp"
RECORD = "comparator_noise.txt"

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------
# Clock, common mode and output load are the offset bench's.

SPAN      = 5e-3         # V, threshold search either side of zero
HALVINGS  = 12
STEP      = 50e-12       # s, trnoise sample spacing, 10 GHz bandwidth
FREQUENCY = 500e6        # Hz, where the .noise density is read
FLOOR     = 0.1e-6       # A a finger, below which a device is called off
DECISIONS = 250          # a level
LEVELS    = (-0.9e-3, -0.3e-3, 0.3e-3, 0.9e-3)   # V about the threshold
CALIBRATION_SIGMA = 0.6e-3                      # V, differential


@dataclass(frozen=True)
class Group:
    """Devices that carry the integration current, picked from the extracted
    netlist by model, gate and the pair of nets on drain and source. The
    fixture biases one finger at the terminal nets measured in the DUT."""
    name:    str
    model:   str
    gates:   tuple
    channel: tuple      # unordered pairs of drain and source nets
    drain:   str        # fixture's nets, as inner nets of the DUT
    gate:    str
    source:  str
    body:    str


GROUPS = (
    Group("input", "sky130_fd_pr__nfet_01v8", ("INP", "INN"), (("dn", "tail"), ("dp", "tail")),
          "dn", "inp", "tail", "0"),
    Group("latch", "sky130_fd_pr__nfet_01v8", ("sp", "sn"), (("sn", "dn"), ("sp", "dp")),
          "sn", "sp", "dn", "0"),
    Group("tail", "sky130_fd_pr__nfet_01v8", ("CLK",), (("tail", "AVSS"),),
          "tail", "clk", "0", "0"),
)

# Devices left without a source: the PMOS latch and the precharge switches
# are off during integration, and the SR latch acts after the decision.


# ------------------------------------------------------------------------------
# Netlist with noise sources
# ------------------------------------------------------------------------------

@dataclass
class Finger:
    group: Group
    drain: str
    source: str
    w: float
    l: float


def base_net(net):
    """A net's name without the piece suffix that rc extraction adds."""
    return net.split("__")[0]


def device_lines(text, cell):
    """Device lines of CELL's subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        words = raw.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif words[0][0].upper() in "XM":
            lines.append(raw)
    return lines


def parameter(words, name):
    for word in words:
        if word.lower().startswith(name + "="):
            return float(re.sub(r"[a-zA-Z]+$", "", word.split("=", 1)[1]))
    raise MeasurementError(f"device line without {name}: {' '.join(words)}")


def fingers(text, cell=CELL):
    """Every finger of every noisy group in the extracted netlist, one kit
    device a finger. A group with no finger stops the bench."""
    found = []
    for line in device_lines(text, cell):
        words = line.split()
        model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
        if model is None or len(words) < 6:
            continue
        drain, gate, source = (base_net(net) for net in words[1:4])
        for group in GROUPS:
            if model != group.model or gate not in group.gates:
                continue
            if {drain, source} not in [set(pair) for pair in group.channel]:
                continue
            multiple = parameter(words, "m") if any(w.lower().startswith("m=") for w in words) else 1
            if multiple != 1:
                raise MeasurementError(f"{words[0]} has m={multiple:g}; the bench gives each finger its own source")
            found.append(Finger(group, words[1], words[3], parameter(words, "w"), parameter(words, "l")))
    for group in GROUPS:
        sizes = {(finger.w, finger.l) for finger in found if finger.group is group}
        if not sizes:
            raise MeasurementError(f"no device of the {group.name} group in the {cell} netlist")
        if len(sizes) > 1:
            raise MeasurementError(f"the {group.name} group mixes finger sizes {sorted(sizes)}")
    return found


def noisy_netlist(text, found, cell=CELL):
    """The netlist with CELL renamed and a trnoise current source across
    every finger that was found, its amplitude a parameter of its group."""
    sources = [f"INOISE{index} {finger.drain} {finger.source} "
               f"dc 0 trnoise({{na_{finger.group.name}}} {STEP:g} 0 0)"
               for index, finger in enumerate(found)]
    out, inside = [], False
    for raw in text.splitlines():
        words = raw.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            raw = raw.replace(f" {cell}", f" {NOISY}", 1)
        elif words and words[0].lower() == ".ends" and inside:
            out += sources
            inside = False
        out.append(raw)
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(header, netlist, ports, vdd, found, calibrate=False):
    """One run: a noiseless transient that finds the threshold and the
    mid-integration bias, the fixtures' .noise, then the noisy transient
    over four levels about the threshold. With calibrate, the device
    sources stay off and one held Gaussian source of known sigma drives INP
    instead, drawn anew each clock."""
    missing = [port for port in BENCH_NETS if port not in ports]
    if missing:
        raise MeasurementError(f"{CELL} lacks the pins {' '.join(missing)}")
    sizes = {finger.group.name: (finger.w, finger.l) for finger in found}
    search_stop = DELAY + READ + HALVINGS * PERIOD
    cycles = DECISIONS * len(LEVELS)
    level_pwl = ["0 {level0}"]
    for index in range(1, len(LEVELS)):
        at = DELAY + index * DECISIONS * PERIOD + PERIOD / 2 + 0.2e-9
        level_pwl.append(f"{at:.9g} {{level{index - 1}}} {at + EDGE:.9g} {{level{index}}}")
    change = DELAY + PERIOD / 2 + 0.2e-9
    lines = [
        "comparator_noise bench: transient noise of sar_comparator",
        f".include {header}",
        f".include {netlist}",
        f".param vdd={vdd:g}",
        ".param " + " ".join(f"na_{group.name}=0" for group in GROUPS),
        ".param " + " ".join(f"level{index}=0" for index in range(len(LEVELS))) + " calibration=0 threshold=0",
        "",
        f"XDUT {' '.join(BENCH_NETS[port] for port in ports)} {NOISY}",
        "VAVDD avdd 0 dc {vdd}",
        f"VCLK  clk 0 pulse(0 {{vdd}} {DELAY:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
        f"VINP  inp search_p dc {{{VCM:g} + threshold}}",
        f"VLEVP search_p held_p pwl({' '.join(level_pwl)})",
        f"VCALP held_p 0 dc 0 trrandom(2 {PERIOD:.9g} {change:.9g} {{calibration}} 0)",
        f"VINN  inn 0 dc {VCM:g}",
        f"COUTP outp 0 {OUTPUT_F:g}",
        f"COUTN outn 0 {OUTPUT_F:g}",
        "",
        "* one-finger fixtures",
    ]
    for group in GROUPS:
        w, l = sizes[group.name]
        name = group.name
        lines += [
            f"VFD_{name} fd_{name} 0 dc 0",
            f"VFG_{name} fg_{name} 0 dc 0 ac 1",
            f"VFS_{name} fs_{name} 0 dc 0",
            f"XF_{name} fd_{name} fg_{name} fs_{name} 0 {group.model} w={w:g} l={l:g} nf=1",
            f"HF_{name} fo_{name} 0 VFD_{name} 1",
        ]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"echo \"\" > {RECORD}",
        "",
        "* noiseless run: threshold search with a stop in each reset half",
        "let k = 0",
        f"let at = {DELAY + READ:.9g}",
        f"while k < {HALVINGS}",
        "  stop when time = $&at",
        f"  let at = at + {PERIOD:.9g}",
        "  let k = k + 1",
        "end",
        f"tran 5p {search_stop:.9g}",
        "let half = 0.5*v(avdd)[0]",
        f"let low = {-SPAN:g}",
        f"let high = {SPAN:g}",
        "let middle = 0",
        "let k = 0",
        f"while k < {HALVINGS}",
        *bisect(),
        f"  let drive = {VCM:g} + middle",
        "  alter vinp dc = $&drive",
        f"  if k < {HALVINGS}",
        "    resume",
        "  end",
        "end",
        "delete all",
        "let threshold = middle",
        f"echo \"threshold $&threshold\" >> {RECORD}",
        "alterparam threshold = $&threshold",
        "",
        "* mid-integration of the first decision, at zero input",
        "let common = 0.5*(v(xdut.sn) + v(xdut.sp))",
        "meas tran edge when v(clk)=$&half rise=1",
        "meas tran settled when common=$&half fall=1",
        "let middle_time = 0.5*(edge + settled)",
        f"echo \"integration $&edge $&settled\" >> {RECORD}",
        "set half = \"$&half\"",
    ]
    probes = sorted({net for group in GROUPS for net in (group.drain, group.gate, group.source)} - {"0"})
    for net in probes:
        node = f"v({net})" if net in BENCH_NETS.values() else f"v(xdut.{net})"
        lines += [f"meas tran bias_{net} find {node} at=$&middle_time", f"set bias_{net} = \"$&bias_{net}\""]
    for group in GROUPS:
        name = group.name
        bias = {net: ("0" if net == "0" else f"$bias_{net}") for net in (group.drain, group.gate, group.source)}
        lines += [
            "",
            f"* fixture of the {name} group",
            f"alter vfd_{name} dc = {bias[group.drain]}",
            f"alter vfg_{name} dc = {bias[group.gate]}",
            f"alter vfs_{name} dc = {bias[group.source]}",
            "op",
            f"let current = abs(i(vfd_{name}))",
            "set current = \"$&current\"",
            f"noise v(fo_{name}) vfg_{name} dec 1 {FREQUENCY:g} {FREQUENCY:g}",
            "let density = onoise_spectrum",
            f"let amplitude = density/sqrt({2 * STEP:g})",
            f"if $current < {FLOOR:g}",
            "  let amplitude = 0",
            "end",
            *(["let amplitude = 0"] if calibrate else []),
            f"echo \"device {name} $current $&density $&amplitude\" >> {RECORD}",
        ]
        if not calibrate:
            lines += [f"alterparam na_{name} = $&amplitude"]
    lines += ["", "* noisy run about the threshold"]
    for index, level in enumerate(LEVELS):
        lines += [f"alterparam level{index} = {level:g}"]
    if calibrate:
        lines += [f"alterparam calibration = {CALIBRATION_SIGMA:g}"]
    stop = DELAY + READ + cycles * PERIOD
    lines += [
        "reset",
        f"tran {PERIOD / 4:.9g} {stop:.9g}",
        "linearize v(outp)",
    ]
    for index, level in enumerate(LEVELS):
        lines += [
            "let ones = 0",
            "let k = 0",
            f"while k < {DECISIONS}",
            f"  let point = 4*({index * DECISIONS} + k) + 3",
            "  if v(outp)[point] > $half",
            "    let ones = ones + 1",
            "  end",
            "  let k = k + 1",
            "end",
            f"echo \"level {index} {level:g} $&ones {DECISIONS}\" >> {RECORD}",
        ]
    lines += [
        f"echo \"end\" >> {RECORD}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Post-processing
# ------------------------------------------------------------------------------

def report(text, calibrate=False):
    record = read_noise_record(text)
    lines = []
    for name, current, density in record.devices:
        if not calibrate:
            check_bias(name, current, FLOOR)
        applied = record.amplitudes.get(name)
        if applied is None:
            raise MeasurementError(f"the record gives no trnoise amplitude for {name}")
        expected = 0.0 if calibrate else trnoise_amplitude(density, STEP)
        if abs(applied - expected) > 1e-4 * max(expected, 1e-30):
            raise MeasurementError(f"{name}: the run applied trnoise {applied:.6g} A, sizing gives {expected:.6g} A")
        lines.append(f"* {name}: {current * 1e6:.4g} uA a finger at mid-integration, "
                     f"{density * 1e12:.4g} pA/rtHz, trnoise {applied * 1e9:.4g} nA every {STEP * 1e12:g} ps")
    mean, sigma = probit_fit(record.levels, record.ones, record.totals)
    counts = ", ".join(f"{ones}/{total} at {level * 1e3:+.2f} mV"
                       for level, ones, total in zip(record.levels, record.ones, record.totals))
    lines += [f"* threshold {record.threshold * 1e3:.4f} mV, decisions {counts}",
              f"* probit fit: mean {mean * 1e3:+.4f} mV about the threshold, sigma {sigma * 1e3:.4f} mV"]
    if calibrate:
        error = abs(sigma / CALIBRATION_SIGMA - 1) * 100
        lines += [f"* held Gaussian input of {CALIBRATION_SIGMA * 1e3:g} mV, device sources off",
                  f"calibration_error_pct = {error:.6g}"]
    else:
        lines.append(f"noise_mv = {sigma * 1e3:.6g}")
    return "\n".join(lines)


def header_path():
    header = os.environ.get("SIGNOFF_HEADER", "")
    if not header or not Path(header).is_file():
        raise MeasurementError(f"SIGNOFF_HEADER {header!r} is not a file")
    return header


def run(calibrate=False):
    """Command bench: size the sources on signoff's netlist of the cell, run
    the deck in the run folder and print the figures."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist_path = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    if not netlist_path.is_file():
        raise MeasurementError(f"SIGNOFF_NETLIST {str(netlist_path)!r} is not a file")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if vdd != vdd:
        raise MeasurementError("SIGNOFF_VDD is not set")
    text = netlist_path.read_text()
    found = fingers(text)
    ports = subckt_ports(text, CELL)
    (folder / "noisy.spice").write_text(noisy_netlist(text, found))
    (folder / DECK).write_text(deck(header_path(), "noisy.spice", ports, vdd, found, calibrate))
    (folder / RECORD).unlink(missing_ok=True)
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode}; see {folder / 'ngspice.log'}")
    record = folder / RECORD
    if not record.is_file():
        raise MeasurementError(f"{record}: the run wrote no record")
    return report(record.read_text(), calibrate)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] in (["run"], ["calibrate"]):
        try:
            print(run(calibrate=argv[0] == "calibrate"))
        except MeasurementError as error:
            print(f"comparator_noise: {error}", file=sys.stderr)
            return 1
        return 0
    if argv[:1] == ["post"]:
        return post("comparator_noise", RECORD, argv[1:], report)
    print("usage: python3 -m raptil.benches.comparator_noise run | calibrate | post [RECORD]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
