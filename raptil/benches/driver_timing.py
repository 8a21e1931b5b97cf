# ------------------------------------------------------------------------------
# driver_timing.py   Switch-gate delays of sar_drivers on the array
# ------------------------------------------------------------------------------
# Every select and both sampler controls rise and fall once, with the
# bridges' 20 ps edges, into the extracted strip driving the extracted
# array's switch gates. The array's plates follow, so each gate sees its
# switch's whole load, Miller charge included.

import sys

from raptil.analysis.capacitance import MeasurementError
from raptil.analysis.edges import edge_delays, overlap, slowest
from raptil.analysis.loop import read_tran
from raptil.analysis.records import record_lines
from raptil.benches import check_pins, folder_post, read_records
from raptil.blocks import cdac, drivers

RECORD   = "driver_timing.txt"
WAVES    = "driver_timing_waves.txt"
VREFP    = 1.0          # V
VCM      = 0.9          # V
RISE     = 0.3e-9       # s, select edges
FALL     = 1.8e-9
EDGE     = 20e-12
STOP     = 3.3e-9
STEP     = 2e-12
LIMIT_PS = 150

# A leg counts as conducting once its gate is 0.3 V past the rail that holds
# it off, below any threshold of the kit's 1.8 V devices at any corner.
ON_MARGIN = 0.3


def group_names(kit=None):
    if kit is None:
        from raptil.kits import get_kit
        kit = get_kit("sky130")
    return [group.name for group in cdac.load_table(kit).groups]


def select_nets(groups):
    return {drivers.select_net(side, name): (side, name) for side in drivers.SIDES for name in groups}


def gate_nets(groups):
    return [net for side in drivers.SIDES for name in groups for net in drivers.gate_pair(side, name)]


def array_nets(cdac_ports, groups, inputs):
    """Nets of sar_cdac behind the strip as sar_slice wires them: every gate
    pin and sampler control on the strip's output of that name, the inputs
    on the given nets and each bottom plate on a net of its own."""
    nets = {net: net.lower() for net in gate_nets(groups)}
    nets.update({name: drivers.control_output(name).lower() for name in drivers.CONTROLS})
    nets.update({"TOPP": "topp", "TOPN": "topn", "VINP": inputs[0], "VINN": inputs[1], "AVDD": "avdd",
                 "VREFP": "vrefp", "AVSS": "0"})
    for port in cdac_ports:
        if port.startswith(("BP", "BN")):
            nets[port] = f"plate_{port.lower()}"
    check_pins("sar_cdac", cdac_ports, nets)
    return nets


def deck(kit, driver_ports, cdac_ports):
    groups = group_names(kit)
    selects = select_nets(groups)
    gates = gate_nets(groups)
    controls = {name: drivers.control_output(name) for name in drivers.CONTROLS}

    driver_nets = {net: net.lower() for net in list(selects) + gates + list(drivers.CONTROLS)}
    driver_nets.update({net: net.lower() for net in controls.values()})
    driver_nets.update({"DVDD": "dvdd", "DVSS": "0"})
    check_pins("sar_drivers", driver_ports, driver_nets)
    cdac_nets = array_nets(cdac_ports, groups, ("vcm", "vcm"))

    pulse = f"pulse(0 {{vdd}} {RISE:g} {EDGE:g} {EDGE:g} {FALL - RISE - EDGE:g} 100n)"
    lines = [
        "driver_timing bench: switch-gate delays of sar_drivers on the extracted array",
        "* written by raptil.build from the pins of the sar_drivers and sar_cdac schematics",
        "",
        "VDVDD  dvdd 0 dc {vdd}",
        "VAVDD  avdd 0 dc {vdd}",
        f"VVREFP vrefp 0 dc {VREFP}",
        f"VVCM   vcm 0 dc {VCM}",
        "RDCP   topp vcm 1e9",
        "RDCN   topn vcm 1e9",
        "",
        "* selects and sampler controls",
        *[f"V{net} {net.lower()} 0 {pulse}" for net in list(selects) + list(drivers.CONTROLS)],
        "",
        f"XDRV {' '.join(driver_nets[port] for port in driver_ports)} sar_drivers",
        f"XCDAC {' '.join(cdac_nets[port] for port in cdac_ports)} sar_cdac",
        "",
    ]
    vectors = [f"v({net.lower()})" for net in list(selects) + gates + list(drivers.CONTROLS) + list(controls.values())]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"shell rm -f {RECORD} {WAVES}",
        f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
        f"wrdata {WAVES} {' '.join(vectors)}",
        "let supply = vecmax(v(dvdd))",
        f'echo "vdd $&supply" > {RECORD}',
        f'echo "end" >> {RECORD}',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Post-processing
# ------------------------------------------------------------------------------

def read_supply(text):
    found = None
    for number, words, line in record_lines(text):
        if words[0] == "vdd" and len(words) == 2:
            try:
                found = float(words[1])
            except ValueError as error:
                raise MeasurementError(f"line {number} holds no supply voltage: {line!r}") from error
            continue
        raise MeasurementError(f"line {number} of the record is not understood: {line!r}")
    if found is None or not found > 0:
        raise MeasurementError("the record gives no supply voltage")
    return found


def measure(waves_text, vdd, groups):
    """Delays of every gate and control by output net, and the overlap of
    the two legs by group."""
    selects = select_nets(groups)
    gate_pairs = {(side, name): drivers.gate_pair(side, name) for side, name in selects.values()}
    controls = {name: drivers.control_output(name) for name in drivers.CONTROLS}
    names = [f"v({net.lower()})" for net in list(selects) + [net for pair in gate_pairs.values() for net in pair]
             + list(controls) + list(controls.values())]
    time, vectors = read_tran(waves_text, names)
    level = vdd / 2

    gates, overlaps = {}, {}
    for select, key in selects.items():
        source = vectors[f"v({select.lower()})"]
        for net in gate_pairs[key]:
            gates[net] = edge_delays(time, source, vectors[f"v({net.lower()})"], level, True, net)
        gate_p, gate_n = (vectors[f"v({net.lower()})"] for net in gate_pairs[key])
        overlaps[select] = overlap(time, gate_p, gate_n, VREFP - ON_MARGIN, ON_MARGIN)
    control_delays = {net: edge_delays(time, vectors[f"v({name.lower()})"], vectors[f"v({net.lower()})"],
                                       level, False, net) for name, net in controls.items()}
    return gates, control_delays, overlaps


def report(folder, groups=None):
    record, waves = read_records(folder, (RECORD, WAVES))
    vdd = read_supply(record)
    gates, controls, overlaps = measure(waves, vdd, groups or group_names())
    if len(gates) != 40:
        raise MeasurementError(f"{len(gates)} switch gates were measured, not 40")
    gate_name, gate_delay = slowest(gates)
    control_name, control_delay = slowest(controls)
    worst_overlap = max(overlaps, key=lambda name: overlaps[name])
    rising = max(delay for edges in gates.values() for sense, delay in edges if sense > 0)
    falling = max(delay for edges in gates.values() for sense, delay in edges if sense < 0)
    return "\n".join([
        f"* slowest gate {gate_name}; slowest after a rising select {rising * 1e12:.1f} ps, "
        f"after a falling one {falling * 1e12:.1f} ps; limit {LIMIT_PS} ps",
        f"* slowest sampler control {control_name}",
        f"* longest overlap of the two legs: {worst_overlap}, with legs on {ON_MARGIN} V past their rails",
        f"driver_delay_ps = {gate_delay * 1e12:.6g}",
        f"control_delay_ps = {control_delay * 1e12:.6g}",
        f"driver_overlap_ps = {overlaps[worst_overlap] * 1e12:.6g}",
    ])


def main(argv=None):
    return folder_post("driver_timing", report, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
