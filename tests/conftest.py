# Test set-up

from pathlib import Path

import pytest

from doltile import tech as techmod

CASES = Path(__file__).parent / "cases"
KNOWN_MISSES = Path(__file__).parent / "known_misses"


def _known_misses():
    misses = {}
    for line in KNOWN_MISSES.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            node, _, reason = line.partition(" ")
            misses[node] = reason.strip()
    return misses


def pytest_collection_modifyitems(config, items):
    """A listed miss runs and reports, and does not fail the run."""
    misses = _known_misses()
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(reason=f"listed miss: {misses[item.nodeid]}", strict=False))


@pytest.fixture(scope="session")
def tech():
    return techmod.default()


@pytest.fixture
def cases():
    return CASES
