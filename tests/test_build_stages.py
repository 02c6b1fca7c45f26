"""The build's stage runner (itera_guard.build.main) with every stage stubbed: lef and block run in a
process of their own beside lslib and verify, and a failure or a crash there fails the build by name."""
from __future__ import annotations

import json
import os

import pytest

from itera_guard import build


@pytest.fixture
def stubbed(tmp_path, monkeypatch):
    """Every stage replaced by a stub that records its pid; build/ is tmp_path."""
    monkeypatch.setattr(build, "BUILD", tmp_path)
    log = tmp_path / "order.txt"

    def stub(name, result=None, crash=False):
        def f(jobs):
            with log.open("a") as fh:
                fh.write(f"{name} {os.getpid()}\n")
            if crash:
                raise RuntimeError(f"planted crash in {name}")
            return dict(result or {"pass": True})
        return f
    for s in build.STAGES:
        monkeypatch.setattr(build, f"stage_{s}", stub(s))

    def read():
        return [ln.split() for ln in log.read_text().splitlines()]
    return tmp_path, stub, read


def test_block_chain_runs_beside_lslib_and_verify(stubbed):
    tmp, _stub, read = stubbed
    assert build.main(["--jobs", "1"]) == 0
    rows = read()
    pid = {n: p for n, p in rows}
    assert sorted(pid) == sorted(build.STAGES)
    assert pid["lef"] == pid["block"] != pid["lslib"] == pid["verify"] == pid["char"]
    names = [n for n, _ in rows]
    assert names.index("char") < names.index("lef") < names.index("block")
    summary = json.loads((tmp / "summary.json").read_text())
    assert sorted(summary) == sorted(build.STAGES) and all(v["pass"] for v in summary.values())


def test_only_some_stages_run_in_order_in_one_process(stubbed):
    _tmp, _stub, read = stubbed
    assert build.main(["--jobs", "1", "--stages", "lef,block,layout"]) == 0
    rows = read()
    assert [n for n, _ in rows] == ["layout", "lef", "block"] and len({p for _, p in rows}) == 1


@pytest.mark.parametrize("where", ["lef", "block"])
def test_a_crash_in_the_branch_fails_the_build_by_name(stubbed, monkeypatch, where, capsys):
    tmp, stub, _read = stubbed
    monkeypatch.setattr(build, f"stage_{where}", stub(where, crash=True))
    assert build.main(["--jobs", "1"]) == 1
    summary = json.loads((tmp / "summary.json").read_text())
    assert summary["block"]["pass"] is False and summary["lef"]["pass"] is False
    assert "branch process ended" in summary["block"]["faults"][0]
    assert summary["verify"]["pass"] is True
    assert "block" in capsys.readouterr().err


@pytest.mark.parametrize("where", ["block", "verify"])
def test_a_failed_gate_on_either_side_fails_the_build(stubbed, monkeypatch, where, capsys):
    tmp, stub, _read = stubbed
    monkeypatch.setattr(build, f"stage_{where}", stub(where, {"pass": False, "faults": ["planted"]}))
    assert build.main(["--jobs", "1"]) == 1
    summary = json.loads((tmp / "summary.json").read_text())
    assert [s for s, v in summary.items() if v["pass"] is False] == [where]
    assert where in capsys.readouterr().err
