"""Shared fixtures: the kit (or 'nokit'), one run folder per xdist worker."""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from itera_guard import ROOT
from itera_guard.kit import NoKit, kit_root

BUILD = ROOT / "build"


# Modules whose one-worker chains (a module fixture that builds or simulates, then its tests) are the
# longest of the run (`make bench-ci`, slowest tests): collected first, so that pytest-xdist starts them
# first and the other tests fill the other workers meanwhile. Only the order changes; every test runs.
START_FIRST = ("test_template.py", "test_ls_liberty.py", "test_char_kit_report.py", "test_flow_block.py",
               "test_char_independent.py", "test_shifters_indep.py", "test_ls_layout.py")


def pytest_collection_modifyitems(session, config, items):
    rank = {m: k for k, m in enumerate(START_FIRST)}
    items.sort(key=lambda it: rank.get(it.path.name, len(rank)))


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


@pytest.fixture
def specify_delays(tmp_path):
    """A function (cell, verilog, wait) -> (ns after A rises, ns after A falls) until Y moves, from
    iverilog -gspecify running the cell's model (pins A, Y) in `verilog`; A rises `wait` ns after the
    start and falls `wait` ns later."""
    import re
    import subprocess

    def run(cell: str, verilog: Path, wait: float) -> tuple[float, float]:
        tb = tmp_path / "tb.v"
        tb.write_text(f"""`timescale 1ns/1ps
module tb; reg A; wire Y; {cell} u (.A(A), .Y(Y));
  real t0;
  initial begin A = 0; #{wait}; t0 = $realtime; A = 1; @(Y); $display("AR %.4f", $realtime - t0);
    #{wait}; t0 = $realtime; A = 0; @(Y); $display("AF %.4f", $realtime - t0); $finish; end
endmodule
""")
        p = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "s.vvp"), str(tb),
                            str(verilog)], capture_output=True, text=True)
        assert p.returncode == 0, p.stderr
        out = subprocess.run(["vvp", "-n", str(tmp_path / "s.vvp")], capture_output=True, text=True).stdout
        got = dict(re.findall(r"^(AR|AF) ([0-9.]+)$", out, re.M))
        return float(got["AR"]), float(got["AF"])
    return run
