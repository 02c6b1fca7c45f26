"""Benchmark (not a test): what CI costs, stage by stage, and what it would cost at full size.

    make bench-ci                      # JOBS cores (default: all online)
    taskset -c 0,1 make bench-ci JOBS=2

Runs the build one stage at a time (`python -m itera_guard.build --stages <stage>`, a fresh build/
folder first unless --keep) and then the README's test command, and records for each the wall seconds
and the CPU seconds (user + sys of the process tree, from getrusage of the children). Prints:
  - one row per build stage and one for the tests: wall s, CPU s, core-minutes;
  - the 20 slowest tests (pytest --durations);
  - the cost per row cell and per level shifter (core-minutes) from the per-cell ledger that the
    tool runners write when IG_COST_LOG is set (itera_guard.cost), plus the fixed cost;
  - a projection to 30 row cells, 4 shifters and 3 corners on the cores of the run (bench/budget.yaml
    says how each stage grows; bench/budget_math.py the arithmetic).
Writes build/bench/ci_budget.json, ci_budget.md and cost_ledger.jsonl; nothing committed is written.
--again DIR prints the summary of a saved run again (after a change to bench/budget.yaml).
"""
from __future__ import annotations

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "bench"))

import budget_math  # noqa: E402


def _cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def timed(cmd: list[str], env: dict, log: Path) -> dict:
    """Run cmd to completion (output to log, echoed lines starting with '[' kept for progress)."""
    c0, t0 = _cpu(), time.monotonic()
    with log.open("w") as fh:
        p = subprocess.Popen(cmd, cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in p.stdout:
            fh.write(line)
            if line.startswith("[") or " passed" in line or " failed" in line:
                print("   " + line.rstrip(), flush=True)
        rc = p.wait()
    return {"rc": rc, "wall": round(time.monotonic() - t0, 1), "cpu": round(_cpu() - c0, 1)}


def slowest(log: Path, n: int = 20) -> list[tuple[float, str]]:
    rows = []
    for line in log.read_text().splitlines():
        m = re.match(r"^\s*([0-9.]+)s (call|setup|teardown)\s+(\S+)", line)
        if m:
            rows.append((float(m.group(1)), f"{m.group(2)} {m.group(3)}"))
    return sorted(rows, reverse=True)[:n]


def main(argv=None) -> int:
    from itera_guard import cost
    from itera_guard.build import STAGES
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--keep", action="store_true", help="keep build/ (default: remove it first, as a clean clone)")
    ap.add_argument("--no-tests", action="store_true")
    ap.add_argument("--again", type=Path, metavar="DIR",
                    help="no run: summarise the run saved in DIR (its ci_budget.json and cost_ledger.jsonl)")
    a = ap.parse_args(argv)
    if a.again:
        old = json.loads((a.again / "ci_budget.json").read_text())
        rows = {s: dict(r, ledger=budget_math.ledger_totals(a.again / "cost_ledger.jsonl", stage=s))
                for s, r in old["runs"].items()}
        res = budget_math.summarise(rows, a.again / "cost_ledger.jsonl", jobs=old["jobs"])
        res.update(slowest_tests=old.get("slowest_tests", []), commit=old.get("commit"), dirty=old.get("dirty"))
        print(budget_math.markdown(res))
        return 0
    out = ROOT / "build" / "bench"
    if not a.keep and (ROOT / "build").exists():
        subprocess.run(["rm", "-rf", str(ROOT / "build")], check=True)
    out.mkdir(parents=True, exist_ok=True)
    ledger = out / "cost_ledger.jsonl"
    ledger.unlink(missing_ok=True)
    env = dict(os.environ, PYTHONHASHSEED="0", OMP_NUM_THREADS="1", PYTHONPATH=str(ROOT / "src"),
               IG_COST_LOG=str(ledger))
    py = sys.executable
    rows = {}
    for s in STAGES:
        print(f"[bench] stage {s}", flush=True)
        rows[s] = timed([py, "-m", "itera_guard.build", "--jobs", str(a.jobs), "--stages", s], env, out / f"{s}.log")
        rows[s]["ledger"] = budget_math.ledger_totals(ledger, stage=s)
        if rows[s]["rc"]:
            print(f"[bench] stage {s} exited {rows[s]['rc']} (see {out / (s + '.log')})", flush=True)
    if not a.no_tests:
        print("[bench] tests", flush=True)
        env_t = dict(env, IG_COST_STAGE="tests")
        rows["tests"] = timed([py, "-m", "pytest", "-n", str(a.jobs), "-p", "xdist", "--dist", "loadgroup",
                               "--durations=20", "-q", "tests"], env_t, out / "tests.log")
        rows["tests"]["ledger"] = budget_math.ledger_totals(ledger, stage="tests")
    res = budget_math.summarise(rows, ledger, jobs=a.jobs)
    res["runs"] = {s: {k: r[k] for k in ("rc", "wall", "cpu")} for s, r in rows.items()}
    res["slowest_tests"] = slowest(out / "tests.log") if not a.no_tests else []
    res["commit"] = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                   text=True).stdout.strip()
    res["dirty"] = bool(subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                       capture_output=True, text=True).stdout.strip())
    (out / "ci_budget.json").write_text(json.dumps(res, indent=1))
    md = budget_math.markdown(res)
    (out / "ci_budget.md").write_text(md)
    print(md)
    return 0 if all(r["rc"] == 0 for r in rows.values()) else 1


if __name__ == "__main__":
    raise SystemExit(main())
