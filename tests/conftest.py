import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))

from serec import rules as rulesmod  # noqa: E402
from serec.cells import DRAW  # noqa: E402


@pytest.fixture(scope="session")
def rules():
    return rulesmod.load()


@pytest.fixture
def buf(rules):
    return DRAW["iecrl_buf"](rules)


@pytest.fixture
def tap(rules):
    return DRAW["tap"](rules)
