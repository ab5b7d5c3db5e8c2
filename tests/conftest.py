import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))

from serec import rules as rulesmod  # noqa: E402
from serec.cells import DRAW  # noqa: E402

GATES = ["iecrl_buf", "iecrl_nand2", "iecrl_xor2"]      # combinational I-ECRL
IECRL_CELLS = GATES + ["iecrl_dff"]
CMOS_CELLS = ["cmos_inv", "tie"]
WITH_DEVICES = IECRL_CELLS + CMOS_CELLS


@pytest.fixture(scope="session")
def rules():
    return rulesmod.load()


@pytest.fixture
def draw(rules):
    """A freshly drawn cell by name (a new Canvas each call, free to damage)."""
    return lambda name: DRAW[name](rules)


@pytest.fixture
def buf(draw):
    return draw("iecrl_buf")


@pytest.fixture
def tap(draw):
    return draw("tap")
