# ------------------------------------------------------------------------------
# test_sar_cosim.py   Logic under ngspice through d_cosim
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "rtl" / "sar_logic.v"
DECK = ROOT / "tests" / "cases" / "sar_cosim.sp"
INPUT = ".param input_lsb = 100.2"


def measured(text, name):
    found = re.search(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
    assert found, f"ngspice printed no {name}:\n{text}"
    return float(found.group(1))


def run_deck(folder, deck):
    for tool in ("iverilog", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    (folder / "deck.sp").write_text(deck)
    build = subprocess.run(["iverilog", "-o", "sar_logic", str(LOGIC)], cwd=folder, capture_output=True,
                           text=True, timeout=60)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    return output


@pytest.mark.parametrize("input_lsb, code", [(100.2, 228), (-3.7, 124), (-127.9, 0)])
def test_one_conversion_through_d_cosim(tmp_path, input_lsb, code):
    deck = DECK.read_text()
    assert deck.count(INPUT) == 1
    output = run_deck(tmp_path, deck.replace(INPUT, f".param input_lsb = {input_lsb}"))
    assert measured(output, "valid_before") == 0
    assert measured(output, "valid_after") == 1
    assert measured(output, "code_after") == code


def test_default_bridges_make_the_conversion_late(tmp_path):
    deck = DECK.read_text()
    for setting in (" rise_delay=20p fall_delay=20p", " t_rise=20p t_fall=20p"):
        assert deck.count(setting) == 1
        deck = deck.replace(setting, "")
    output = run_deck(tmp_path, deck)
    assert measured(output, "valid_after") == 0
    assert measured(output, "code_after") != 228
