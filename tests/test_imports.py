# ------------------------------------------------------------------------------
# test_imports.py   Analysis modules stay below the benches
# ------------------------------------------------------------------------------

import ast

import pytest

from tests.conftest import ROOT

ANALYSIS = ROOT / "raptil" / "analysis"
PACKAGE = ["raptil", "analysis"]


def bench_imports(tree):
    """Modules of raptil.benches that a parsed analysis module imports,
    relative imports resolved against raptil.analysis."""
    names = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = PACKAGE[:len(PACKAGE) + 1 - node.level] if node.level else []
            module = ".".join(base + ([node.module] if node.module else []))
            names += [module] + [f"{module}.{alias.name}" for alias in node.names]
    return [name for name in names if name == "raptil.benches" or name.startswith("raptil.benches.")]


def test_analysis_imports_no_bench():
    found = {}
    for path in sorted(ANALYSIS.glob("*.py")):
        if names := bench_imports(ast.parse(path.read_text(), str(path))):
            found[path.name] = names
    assert not found


@pytest.mark.parametrize("line", [
    "from raptil.benches import post",
    "from raptil.benches.pair import report",
    "import raptil.benches.pair",
    "from raptil import benches",
    "from ..benches import post",
    "from .. import benches",
])
def test_every_form_is_seen(line):
    assert bench_imports(ast.parse(line))


def test_analysis_import_passes():
    assert not bench_imports(ast.parse("from raptil.analysis.records import record_lines\nfrom . import capacitance"))
