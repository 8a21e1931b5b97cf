# ------------------------------------------------------------------------------
# conftest.py   Shared fixtures
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from raptil.kits import get_kit  # noqa: E402


@pytest.fixture
def sky130():
    return get_kit("sky130")


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"
