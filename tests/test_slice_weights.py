# ------------------------------------------------------------------------------
# test_slice_weights.py   Slice weight record against a hand model
# ------------------------------------------------------------------------------

import math
import re

import pytest

from raptil.analysis.capacitance import MeasurementError
from raptil.analysis.sar import SIDES, read_steps
from raptil.benches import cdac_weights, slice_weights as bench, weights_match
from tests.conftest import printed

STEPS = read_steps()
SELECTS = bench.selects(STEPS)
FREQUENCY = 10e3
OMEGA = 2 * math.pi * FREQUENCY

UNITS = {"60a": 30, "60b": 30, "32a": 16, "32b": 16, "16": 16, "8": 8, "5": 5, "3": 3, "2": 2, "1": 1}
GAIN = 0.94
TOTAL = {"P": 800e-15, "N": 760e-15}
NOMINAL = {(side, group): GAIN * UNITS[group] / 128 for side, group in STEPS.nets}

BASE_SUPPLY = complex(-3.2e-7, 1.4e-6)
SKEWED_VREFP = complex(0.997, -0.055)
LEAKAGE = 1e-5       # of each top plate's susceptance


class Slice:
    """The slice at the test frequency: net k couples C_k = w_k C_T into its
    side's top plate and has a bottom-plate parasitic Cb_k to AVSS."""

    def __init__(self, weights=None, vrefp=1 + 0j, quadrature=0.0):
        self.weights = dict(weights or NOMINAL)
        self.vrefp = vrefp
        self.quadrature = quadrature

    def coupling(self, key):
        return self.weights[key] * TOTAL[key[0]]

    def bottom(self, key):
        return 1.5e-15 + 0.04 * self.coupling(key)

    def charge(self, on):
        """Charge per volt that VREFP delivers with the nets in on at VREFP.
        C_k sees VREFP less its top plate, which sits at W_S VREFP with W_S
        the weights on VREFP of that side; Cb_k sees VREFP alone."""
        total = 0.0
        for key in on:
            on_side = sum(self.weights[other] for other in on if other[0] == key[0])
            total += self.coupling(key) * (1 - on_side) + self.bottom(key)
        return total

    def values(self, on, supply=None, vrefp=None):
        vrefp = self.vrefp if vrefp is None else vrefp
        tops = []
        for side in SIDES:
            fraction = sum(self.weights[key] for key in on if key[0] == side)
            tops.append(vrefp * fraction * (1 + 1j * self.quadrature))
        if supply is None:
            supply = BASE_SUPPLY - 1j * OMEGA * self.charge(on) * vrefp
        parts = [part for value in (*tops, vrefp, supply) for part in (value.real, value.imag)]
        return " ".join(f"{part:.17g}" for part in parts)

    def record(self, prefix="", charges=True, changes=None, extra=()):
        """The record; a line of changes replaces the line of its tag, or
        None leaves it out, and extra lines go before the end line."""
        lines = {}
        if charges:
            lines["base"] = self.values(())
        for name, key in SELECTS.items():
            lines[f"net v{prefix}{name.lower()}"] = self.values((key,))
        lines = {tag: f"{tag} {values}" for tag, values in lines.items()}
        if charges:
            lines["track"] = track_line()
        for tag, line in (changes or {}).items():
            if line is None:
                del lines[tag]
            else:
                lines[tag] = line
        return "\n".join([*lines.values(), *extra, "end"]) + "\n"


def net_line(tag, model=None, key=("P", "60a"), **options):
    return f"{tag} {(model or Slice()).values((key,), **options)}"


def track_line(tops=None):
    """Currents of the input sources with 1 V of AC on each, into their
    positive ends: -(G + j omega C_T) for a top plate of C_T and leakage G."""
    tops = {**TOTAL, **(tops or {})}
    currents = [-(LEAKAGE + 1j) * OMEGA * tops[side] for side in SIDES]
    return "track " + " ".join(f"{part:.17g}" for current in currents for part in (current.real, current.imag))


def check_hand_values(weights, model):
    for key, weight in model.weights.items():
        assert weights.volts[key] == pytest.approx(bench.VREFP * weight, rel=1e-6)
        by_hand = TOTAL[key[0]] * weight * (1 - weight) + model.bottom(key)
        assert weights.farads[key] == pytest.approx(by_hand, rel=1e-6, abs=0)
    for side in SIDES:
        assert weights.tops[side] == pytest.approx(TOTAL[side], rel=1e-6, abs=0)


# ------------------------------------------------------------------------------
# Hand check
# ------------------------------------------------------------------------------

def test_charge_is_the_extra_current_over_vrefp():
    base = bench.Run([0, 0, 0, 0, 1, 0, BASE_SUPPLY.real, BASE_SUPPLY.imag])
    for vrefp in (1 + 0j, SKEWED_VREFP):
        supply = BASE_SUPPLY - 1j * OMEGA * 250e-15 * vrefp
        run = bench.Run([0.2, 0, 0, 0, vrefp.real, vrefp.imag, supply.real, supply.imag])
        convention = -((supply - BASE_SUPPLY) / vrefp).imag / OMEGA
        assert bench.charge(run, base) == pytest.approx(convention, rel=1e-9, abs=0)
        assert bench.charge(run, base) == pytest.approx(250e-15, rel=1e-9, abs=0)


def test_record_gives_the_hand_values():
    model = Slice()
    check_hand_values(bench.read_record(model.record()), model)


def test_complex_vrefp_gives_the_hand_values():
    model = Slice(vrefp=SKEWED_VREFP)
    check_hand_values(bench.read_record(model.record()), model)


def test_weight_is_the_part_of_the_top_in_phase_with_vrefp():
    model = Slice(vrefp=SKEWED_VREFP, quadrature=0.002)
    weights = bench.read_record(model.record())
    check_hand_values(weights, model)
    skewed = model.values([("P", "60a")]).split()
    ratio_of_real_parts = float(skewed[0]) / float(skewed[4])
    assert abs(ratio_of_real_parts / NOMINAL[("P", "60a")] - 1) > 1e-5


def test_each_side_keeps_its_own_top_plate():
    model = Slice(weights={key: weight * (0.97 if key[0] == "N" else 1) for key, weight in NOMINAL.items()})
    weights = bench.read_record(model.record())
    check_hand_values(weights, model)
    assert weights.array_gain("P") == pytest.approx(GAIN, rel=1e-9)
    assert weights.array_gain("N") == pytest.approx(GAIN * 0.97, rel=1e-9)


# ------------------------------------------------------------------------------
# Without charges
# ------------------------------------------------------------------------------

def test_weights_alone_read_without_charges():
    weights = bench.read_record(Slice().record(charges=False), charges=False)
    assert weights.volts == pytest.approx({key: bench.VREFP * weight for key, weight in NOMINAL.items()},
                                          rel=1e-9)
    assert weights.farads == {}
    assert weights.tops == {}


@pytest.mark.parametrize("extra", [
    ["base"],
    ["track"],
    ["base", "track"],
])
def test_charge_runs_fail_without_charges(extra):
    lines = [f"base {Slice().values(())}" if tag == "base" else track_line() for tag in extra]
    with pytest.raises(MeasurementError, match="charge runs"):
        bench.read_record(Slice().record(charges=False, extra=lines), charges=False)


def test_weights_alone_fail_with_charges():
    with pytest.raises(MeasurementError, match="lacks the base run"):
        bench.read_record(Slice().record(charges=False))


# ------------------------------------------------------------------------------
# Prefix
# ------------------------------------------------------------------------------

def test_prefixed_record_reads_with_its_prefix():
    model = Slice(vrefp=SKEWED_VREFP)
    plain = bench.read_record(model.record())
    prefixed = bench.read_record(model.record(prefix="s"), prefix="s")
    assert prefixed.volts == plain.volts
    assert prefixed.farads == plain.farads
    assert prefixed.tops == plain.tops


def test_prefixed_record_fails_without_its_prefix():
    with pytest.raises(MeasurementError, match="names no group select"):
        bench.read_record(Slice().record(prefix="s"))


def test_plain_record_fails_with_a_prefix():
    with pytest.raises(MeasurementError, match="names no group select"):
        bench.read_record(Slice().record(), prefix="s")


def echoes(lines):
    """Each echo of the control lines, loops unrolled: its tag, the
    expression behind each value, and the source settings it runs with."""
    found = []
    settings, lets = {}, {}
    body, sources = None, []

    def walk(line):
        words = line.split()
        if words[0] == "alter":
            settings[(words[1], words[2])] = words[4]
        if words[0] == "let":
            lets[words[1]] = line.split(" = ", 1)[1]
        echoed = re.match(r'echo "(.*)" >>', line)
        if echoed:
            words = echoed.group(1).split()
            tag = " ".join(word for word in words if not word.startswith("$&"))
            values = [lets[word[2:]] for word in words if word.startswith("$&")]
            found.append((tag, values, dict(settings)))

    for line in (line.strip() for line in lines):
        if line.startswith("foreach source "):
            body, sources = [], line.split()[2:]
        elif body is not None and line == "end":
            for source in sources:
                for step in body:
                    walk(step.replace("$source", source))
            body = None
        elif body is not None:
            body.append(line)
        else:
            walk(line)
    return found, settings


def record_tags(record):
    """Tag of each record line before the end, with its count of values."""
    tags = {}
    for line in record.splitlines()[:-1]:
        words = line.split()
        count = 4 if words[0] == "track" else 8
        tags[" ".join(words[:-count])] = count
    return tags


@pytest.mark.parametrize("prefix", ["", "s"])
@pytest.mark.parametrize("charges", [True, False])
def test_control_echoes_the_lines_the_reader_takes(prefix, charges):
    found, _ = echoes(bench.control(STEPS, prefix, charges=charges))
    record = Slice().record(prefix=prefix, charges=charges)
    assert {tag: len(values) for tag, values, _ in found} == record_tags(record)
    assert len(found) == len(record_tags(record))
    bench.read_record(record, charges=charges, prefix=prefix)


@pytest.mark.parametrize("prefix", ["", "s"])
def test_control_tracks_with_ac_on_both_inputs(prefix):
    found, _ = echoes(bench.control(STEPS, prefix))
    tracking = [(values, settings) for tag, values, settings in found if tag == "track"]
    assert len(tracking) == 1
    values, settings = tracking[0]
    assert values == [f"{part}(i(v{prefix}{source}))" for source in ("vinp", "vinn") for part in ("real", "imag")]
    assert settings[(f"v{prefix}track", "dc")] == "$logic"
    assert settings[(f"v{prefix}vref", "acmag")] == "0"
    assert settings[(f"v{prefix}vinp", "acmag")] == "1"
    assert settings[(f"v{prefix}vinn", "acmag")] == "1"


@pytest.mark.parametrize("prefix", ["", "s"])
def test_control_weighs_with_ac_on_the_reference_alone(prefix):
    found, _ = echoes(bench.control(STEPS, prefix))
    probes = [f"v(x{prefix}dut.{net})" for net in ("topp", "topn", "vrefp")]
    supply = f"i(v{prefix}avdd) + i(v{prefix}dvdd)"
    for tag, values, settings in found:
        if tag == "track":
            continue
        assert values == [f"{part}({probe})" for probe in (*probes, supply) for part in ("real", "imag")]
        assert settings[(f"v{prefix}vref", "acmag")] == "1"
        assert settings.get((f"v{prefix}track", "dc"), "0") == "0"
        assert settings.get((f"v{prefix}vinp", "acmag"), "0") == "0"
        assert settings.get((f"v{prefix}vinn", "acmag"), "0") == "0"
        high = [source for (source, name), value in settings.items() if name == "dc" and value == "$logic"]
        assert high == ([tag.split()[1]] if tag.startswith("net ") else [])


@pytest.mark.parametrize("charges", [True, False])
def test_control_leaves_every_source_as_the_circuit_sets_it(charges):
    _, settings = echoes(bench.control(STEPS, "s", charges=charges))
    assert set(settings.values()) == {"0"}


def test_every_run_is_at_the_slice_frequency():
    runs = [line.strip() for line in bench.control(STEPS) if line.strip().startswith("ac ")]
    assert len(runs) == 3
    assert set(runs) == {"ac lin 1 10000 10000"}


# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------

def garbled(word):
    line = net_line("net vp60a_ref").split()
    line[6] = word
    return " ".join(line)


def weighing(weight):
    model = Slice(weights={**NOMINAL, ("P", "60a"): weight})
    return net_line("net vp60a_ref", model)


BAD_RECORDS = [
    pytest.param(Slice().record().replace("end\n", ""), "no end line", id="no_end_line"),
    pytest.param(Slice().record() + "end\n", "after its end line", id="two_end_lines"),
    pytest.param(Slice().record(changes={"net vn1_ref": None}), "lacks N1_REF", id="missing_net"),
    pytest.param(Slice().record(extra=[net_line("net vp8_ref", key=("P", "8"))]), "repeats P8_REF",
                 id="repeated_net"),
    pytest.param(Slice().record(extra=[f"base {Slice().values(())}"]), "repeats the base run",
                 id="repeated_base"),
    pytest.param(Slice().record(extra=[track_line()]), "repeats the tracking run", id="repeated_track"),
    pytest.param(Slice().record(extra=[net_line("net vp7_ref")]), "names no group select",
                 id="unknown_select"),
    pytest.param(Slice().record(extra=[net_line("net vq60a_ref")]), "names no group select",
                 id="unknown_side_of_select"),
    pytest.param(Slice().record(changes={"net vp60a_ref": garbled("nan")}), "not a number", id="nan"),
    pytest.param(Slice().record(changes={"net vp60a_ref": garbled("abc")}), "not a number", id="abc"),
    pytest.param(Slice().record(changes={"net vp60a_ref": garbled("1e999")}), "holds '1e999'",
                 id="overflow"),
    pytest.param(Slice().record(changes={"net vp60a_ref": net_line("net vp60a_ref").rsplit(" ", 1)[0]}),
                 "not understood", id="too_few_numbers"),
    pytest.param(Slice().record(changes={"net vp60a_ref": net_line("net vp60a_ref") + " 0"}),
                 "not understood", id="too_many_numbers"),
    pytest.param(Slice().record(changes={"base": "base 0 0 0 0 1 0 0"}), "not understood",
                 id="short_base"),
    pytest.param(Slice().record(changes={"track": track_line().rsplit(" ", 1)[0]}), "not understood",
                 id="short_track"),
    pytest.param(Slice().record(changes={"track": track_line() + " 0"}), "not understood", id="long_track"),
    pytest.param(Slice().record(changes={"track": track_line().replace(" ", " abc ", 1).rsplit(" ", 1)[0]}),
                 "not a number", id="garbled_track"),
    pytest.param(Slice().record(changes={"track": track_line().rsplit(" ", 1)[0] + " nan"}), "not a number",
                 id="nan_in_the_track"),
    pytest.param(Slice().record(changes={"net vp60a_ref": weighing(1.2)}), "outside 0 to 1",
                 id="weight_above_1"),
    pytest.param(Slice().record(changes={"net vp60a_ref": weighing(-0.1)}), "outside 0 to 1",
                 id="negative_weight"),
    pytest.param(Slice().record(changes={"net vp60a_ref": weighing(0.0)}), "outside 0 to 1", id="zero_weight"),
    pytest.param(Slice().record(changes={"net vp60a_ref": net_line("net vp60a_ref", supply=BASE_SUPPLY)}),
                 "not positive", id="zero_charge"),
    pytest.param(Slice().record(changes={"net vp60a_ref": net_line(
        "net vp60a_ref", supply=BASE_SUPPLY + 1j * OMEGA * 1e-15)}), "not positive", id="negative_charge"),
    pytest.param(Slice().record(changes={"track": track_line({"P": -5e-15})}), "top plate P reads",
                 id="negative_top"),
    pytest.param(Slice().record(changes={"track": track_line({"N": 0.0})}), "top plate N reads", id="zero_top"),
    pytest.param(Slice().record(changes={"net vp60a_ref": net_line("net vp60a_ref", vrefp=0.3 + 0j)}),
                 "buffer is not working", id="low_vrefp_in_a_net"),
    pytest.param(Slice().record(changes={"base": f"base {Slice().values((), vrefp=0.3 + 0j)}"}),
                 "buffer is not working", id="low_vrefp_in_the_base"),
    pytest.param(Slice().record(changes={"track": None}), "lacks the tracking run", id="missing_track"),
    pytest.param(Slice().record(changes={"base": None}), "lacks the base run", id="missing_base"),
    pytest.param("", "no end line", id="empty"),
]


@pytest.mark.parametrize("text, message", BAD_RECORDS)
def test_bad_records_fail(text, message):
    with pytest.raises(MeasurementError, match=message):
        bench.read_record(text)


def test_vrefp_just_above_half_reads():
    weights = bench.read_record(Slice(vrefp=0.51 + 0j).record())
    check_hand_values(weights, Slice())


# ------------------------------------------------------------------------------
# Slice against array
# ------------------------------------------------------------------------------

def array_record(weights=None):
    """The cdac_weights record of an array with the given weights."""
    model = Slice(weights)
    lines = []
    for pin, key in cdac_weights.plate_pins(STEPS).items():
        weight = model.weights[key]
        on_p, on_n = (weight, 0.0) if key[0] == "P" else (0.0, weight)
        lines.append(f"plate v{pin.lower()} {on_p:.17g} {on_n:.17g} {model.charge([key]):.17g}")
    lines += [f"top {side} {TOTAL[side]:.17g}" for side in SIDES]
    return "\n".join([*lines, "end"]) + "\n"


def shifted(changes):
    return {key: weight * (1 + changes.get(key, 0.0)) for key, weight in NOMINAL.items()}


def write_run(folder, slice_changes):
    (folder / cdac_weights.RECORD).write_text(array_record())
    (folder / bench.RECORD).write_text(Slice(shifted(slice_changes)).record(prefix=weights_match.PREFIX))


def test_differences_are_relative_to_the_array():
    changes = {("P", "60a"): 0.009, ("N", "1"): -0.011, ("N", "32b"): 0.002}
    array = cdac_weights.Weights(dict(NOMINAL), {}, {})
    for order in (list(NOMINAL), list(reversed(NOMINAL))):
        whole = cdac_weights.Weights({key: shifted(changes)[key] for key in order}, {}, {})
        found = weights_match.differences(array, whole)
        assert set(found) == set(NOMINAL)
        for key in NOMINAL:
            assert found[key] == pytest.approx(changes.get(key, 0.0), abs=1e-12)


@pytest.mark.parametrize("whole", [
    {key: weight for key, weight in NOMINAL.items() if key != ("N", "1")},
    {**NOMINAL, ("N", "64"): 0.5},
])
def test_differences_fail_on_other_nets(whole):
    with pytest.raises(MeasurementError, match="differ in their nets"):
        weights_match.differences(cdac_weights.Weights(dict(NOMINAL), {}, {}),
                                  cdac_weights.Weights(whole, {}, {}))


@pytest.mark.parametrize("first, last, select, text", [
    (+0.009, -0.011, "N1_REF", "-1.100 %"),
    (-0.011, +0.009, "P60A_REF", "-1.100 %"),
    (+0.011, -0.009, "P60A_REF", "+1.100 %"),
    (-0.009, +0.011, "N1_REF", "+1.100 %"),
])
def test_report_names_the_largest_difference(tmp_path, first, last, select, text):
    write_run(tmp_path, {("P", "60a"): first, ("N", "1"): last})
    out = weights_match.report(tmp_path)
    assert f"* largest difference at {select}: {text}" in out
    assert printed(out)["weight_error_pct"] == pytest.approx(1.1, rel=1e-6)


def test_report_just_past_the_limit(tmp_path):
    write_run(tmp_path, {("P", "32b"): -0.0101})
    out = weights_match.report(tmp_path)
    assert "weight_error_pct = 1.01" in out.splitlines()
    assert "* largest difference at P32B_REF: -1.010 %" in out
    assert printed(out)["weight_error_pct"] > 1


def test_report_gives_both_array_gains(tmp_path):
    write_run(tmp_path, {key: -0.02 for key in NOMINAL if key[0] == "N"})
    out = weights_match.report(tmp_path)
    assert "* array gain 0.94000 on sar_cdac, 0.92120 on the slice" in out


def test_matching_weights_give_no_error(tmp_path):
    write_run(tmp_path, {})
    assert printed(weights_match.report(tmp_path))["weight_error_pct"] == pytest.approx(0, abs=1e-9)


def test_main_reads_the_run_folder(tmp_path, capsys):
    write_run(tmp_path, {("N", "5"): 0.004})
    assert weights_match.main([str(tmp_path)]) == 0
    assert printed(capsys.readouterr().out)["weight_error_pct"] == pytest.approx(0.4, rel=1e-6)


@pytest.mark.parametrize("record", [cdac_weights.RECORD, bench.RECORD])
def test_main_fails_without_a_record(tmp_path, capsys, record):
    write_run(tmp_path, {})
    (tmp_path / record).unlink()
    assert weights_match.main([str(tmp_path)]) == 1
    assert "wrote no record" in capsys.readouterr().err


def test_slice_record_without_its_prefix_fails_the_match(tmp_path):
    (tmp_path / cdac_weights.RECORD).write_text(array_record())
    (tmp_path / bench.RECORD).write_text(Slice().record())
    with pytest.raises(MeasurementError, match="names no group select"):
        weights_match.report(tmp_path)
