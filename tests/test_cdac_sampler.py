# ------------------------------------------------------------------------------
# test_cdac_sampler.py   Sampler bench harness on the capacitor DAC block
# ------------------------------------------------------------------------------

import pytest

from raptil.analysis.sar import read_steps
from raptil.benches import cdac_sampler
from raptil.blocks import cdac
from raptil.kits import get_kit

KIT = get_kit("sky130")
PORTS = cdac.ports(cdac.load_table(KIT))


def test_every_block_pin_has_a_bench_net():
    harness = cdac_sampler.harness(PORTS)
    instance = next(line for line in harness.lines if line.startswith("XDUT"))
    assert len(instance.split()) == len(PORTS) + 2


def test_switches_hold_the_reset_levels():
    nets = cdac_sampler.gate_nets(read_steps())
    # 60a resets to VREFP through its PMOS, 60b to VREFN through its NMOS
    assert (nets["P60A_GP"], nets["P60A_GN"]) == ("0", "0")
    assert (nets["N60B_GP"], nets["N60B_GN"]) == ("avdd", "avdd")
    assert (nets["N1_GP"], nets["N1_GN"]) == ("0", "0")


def test_probes_reach_the_sampler_instances():
    harness = cdac_sampler.harness(PORTS)
    assert harness.probes["p"]["OUT"] == "out_p"
    assert harness.probes["n"]["G"] == "xdut.xsampn.g"


def test_unknown_pin_fails():
    with pytest.raises(ValueError, match="MYSTERY"):
        cdac_sampler.harness(PORTS + ["MYSTERY"])


def test_block_without_inputs_fails():
    with pytest.raises(ValueError, match="VINN"):
        cdac_sampler.harness([port for port in PORTS if port != "VINN"])
