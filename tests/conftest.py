"""Shared test settings."""

import pytest

CLEAN_START = "tests/cases/initial_solution/clean.log"


@pytest.fixture(autouse=True)
def run_supply(monkeypatch):
    # the supply that signoff gives a run, for the post scripts' rail check
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def clean_start():
    """An ngspice log's head whose initial transient solution lies within the rails."""
    with open(CLEAN_START) as handle:
        return handle.read()
