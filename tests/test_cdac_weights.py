# ------------------------------------------------------------------------------
# test_cdac_weights.py   Capacitor DAC weight deck and record
# ------------------------------------------------------------------------------

import pytest

from raptil.analysis.capacitance import MeasurementError
from raptil.analysis.sar import read_steps
from raptil.benches import cdac_weights as bench
from tests.conftest import ROOT, run_deck

PLATE_PINS = bench.plate_pins(read_steps())

UNIT = 15e-15
UNITS = {"60a": 30, "60b": 30, "32a": 16, "32b": 16, "16": 16, "8": 8, "5": 5, "3": 3, "2": 2, "1": 1}

# Hand values of the stand-in: 128 units of 15 fF a side, 120 fF (P) and
# 80 fF (N) of top-plate parasitic, and a comparator stand-in of 60 fF a side.
TOTAL = {"P": (128 * 15 + 120 + 60) * 1e-15, "N": (128 * 15 + 80 + 60) * 1e-15}
GAIN = {"P": 1920 / 2100, "N": 1920 / 2060}


def known_record(sky130, cases, tmp_path):
    netlist = (cases / "known_cdac.spice").read_text()
    stand_in = cases / "comparator_stand_in.spice"
    deck = bench.deck(sky130, bench.subckt_ports(netlist, "sar_cdac"),
                      bench.subckt_ports(stand_in.read_text(), "sar_comparator"))
    run_deck(tmp_path, deck, [cases / "known_cdac.spice", stand_in], ["vdd=1.8"])
    return (tmp_path / bench.RECORD).read_text()


def run_known_cdac(sky130, cases, tmp_path):
    return bench.read_record(known_record(sky130, cases, tmp_path))


def check_hand_values(weights):
    """Totals, gains, weights and charges of the stand-in array."""
    for side in bench.SIDES:
        assert weights.tops[side] == pytest.approx(TOTAL[side], rel=1e-3)
        assert weights.array_gain(side) == pytest.approx(GAIN[side], rel=1e-4)
        for group, units in UNITS.items():
            fraction = units * UNIT / TOTAL[side]
            assert weights.volts[(side, group)] == pytest.approx(bench.VREFP * fraction, rel=1e-4)
            assert weights.farads[(side, group)] == pytest.approx(units * UNIT * (1 - fraction), rel=1e-3)


def test_known_array_gives_hand_values(sky130, cases, tmp_path):
    check_hand_values(run_known_cdac(sky130, cases, tmp_path))


def test_side_with_more_parasitic_has_the_lower_gain(sky130, cases, tmp_path):
    weights = run_known_cdac(sky130, cases, tmp_path)
    assert weights.array_gain("P") < weights.array_gain("N")


def record(skip=None, replace=None):
    lines = []
    for pin, (side, group) in PLATE_PINS.items():
        fraction = UNITS[group] / 140
        line = f"plate v{pin.lower()} {fraction if side == 'P' else 0.0:.6g} " \
               f"{fraction if side == 'N' else 0.0:.6g} {UNITS[group] * 1.5e-14:.6g}"
        if pin == skip:
            continue
        lines.append(replace if replace and pin == "BP60A" else line)
    lines += ["top P 2.1e-12", "top N 2.1e-12", "end"]
    return "\n".join(lines) + "\n"


def test_record_reads_every_net():
    weights = bench.read_record(record())
    assert weights.volts[("N", "60a")] == pytest.approx(30 / 140, rel=1e-5)
    assert weights.array_gain("P") == pytest.approx(128 / 140, rel=1e-5)


@pytest.mark.parametrize("text", [
    "",
    record(skip="BN1"),
    record().replace("end\n", ""),
    record().replace("top N 2.1e-12\n", ""),
    record(replace="plate vbp60a 0.2 nan 1e-14"),
    record(replace="plate vbp60a 0.2 0 1e-14 extra"),
    record(replace="plate vbx60a 0.2 0 1e-14"),
    record(replace="plate vbp60a -0.2 0 1e-14"),
    record(replace="plate vbp60a 0.2 0 0"),
    record() + "end\n",
])
def test_bad_records_fail(text):
    with pytest.raises(MeasurementError):
        bench.read_record(text)


def test_repeated_net_fails():
    text = record().replace("top P", "plate vbp60a 0.2 0 1e-14\ntop P")
    with pytest.raises(MeasurementError):
        bench.read_record(text)


COMPARATOR_PINS = ["INP", "INN", "CLK", "OUTP", "OUTN", "AVDD", "AVSS"]


def test_deck_refuses_a_cell_without_plate_pins(sky130):
    with pytest.raises(ValueError):
        bench.deck(sky130, ["TOPP", "TOPN", "VREFP", "AVSS"], COMPARATOR_PINS)


def test_deck_refuses_an_unknown_pin(sky130):
    ports = list(PLATE_PINS) + ["TOPP", "TOPN", "VREFP", "AVSS", "MYSTERY"]
    with pytest.raises(ValueError):
        bench.deck(sky130, ports, COMPARATOR_PINS)


def test_deck_puts_the_comparator_in_reset_on_the_top_plates(sky130):
    ports = [port for port in bench.subckt_ports(
        (ROOT / "tests" / "cases" / "known_cdac.spice").read_text(), "sar_cdac")]
    line = next(line for line in bench.deck(sky130, ports, COMPARATOR_PINS).splitlines()
                if line.startswith("XCMP"))
    assert line.split()[1:] == ["topp", "topn", "0", "cmp_outp", "cmp_outn", "avdd", "0", "sar_comparator"]


@pytest.mark.parametrize("pins", [COMPARATOR_PINS[:-1], COMPARATOR_PINS + ["VBIAS"]])
def test_deck_refuses_a_comparator_with_other_pins(sky130, pins):
    ports = bench.subckt_ports((ROOT / "tests" / "cases" / "known_cdac.spice").read_text(), "sar_cdac")
    with pytest.raises(ValueError):
        bench.deck(sky130, ports, pins)


def test_subckt_ports_with_continuation_lines():
    text = ".subckt sar_cdac A B\n+ C D W=1\n.ends\n"
    assert bench.subckt_ports(text, "sar_cdac") == ["A", "B", "C", "D"]
    with pytest.raises(ValueError):
        bench.subckt_ports(text, "other")

