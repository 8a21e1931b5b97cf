# ------------------------------------------------------------------------------
# test_slice_benches.py   Post steps of linearity and sar_loop
# ------------------------------------------------------------------------------

import pytest

from raptil.analysis.capacitance import MeasurementError
from raptil.benches import cdac_weights, linearity, sar_loop
from tests.conftest import printed
from tests.test_cdac_weights import known_record


def scaled(text, pin, factor):
    """The record with one net's weight and charge scaled."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[:2] == ["plate", f"v{pin.lower()}"]:
            words[2:5] = [f"{float(word) * factor:.9g}" for word in words[2:5]]
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def symmetric(text):
    """The record with the N side's nets and top plate copied from the P
    side's, so that both sides have the same array gain."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["plate"] and words[1].startswith("vbp"):
            values[words[1][3:]] = words[2:5]
        if words[:2] == ["top", "P"]:
            values["top"] = words[2]
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["plate"] and words[1].startswith("vbn"):
            weight_p, _, charge = values[words[1][3:]]
            line = f"{words[0]} {words[1]} 0 {weight_p} {charge}"
        if words[:2] == ["top", "N"]:
            line = f"top N {values['top']}"
        lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.fixture
def record(sky130, cases, tmp_path):
    return known_record(sky130, cases, tmp_path)


def test_linearity_of_the_stand_in(record):
    result = printed(linearity.report(record))
    # Equal units on both sides; only the unequal top-plate parasitics of
    # the two sides (a of 0.914 and 0.932) bend the split steps.
    assert result["dnl_lsb"] < 0.05
    assert result["inl_lsb"] < 0.05
    assert result["array_gain"] == pytest.approx(1920 / 2100, rel=1e-4)


def test_one_unit_missing_from_the_p_side_vrefp_half_reads_minus_one(record):
    result = printed(linearity.report(scaled(symmetric(record), "BP60A", 29 / 30)))
    assert result["dnl_lsb"] == pytest.approx(1.0, abs=0.02)


def test_symmetric_stand_in_is_linear(record):
    result = printed(linearity.report(symmetric(record)))
    assert result["dnl_lsb"] < 1e-3
    assert result["inl_lsb"] < 1e-3


def test_older_model_draw_depends_on_the_seed(record, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    first = printed(linearity.report(record))["dnl_older_model_lsb"]
    monkeypatch.setenv("SIGNOFF_SEED", "4")
    second = printed(linearity.report(record))["dnl_older_model_lsb"]
    assert first != second
    assert 0 < first < 1 and 0 < second < 1


def test_sar_loop_of_the_stand_in(record, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    result = printed(sar_loop.report(record))
    # The ideal quantizer reads 49.5 dB; 1 mV of comparator noise against a
    # 7.2 mV LSB adds 0.019 LSB^2 to 0.083 LSB^2 of quantization noise.
    assert 48.0 < result["sndr_db"] < 49.4
    assert result["cm_reduction_pct"] == pytest.approx(100 * (1 - 35 / 127), abs=0.01)


def test_sar_loop_needs_the_temperature(record, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(MeasurementError):
        sar_loop.report(record)


def test_net_capacitance_holds_coupling_and_bottom_plate(record):
    weights = cdac_weights.read_record(record)
    farads = sar_loop.net_capacitances(weights)
    assert farads[("P", "60a")] == pytest.approx(450e-15, rel=1e-3)
    assert farads[("N", "1")] == pytest.approx(15e-15, rel=1e-3)


def test_charge_below_the_coupling_fails(record):
    lines = []
    for line in record.splitlines():
        words = line.split()
        if words[:2] == ["plate", "vbp60a"]:
            words[4] = f"{float(words[4]) * 0.5:.9g}"
        lines.append(" ".join(words))
    weights = cdac_weights.read_record("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        sar_loop.net_capacitances(weights)


def test_post_steps_fail_without_a_record(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert linearity.main([str(tmp_path / "missing.txt")]) != 0
    assert sar_loop.main([str(tmp_path / "missing.txt")]) != 0
    assert linearity.main([]) != 0
