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
