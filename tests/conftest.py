import sys
from pathlib import Path

import pytest

import coqline

sys.path.insert(0, str(Path(__file__).parent))
ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def k():
    return coqline.kit("sky130A")


@pytest.fixture(scope="session", params=coqline.DRAWN_KITS)
def kit(request):
    """Each kit the primitives are drawn on, for the tests of geometry and of refused requests."""
    return coqline.kit(request.param)
