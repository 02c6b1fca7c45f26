"""Shared fixtures: the kit (or 'nokit'), one run folder per xdist worker."""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from itera_guard import ROOT
from itera_guard.kit import NoKit, kit_root

BUILD = ROOT / "build"


def pytest_sessionstart(session):
    """An unknown or missing kit stops the whole run with one clear message."""
    try:
        kit_root()
    except NoKit as e:
        pytest.exit(str(e), returncode=3)


@pytest.fixture(scope="session")
def kit() -> Path:
    return kit_root()


@pytest.fixture(scope="session")
def worker_dir() -> Path:
    """One run folder per pytest-xdist worker, under build/tests/."""
    wid = os.environ.get("PYTEST_XDIST_WORKER", "main")
    d = BUILD / "tests" / wid
    d.mkdir(parents=True, exist_ok=True)
    return d
