# ------------------------------------------------------------------------------
# test_sar_logic.py   SAR state machine against its Icarus testbench
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "rtl" / "sar_logic.v"
BENCH = ROOT / "tests" / "cases" / "sar_logic_tb.v"
SUMMARY = re.compile(r"^sar_logic_tb: frames (\d+) errors (\d+)$", re.MULTILINE)


def run_bench(folder, logic_text=None):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    logic = LOGIC
    if logic_text is not None:
        logic = folder / "sar_logic.v"
        logic.write_text(logic_text)
    build = subprocess.run(["iverilog", "-g2005", "-Wall", "-o", "bench", str(logic), str(BENCH)],
                           cwd=folder, capture_output=True, text=True, timeout=60)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", "bench"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    found = SUMMARY.search(run.stdout)
    assert found, f"the testbench printed no summary:\n{run.stdout}{run.stderr}"
    return int(found.group(1)), int(found.group(2)), run.stdout


def test_logic_compiles_without_warnings(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    build = subprocess.run(["iverilog", "-g2005", "-Wall", "-o", "logic", str(LOGIC)],
                           cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert build.returncode == 0 and not build.stderr.strip(), build.stderr


def test_every_code_centre_converts(tmp_path):
    frames, errors, output = run_bench(tmp_path)
    assert (frames, errors) == (256, 0), output


# Each copy of the logic breaks one rule, and the testbench must say which.
BROKEN = [
    ("localparam integer W3     = 16;", "localparam integer W3     = 15;", "wrong code"),
    ("localparam integer W8     = 1;", "localparam integer W8     = 2;", "wrong code"),
    ("n_ref[group + 1] <= 1'b1;", "n_ref[group] <= 1'b0;",
     "the split halves did not move in opposite directions"),
    ("localparam integer SPLIT2 = 1;", "localparam integer SPLIT2 = 0;", "a group of another step moved"),
    ("p_ref[group] <= 1'b0;\n                else", "p_ref[group] <= 1'b0;\n                else if (0)",
     "an unsplit step did not take one group from VREFP to VREFN"),
    ("if (next == 0)\n            boost", "if (next == 1)\n            boost", "boost is wrong"),
    ("if (next == FIRST_DECISION - 1) begin", "if (next == FIRST_DECISION) begin", "track is wrong"),
    ("valid <= 1'b0;\n", "", "valid is wrong"),
    ("always @(negedge clk or posedge rst)", "always @(posedge clk or posedge rst)",
     "an output changed while the clock was high"),
]


@pytest.mark.parametrize("old, new, message", BROKEN, ids=[case[2] for case in BROKEN])
def test_broken_logic_is_caught(tmp_path, old, new, message):
    text = LOGIC.read_text()
    assert text.count(old) == 1, f"{old!r} is not in the logic exactly once"
    frames, errors, output = run_bench(tmp_path, text.replace(old, new))
    assert errors > 0
    assert f": {message}\n" in output, output
