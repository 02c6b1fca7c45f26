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


@pytest.fixture(scope="module")
def real_gds(tmp_path_factory) -> Path:
    """Our cells as built by the layout stage (copied, so a rebuild cannot race the test)."""
    import shutil
    d = tmp_path_factory.mktemp("gds")
    from itera_guard.layout.build import cell_names
    for c in cell_names():
        f = BUILD / "gds" / f"{c}.gds"
        if not f.is_file():
            pytest.fail(f"{f} missing: run `make lib` (the layout stage) first")
        shutil.copy(f, d)
    return d
