"""Cases for tests/test_25_listed.py (not collected by the suite: not a test_*.py file)."""


def test_fails_an_assertion():
    assert 1 == 2, "one is not two"


def test_passes():
    assert True


def test_crashes():
    raise RuntimeError("a tool that could not run")


def test_fails_too():
    assert 2 + 2 == 5, "two and two"
