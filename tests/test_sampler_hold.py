# ------------------------------------------------------------------------------
# test_sampler_hold.py   Sampler hold bench: deck and post-processing
# ------------------------------------------------------------------------------

import pytest

from raptil.analysis.capacitance import MeasurementError
from raptil.benches import sampler as bench
from raptil.sizes import load_sizes
from tests.conftest import printed, run_deck

SIZES = load_sizes("sky130", "sampler")


def record(gates=None, supply="1.8 2.5e-09", end=True):
    """A stand-in record. gates maps (start, level) to a gate voltage, and
    every other copy reads 0 V."""
    gates = gates or {}
    lines = [f"supply {supply}"] if supply else []
    for level in bench.HOLD_LEVELS:
        for start in bench.STARTS:
            lines.append(f"gate {start} {level:g} {gates.get((start, level), 0.0)!r}")
    if end:
        lines.append("end")
    return "\n".join(lines) + "\n"


def figures(text):
    return printed(bench.hold_report(text))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_of_the_project_size(sky130):
    lines = bench.hold_deck(sky130, SIZES).splitlines()
    assert lines[0].startswith("sampler hold bench")
    assert "set num_threads=1" in lines and "op" in lines
    assert "VTRACK track 0 dc 0" in lines and "VBOOST boost 0 dc 0" in lines
    copies = [line for line in lines if line.startswith("X")]
    assert len(copies) == len(bench.HOLD_LEVELS) * len(bench.STARTS)
    assert all(line.endswith(" track boost avdd 0 sampler_2p0") for line in copies)
    (nodeset,) = [line for line in lines if line.startswith(".nodeset")]
    assert "v(xon2.x0.g)={vdd}" in nodeset and "v(xon2.x0.n)=0" in nodeset
    assert "xfree" not in nodeset
    assert not any(line.lower().startswith((".include", ".lib", ".model")) for line in lines)
    assert sum(line.startswith('echo "gate ') for line in lines) == len(copies)


def test_deck_needs_one_size(sky130):
    with pytest.raises(ValueError, match="one size, not 2"):
        bench.hold_deck(sky130, SIZES * 2)


# ------------------------------------------------------------------------------
# Post-processing
# ------------------------------------------------------------------------------

def test_hold_state_everywhere():
    found = figures(record())
    assert found["switch_on_count"] == 0
    assert found["hold_gate_v"] == 0
    assert found["hold_supply_na"] == pytest.approx(2.5)


@pytest.mark.parametrize("gate, count", [(bench.GATE_ON + 0.001, 1), (bench.GATE_ON - 0.001, 0)])
def test_gate_just_either_side_of_the_limit(gate, count):
    found = figures(record({("on", bench.HOLD_LEVELS[1]): gate}))
    assert found["switch_on_count"] == count


@pytest.mark.parametrize("first, second", [(1.4, 0.9), (0.9, 1.4)])
def test_largest_gate_in_either_order(first, second):
    low, high = bench.HOLD_LEVELS[0], bench.HOLD_LEVELS[2]
    found = figures(record({("free", low): first, ("on", high): second}))
    assert found["hold_gate_v"] == pytest.approx(1.4)
    assert found["switch_on_count"] == 2


@pytest.mark.parametrize("text, message", [
    (record(end=False), "no end line"),
    (record(supply=""), "gives no supply"),
    (record(supply="1.8"), "not understood"),
    (record(supply="1.8 nan"), "not a finite number"),
    (record().replace("gate on 0.9 ", "gate off 0.9 "), "not understood"),
    (record().replace("gate on 0.9 0.0", "gate on 0.9 x"), "not understood"),
    (record().replace("gate on 0.9 0.0\n", ""), "no gate from on at 0.9 V"),
    (record().replace("gate on 0.9 ", "gate on 0.43 "), "appears twice"),
    (record().replace("end\n", "gate on 1.2 0.0\nend\n"), "does not set"),
])
def test_broken_records_fail(text, message):
    with pytest.raises(MeasurementError, match=message):
        bench.hold_report(text)


def test_main_reads_the_record(tmp_path, capsys):
    path = tmp_path / bench.HOLD_RECORD
    path.write_text(record({("on", bench.HOLD_LEVELS[2]): 1.5}))
    assert bench.main(["hold-post", str(path)]) == 0
    assert "switch_on_count = 1" in capsys.readouterr().out
    assert bench.main(["hold-post", str(tmp_path / "absent.txt")]) == 1
    assert "wrote no record" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Deck run on a stand-in
# ------------------------------------------------------------------------------

def test_stand_in_with_its_gate_held_high(sky130, cases, tmp_path):
    run_deck(tmp_path, bench.hold_deck(sky130, [{"cell": "sampler_stand_in"}]), [cases / "sampler_stand_in.spice"])

    found = figures((tmp_path / bench.HOLD_RECORD).read_text())
    assert found["hold_gate_v"] == pytest.approx(2.5)
    assert found["switch_on_count"] == len(bench.HOLD_LEVELS) * len(bench.STARTS)
