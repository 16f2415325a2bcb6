"""Shared pytest set-up: the markers of the project's tests (all run by `python3 -m pytest -q
tests`), and every test starting with catrak.spice's ngspice slots unset, as a new process has
them, so that a count set by one test (or by CATRAK_JOBS in the caller's shell) does not carry
into the next."""
import pytest

from catrak import spice


def pytest_configure(config):
    config.addinivalue_line(
        "markers", "ngspice: runs transistor decks in ngspice (fails, never skips, without it)")


@pytest.fixture(autouse=True)
def _fresh_spice_slots(monkeypatch):
    monkeypatch.setattr(spice, "_SLOTS", {"n": None, "sem": None})
