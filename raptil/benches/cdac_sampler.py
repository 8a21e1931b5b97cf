# ------------------------------------------------------------------------------
# cdac_sampler.py   Sampler bench on the capacitor DAC block
# ------------------------------------------------------------------------------
# The sampler bench drives sar_cdac whole: its samplers track into the real
# arrays, whose bottom plates the block's own switches hold at their reset
# levels, and the comparator's input budget loads each top plate.

from raptil.analysis.sar import read_steps
from raptil.benches import sampler as bench
from raptil.benches.cdac_weights import COMPARATOR_F, VREFP, plate_pins
from raptil.primitives import sampler

# Sampler instances of the sar_cdac schematic, by bench side
INSTANCES = {"p": "xsampp", "n": "xsampn"}
TOPS = {"p": "TOPP", "n": "TOPN"}
INPUTS = {"p": "VINP", "n": "VINN"}


def gate_nets(steps):
    """Bench net of every switch gate for the reset state: a group at VREFP
    has its PMOS on (GP low) and its NMOS off (GN low), a group at VREFN
    the other way round."""
    nets = {}
    for side, group in steps.nets:
        name = f"{side}{group.upper()}"
        at_vrefp = steps.at_vrefp_in_reset(group)
        nets[f"{name}_GP"] = "0" if at_vrefp else "avdd"
        nets[f"{name}_GN"] = "0" if at_vrefp else "avdd"
    return nets


def harness(ports, steps=None):
    steps = steps or read_steps()
    controls = {name: net for name, net in bench.BENCH_NETS.items()}
    nets = {
        **gate_nets(steps),
        **{pin: pin.lower() for pin in plate_pins(steps)},
        **{TOPS[side]: f"out_{side}" for side in bench.SIDES},
        **{INPUTS[side]: f"in_{side}" for side in bench.SIDES},
        **controls,
        "VREFP": "vrefp",
    }
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ValueError(f"sar_cdac pins {' '.join(missing)} have no net in the sampler bench")
    absent = [pin for pin in list(TOPS.values()) + list(INPUTS.values()) if pin not in ports]
    if absent:
        raise ValueError(f"sar_cdac lacks the pins {' '.join(absent)}")

    lines = [
        f"VVREFP vrefp 0 dc {{{VREFP} + 0}}",
        f"XDUT {' '.join(nets[port] for port in ports)} sar_cdac",
    ]
    probes = {}
    for side in bench.SIDES:
        lines.append(f"CCMP{side.upper()} out_{side} 0 {COMPARATOR_F:.6g}")
        outer = {**controls, "IN": f"in_{side}", "OUT": f"out_{side}"}
        inner = {net: f"xdut.{INSTANCES[side]}.{net.lower()}" for net in sampler.INNER_NETS}
        probes[side] = {**outer, **inner}
    return bench.Harness(lines, probes)


def deck(kit, ports):
    return bench.deck(kit, [], dut=harness(ports))
