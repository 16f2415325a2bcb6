"""Markers of the project's tests (all run by `python3 -m pytest -q tests`)."""


def pytest_configure(config):
    config.addinivalue_line(
        "markers", "ngspice: runs transistor decks in ngspice (fails, never skips, without it)")
