"""Shared pytest set-up: every test starts with catrak.spice's ngspice slots unset, as a new
process has them, so that a count set by one test (or by CATRAK_JOBS in the caller's shell)
does not carry into the next."""
import pytest

from catrak import spice


@pytest.fixture(autouse=True)
def _fresh_spice_slots(monkeypatch):
    monkeypatch.setattr(spice, "_SLOTS", {"n": None, "sem": None})
