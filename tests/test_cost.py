"""The tool runner every external tool goes through (itera_guard.cost.run) behaves as subprocess.run,
keeps each child's own CPU seconds in the ledger only when asked, and attributes them to the right
cell; the budget's arithmetic scales each stage as bench/budget.yaml says; progress lines count."""
from __future__ import annotations

import io
import subprocess
import sys
import time

import pytest

from itera_guard import ROOT, cost

sys.path.insert(0, str(ROOT / "bench"))
import budget_math  # noqa: E402  (the CI budget's arithmetic, bench/budget_math.py)
from itera_guard.progress import Progress


def test_run_is_subprocess_run(tmp_path, monkeypatch):
    monkeypatch.delenv("IG_COST_LOG", raising=False)
    p = cost.run([sys.executable, "-c", "import sys; print('out'); print('err', file=sys.stderr); sys.exit(3)"],
                 capture_output=True, text=True, cwd=tmp_path)
    assert (p.returncode, p.stdout, p.stderr) == (3, "out\n", "err\n")
    with pytest.raises(subprocess.CalledProcessError):
        cost.run([sys.executable, "-c", "raise SystemExit(1)"], check=True)
    p = cost.run([sys.executable, "-c", "import sys; print(sys.stdin.read().upper())"], input="abc",
                 capture_output=True, text=True)
    assert p.stdout == "ABC\n"
    with pytest.raises(subprocess.TimeoutExpired):
        cost.run([sys.executable, "-c", "import time; time.sleep(5)"], timeout=0.5)
    assert list(tmp_path.iterdir()) == []          # no ledger without IG_COST_LOG


def test_ledger_keeps_the_childs_cpu_and_its_cell(tmp_path, monkeypatch):
    led = tmp_path / "ledger.jsonl"
    monkeypatch.setenv("IG_COST_LOG", str(led))
    monkeypatch.setenv("IG_COST_STAGE", "char")
    run_dir = tmp_path / "char" / "FA_X1" / "A_S_00_3"
    run_dir.mkdir(parents=True)
    busy = "s = 0\nfor i in range(3_000_000): s += i"
    cost.run([sys.executable, "-c", busy], cwd=run_dir)
    cost.run([sys.executable, "-c", "pass"], cwd=tmp_path)
    recs = budget_math.read_ledger(led)
    assert [r["cell"] for r in recs] == ["FA_X1", ""] and all(r["stage"] == "char" for r in recs)
    assert recs[0]["cpu"] > 0.05 and recs[0]["cpu"] > 3 * recs[1]["cpu"]
    assert budget_math.ledger_totals(led, "char")["FA_X1"] == pytest.approx(recs[0]["cpu"], abs=0.01)
    assert budget_math.ledger_totals(led, "tests") == {}


@pytest.mark.parametrize("place, cell", [
    ("build/shifters/sweep/LS_DIODE_X1/tt_300mV", "LS_DIODE_X1"),     # not LS_DIODE_NOTD_X1 or a prefix
    ("build/shifters/sweep/LS_DIODE_NOTD_X1/tt_300mV", "LS_DIODE_NOTD_X1"),
    ("build/char/XOR2_X1/A_Y_B0_3", "XOR2_X1"),
    ("build/pex/INV_X1.gds", "INV_X1"),
    ("build/flow/run", ""),
])
def test_cell_of(place, cell):
    assert cost.cell_of(place) == cell


def test_bad_ledger_line_is_named(tmp_path):
    f = tmp_path / "l.jsonl"
    f.write_text('{"tool": "x", "cell": "", "stage": "a", "wall": 1, "cpu": 1}\nnot json\n')
    with pytest.raises(ValueError, match=f"{f}:2: not a ledger line"):
        budget_math.read_ledger(f)


def _budget(**scaling):
    return {"targets": {8: 20}, "corners_now": 1, "scaling": scaling,
            "projection": {"row_cells": 30, "shifters": 4, "corners": 3, "limit_min": {8: 60}}}


def test_projection_scales_each_part_by_its_unit(monkeypatch):
    """Today 3 row cells and 2 shifters (kinds), one corner: a row cell's char run grows x30/3 cells and
    x3 corners, a shifter's x4/2, the rest of a stage by its unit."""
    monkeypatch.setattr(budget_math, "kinds", lambda: {"A": "row", "B": "row", "C": "row", "L": "shifter",
                                                "M": "shifter", "TAP": "fixed"})
    rows = {"char": {"wall": 10, "cpu": 100, "rc": 0, "ledger": {"A": 30, "B": 30, "C": 30}},
            "shifters": {"wall": 10, "cpu": 60, "rc": 0, "ledger": {"L": 20, "M": 20, "": 5}},
            "block": {"wall": 10, "cpu": 40, "rc": 0, "ledger": {}}}
    res = budget_math.summarise(rows, None, jobs=8, budget=_budget(char="row_corner", shifters="shifter", block="fixed"))
    # char: 30 s x 30 cells x 3 corners + rest 10 x 90/3;  shifters: 20 x 4 + rest 20 x 4/2;  block 40
    want = 30 * 30 * 3 + 10 * 90 / 3 + 20 * 4 + 20 * 4 / 2 + 40
    assert res["projection"]["core_min"] == pytest.approx(want / 60, abs=0.05)
    assert res["per_row_cell_core_min"] == pytest.approx(30 / 60, abs=0.005)
    assert res["per_shifter_core_min"] == pytest.approx(20 / 60, abs=0.005)
    # a row cell's cost counted as a shifter's (min for max of the kinds) would change the figure
    swapped = dict(rows, char=dict(rows["char"], ledger={"L": 45, "M": 45}))
    other = budget_math.summarise(swapped, None, jobs=8, budget=_budget(char="row_corner", shifters="shifter",
                                                                  block="fixed"))
    assert other["projection"]["core_min"] != res["projection"]["core_min"]


def test_bad_budget_is_named(tmp_path):
    f = tmp_path / "b.yaml"
    f.write_text("targets: {8: 20}\nprojection: {}\nscaling: {char: per_cell}\n")
    with pytest.raises(ValueError, match=f"{f}: scaling .*per_cell"):
        budget_math.load_budget(f)
    f.write_text("targets: {8: 20}\n")
    with pytest.raises(ValueError, match="no 'projection' section"):
        budget_math.load_budget(f)


def test_the_budget_holds_the_issue_targets():
    b = budget_math.load_budget()
    assert b["targets"] == {8: 20, 2: 90}
    assert b["projection"] == {"row_cells": 30, "shifters": 4, "corners": 3, "limit_min": {8: 60, 2: 120}}


def test_progress_counts_to_the_total():
    out = io.StringIO()
    p = Progress("sweep", "points", 3, every=1e9, stream=out)
    for k in range(3):
        p.step(f"p{k}")
    lines = out.getvalue().splitlines()
    assert lines[0].startswith("[sweep] points: 3 to run") and lines[-1].startswith("[sweep] points: 3/3 done, last p2")
    assert len(lines) == 2          # throttled: the first and the last


def test_every_tool_call_has_a_time_out(monkeypatch):
    """A hung tool is killed at its time-out and the call fails naming the command: by the caller's
    limit, by the tool's entry in TIMEOUTS, or by DEFAULT_TIMEOUT for a tool not listed."""
    import subprocess
    t0 = time.monotonic()
    with pytest.raises(subprocess.TimeoutExpired, match=r"sleep.*0.3 seconds"):
        cost.run(["sleep", "30"], timeout=0.3)
    monkeypatch.setitem(cost.TIMEOUTS, "sleep", 0.3)
    with pytest.raises(subprocess.TimeoutExpired, match=r"sleep"):
        cost.run(["sleep", "30"])
    monkeypatch.delitem(cost.TIMEOUTS, "sleep")
    monkeypatch.setattr(cost, "DEFAULT_TIMEOUT", 0.3)
    with pytest.raises(subprocess.TimeoutExpired, match=r"sleep"):
        cost.run(["sleep", "30"])
    assert time.monotonic() - t0 < 10
    assert cost.run(["true"]).returncode == 0          # a call inside its limit is untouched
    assert cost.timeout_for(["/usr/bin/ngspice", "-b"]) == cost.TIMEOUTS["ngspice"]


def test_no_tool_is_run_around_the_timed_runner():
    """Every external tool of src/ goes through cost.run (so it has a time-out): no other subprocess
    call in the library's code."""
    import re
    from itera_guard import ROOT
    bad = []
    for f in sorted((ROOT / "src").rglob("*.py")):
        if f.name == "cost.py":
            continue
        for k, line in enumerate(f.read_text().splitlines(), 1):
            if re.search(r"subprocess\.(run|Popen|call|check_call|check_output)\(|os\.system\(", line):
                bad.append(f"{f.relative_to(ROOT)}:{k}")
    assert bad == []
