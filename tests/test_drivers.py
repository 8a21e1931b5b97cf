# ------------------------------------------------------------------------------
# test_drivers.py   Driver strip: table, layout pins and schematic
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from raptil.blocks import drivers
from raptil.kits import get_kit
from raptil.sizes import SizeTableError, table_path
from tests.conftest import pin_labels

KIT = get_kit("sky130")
TABLE = drivers.load_table(KIT)
TEXT = table_path("sky130", "drivers").read_text()
XSCHEM = Path(__file__).resolve().parent.parent / "xschem" / "sky130"

GROUPS = ["60A", "60B", "32A", "32B", "16", "8", "5", "3", "2", "1"]
GATES = [net for side in drivers.SIDES for name in GROUPS for net in drivers.gate_pair(side, name)]
SELECTS = [drivers.select_net(side, name) for side in drivers.SIDES for name in GROUPS]


@pytest.fixture(scope="module")
def block():
    layout = kdb.Layout()
    layout.dbu = KIT.DBU
    targets, _ = drivers.gate_targets(KIT)
    return layout, drivers.build(layout, KIT, TABLE, targets), targets


def write(tmp_path, text):
    path = tmp_path / "drivers.toml"
    path.write_text(text)
    return path


def edited(old, new):
    assert TEXT.count(old) == 1
    return TEXT.replace(old, new)


def inverters(text):
    """(input net, output net) of each inverter of the schematic, by
    instance, from the labels next to it."""
    instances = re.findall(r"^C \{inverter\.sym\} \S+ \S+ 0 0 \{name=(X\d+) ", text, re.MULTILINE)
    labels = dict(re.findall(r"^C \{lab_pin\.sym\} .*\{name=(l\d+_\d+) .*lab=(\S+)\}$", text, re.MULTILINE))
    return {name: (labels[f"l{name[1:]}_0"], labels[f"l{name[1:]}_20"]) for name in instances}


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def test_project_table():
    assert list(TABLE["groups"]) == GROUPS
    assert all(gp.startswith("gp_") and gn.startswith("gn_") for gp, gn in TABLE["groups"].values())
    assert drivers.ports(TABLE)[:20] == SELECTS
    assert sorted(drivers.ports(TABLE)[20:60]) == sorted(GATES)


@pytest.mark.parametrize("text, match", [
    (edited('\n1   = ["gp_small", "gn_small"]', ""), "names"),
    (edited('\n1   = ["gp_small", "gn_small"]', '\n1   = ["gp_tiny", "gn_small"]'), "group 1 needs"),
    (edited('\n1   = ["gp_small", "gn_small"]', '\n1   = ["gn_small", "gp_small"]'), "group 1 needs"),
    (re.sub(r"\[control_second\]\n(?:\w+\s*=.*\n)+", "", TEXT), "control_second"),
])
def test_bad_tables_fail(tmp_path, text, match):
    assert text != TEXT
    with pytest.raises(SizeTableError, match=match):
        drivers.load_table(KIT, write(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(SizeTableError, match="not found"):
        drivers.load_table(KIT, tmp_path / "absent.toml")


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def test_cell_and_ports(block):
    layout, built, _ = block
    assert built.cell.name == "sar_drivers"
    assert set(drivers.ports(TABLE)) <= set(built.pins)

    labels = {}
    for metal in ("met3", "met4"):
        labels.update(pin_labels(layout, built.cell, KIT, metal))
    assert set(drivers.ports(TABLE)) <= set(labels)


def test_gate_pins_meet_the_array(block):
    layout, built, targets = block
    top = built.cell.dbbox().top
    assert set(GATES) <= set(targets)
    for net in GATES:
        metal, x1, _, x2, y2 = built.pins[net]
        assert metal == "met4"
        assert abs((x1 + x2) / 2 - targets[net]) < 0.001, net
        assert abs(y2 - top) < 0.001, net

    # labels as drawn, not only the pins returned
    labels = pin_labels(layout, built.cell, KIT, "met4")
    for net in GATES:
        assert abs(labels[net].x * layout.dbu - targets[net]) < 0.001, net


def test_select_pins_on_the_bottom_edge(block):
    _, built, _ = block
    bottom = built.cell.dbbox().bottom
    for net in SELECTS:
        assert abs(built.pins[net][2] - bottom) < 0.001, net


# ------------------------------------------------------------------------------
# Schematic and symbol
# ------------------------------------------------------------------------------

def test_committed_schematic_is_generated():
    assert (XSCHEM / "sar_drivers.sch").read_text() == drivers.schematic(KIT)


def test_committed_symbol_is_generated():
    assert (XSCHEM / "sar_drivers.sym").read_text() == drivers.symbol(KIT)


def test_schematic_inverters():
    stages = inverters(drivers.schematic(KIT))
    assert len(stages) == 44

    driven = {}
    for net_in, net_out in stages.values():
        driven.setdefault(net_out, []).append(net_in)
    for side in drivers.SIDES:
        for name in GROUPS:
            for net in drivers.gate_pair(side, name):
                assert driven[net] == [drivers.select_net(side, name)], net
    for name in drivers.CONTROLS:
        assert driven[drivers.control_output(name)] == [f"{name.lower()}_b"]
        assert driven[f"{name.lower()}_b"] == [name]
