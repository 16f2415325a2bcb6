"""Shared pytest set-up: the markers of the project's tests (all run by `python3 -m pytest -q
tests`), and every test starting with catrak.spice's ngspice slots unset, as a new process has
them, so that a count set by one test (or by CATRAK_JOBS in the caller's shell) does not carry
into the next; and no test lowers the test process's priority (catrak.spice.behind_flow)."""
import pytest

from catrak import spice


def pytest_configure(config):
    config.addinivalue_line(
        "markers", "ngspice: runs transistor decks in ngspice (fails, never skips, without it)")


@pytest.fixture(autouse=True)
def _fresh_spice_slots(monkeypatch):
    monkeypatch.setattr(spice, "_SLOTS", {"n": None, "sem": None})


@pytest.fixture(autouse=True)
def _no_lower_priority(monkeypatch):
    # a bench's main() called in a test (the model bench's, say) calls catrak.spice.behind_flow(),
    # which would lower the whole test process's priority, for every test after it: beside a
    # sign-off run (.ci/run) the rest of the tests then waited behind its benches
    monkeypatch.setattr(spice, "behind_flow", lambda: None)
