# ------------------------------------------------------------------------------
# test_mismatch.py   Mismatch sigma against the hand value
# ------------------------------------------------------------------------------

import math

import pytest

from raptil.analysis.capacitance import MeasurementError
from raptil.analysis import mismatch

HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_hand_value_of_the_slice_unit(sky130):
    assert mismatch.expected_pct(sky130) == pytest.approx(0.47 / 2.65 * math.sqrt(15 / 16))


@pytest.mark.parametrize("ratio, held", [
    (0.69, False), (0.71, True), (1.0, True), (1.39, True), (1.41, False), (0.5, False), (2.0, False),
])
def test_band_edges_and_factor_of_two(ratio, held):
    assert mismatch.compare(ratio * 0.17, 0.17)[0] is held


def test_reads_the_row(tmp_path):
    path = values(tmp_path, HEADER + 'unit_spread,tt,0.5,%,layout\n'
                                     'unit_mismatch,"tt, sigma of 40 samples",0.168,%,layout\n')
    assert mismatch.read_row(path) == pytest.approx(0.168)


@pytest.mark.parametrize("text, message", [
    (HEADER + 'unit_spread,tt,0.5,%,layout\n', "found 0"),
    (HEADER + 'unit_mismatch,tt,abc,%,layout\n', "not a number"),
    (HEADER + 'unit_mismatch,tt,0.1,%,layout\nunit_mismatch,tt,0.2,%,layout\n', "found 2"),
    ("garbage without columns\n", "no row and value"),
    ("", "no row and value"),
])
def test_bad_values_fail(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        mismatch.read_row(values(tmp_path, text))


def test_missing_values_file_fails(tmp_path):
    assert mismatch.main([str(tmp_path / "absent.csv")]) == 1


PAIR_ROWS = 'pair_mismatch_n,"tt, sigma of 40 samples",1.9,mV,layout\n' \
            'pair_mismatch_p,"tt, sigma of 40 samples",2.7,mV,layout\n'


def test_command_fails_outside_the_band(tmp_path):
    path = values(tmp_path, HEADER + 'unit_mismatch,tt,0.05,%,layout\n' + PAIR_ROWS)
    assert mismatch.main([str(path)]) == 1
    path = values(tmp_path, HEADER + 'unit_mismatch,tt,0.17,%,layout\n' + PAIR_ROWS)
    assert mismatch.main([str(path)]) == 0


@pytest.mark.parametrize("row, value", [("pair_mismatch_n", 3.9), ("pair_mismatch_p", 1.2)])
def test_command_fails_on_a_pair_row_a_factor_of_two_off(tmp_path, row, value):
    text = HEADER + 'unit_mismatch,tt,0.17,%,layout\n' + PAIR_ROWS
    text = "\n".join(line if not line.startswith(row) else f'{row},"tt",{value},mV,layout'
                     for line in text.splitlines()) + "\n"
    assert mismatch.main([str(values(tmp_path, text))]) == 1


def test_command_fails_without_the_pair_rows(tmp_path, capsys):
    path = values(tmp_path, HEADER + 'unit_mismatch,tt,0.17,%,layout\n')
    assert mismatch.main([str(path)]) == 1
    assert "pair_mismatch_n" in capsys.readouterr().err
