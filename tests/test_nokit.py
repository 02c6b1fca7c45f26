"""A run against an unknown kit calls it nokit and stops with one clear message."""
from __future__ import annotations

import os
import subprocess
import sys

import pytest

from itera_guard import ROOT


@pytest.mark.parametrize("pdk_root", ["/nonexistent/pdk", str(ROOT / "tests")])
def test_unknown_kit_stops_with_nokit(tmp_path, pdk_root):
    env = dict(os.environ, PDK_ROOT=pdk_root, PYTHONPATH=str(ROOT / "src"))
    env.pop("PYTEST_XDIST_WORKER", None)
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                        str(ROOT / "tests" / "test_template.py")],
                       cwd=tmp_path, env=env, capture_output=True, text=True, timeout=300)
    out = r.stdout + r.stderr
    assert r.returncode == 3, out
    assert "nokit:" in out and "ihp-sg13g2" in out
    assert " passed" not in out


def test_unset_pdk_root_is_nokit(tmp_path):
    env = {k: v for k, v in os.environ.items() if k not in ("PDK_ROOT", "PYTEST_XDIST_WORKER")}
    env["PYTHONPATH"] = str(ROOT / "src")
    r = subprocess.run([sys.executable, "-m", "itera_guard.build", "--check-kit"],
                       cwd=tmp_path, env=env, capture_output=True, text=True, timeout=300)
    assert r.returncode == 3 and "nokit: PDK_ROOT is not set" in r.stderr, r.stderr
