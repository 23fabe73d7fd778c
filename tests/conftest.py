import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def cases():
    return CASES
