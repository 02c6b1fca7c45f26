"""What the tools cost: the runner every external tool goes through, and the CI budget's arithmetic.

`run(cmd, ...)` is subprocess.run with a time-out on every call and the child's own rusage kept. The
time-out (TIMEOUTS by the tool's name, else DEFAULT_TIMEOUT; a caller may pass its own) is a limit on
a hung tool, many times any run measured here, never a pass mark: on expiry the tool is killed and
subprocess.TimeoutExpired (which names the command and the seconds) is raised, so the gate calling it
fails. When IG_COST_LOG names a file, one
JSON line per tool run is appended to it (tool, cell, stage, CPU and wall seconds). The cell is the
first path component of the run folder (or of an argument) that names a cell of cells/; runs that
name none are the fixed cost. bench/ci_budget.py reads the ledger; nothing else does, and without
IG_COST_LOG nothing is written.
"""
from __future__ import annotations

import json
import os
import subprocess
import time
from pathlib import Path

from itera_guard import ROOT


# seconds per tool run; the longest measured on 2 cores: an ORFS block run (make) ~6 min, a kit DRC
# run of the block ~2 min, an ngspice run of the shifters' Monte Carlo batch or a sweep row ~2 min
TIMEOUTS = {"make": 3600, "openroad": 1800, "sta": 900, "ngspice": 1800, "magic": 900, "iverilog": 300,
            "vvp": 900}
DEFAULT_TIMEOUT = 3600       # python (the kit's run_drc.py, run_lvs.py; kpex), klayout and the rest


def timeout_for(cmd) -> float:
    args = [str(c) for c in cmd] if not isinstance(cmd, str) else cmd.split()
    return TIMEOUTS.get(Path(args[0]).name, DEFAULT_TIMEOUT)


class _Popen(subprocess.Popen):
    """Popen that reaps its child with wait4, so the child's own CPU seconds are known."""
    rusage = None

    def _try_wait(self, wait_flags):  # CPython's Popen reaps through this method
        try:
            pid, sts, ru = os.wait4(self.pid, wait_flags)
        except ChildProcessError:
            return (self.pid, 0)
        if pid == self.pid:
            self.rusage = ru
        return (pid, sts)


_CELLS: list[str] | None = None


def _cells() -> list[str]:
    global _CELLS
    if _CELLS is None:
        d = ROOT / "cells"
        _CELLS = sorted((p.name for p in d.iterdir() if (p / "cell.yaml").is_file()), key=len, reverse=True) \
            if d.is_dir() else []
    return _CELLS


def cell_of(*places) -> str:
    """The cell a run belongs to: a path component (or its prefix before '_<corner>') naming a cell."""
    names = _cells()
    for place in places:
        if place is None:
            continue
        for part in reversed(Path(str(place)).parts):
            for n in names:
                if part == n or part.startswith(n + "_") or part.startswith(n + "."):
                    return n
    return ""


def run(cmd, *, cwd=None, env=None, input=None, timeout=None, capture_output=False, text=False,
        stdin=None, stdout=None, stderr=None, check=False, cell: str | None = None) -> subprocess.CompletedProcess:
    """subprocess.run with a time-out (timeout, else timeout_for(cmd)) and the child's CPU seconds
    written to the ledger (IG_COST_LOG)."""
    if timeout is None:
        timeout = timeout_for(cmd)
    if capture_output:
        stdout = stderr = subprocess.PIPE
    t0 = time.monotonic()
    with _Popen(cmd, cwd=cwd, env=env, stdin=subprocess.PIPE if input is not None else stdin,
                stdout=stdout, stderr=stderr, text=text) as p:
        try:
            out, err = p.communicate(input, timeout=timeout)
        except subprocess.TimeoutExpired:
            p.kill()
            p.communicate()
            raise subprocess.TimeoutExpired(p.args, timeout) from None
        except BaseException:
            p.kill()
            raise
        rc = p.poll()
    _log(cmd, cwd, cell, p.rusage, time.monotonic() - t0)
    cp = subprocess.CompletedProcess(p.args, rc, out, err)
    if check:
        cp.check_returncode()
    return cp


def _log(cmd, cwd, cell, ru, wall: float) -> None:
    path = os.environ.get("IG_COST_LOG")
    if not path:
        return
    args = [str(c) for c in cmd] if not isinstance(cmd, str) else [cmd]
    rec = {"tool": Path(args[0]).name, "cell": cell if cell is not None else cell_of(cwd, *args[1:]),
           "stage": os.environ.get("IG_COST_STAGE", ""), "wall": round(wall, 3),
           "cpu": round(ru.ru_utime + ru.ru_stime, 3) if ru is not None else None}
    line = json.dumps(rec) + "\n"
    with open(path, "a") as fh:  # one short write per line: appends from many processes stay whole
        fh.write(line)


# ---------------------------------------------------------------- the benchmark's arithmetic

def read_ledger(path) -> list[dict]:
    p = Path(path)
    if not p.is_file():
        return []
    out = []
    for i, line in enumerate(p.read_text().splitlines(), 1):
        try:
            out.append(json.loads(line))
        except json.JSONDecodeError:
            raise ValueError(f"{p}:{i}: not a ledger line: {line[:80]!r}") from None
    return out


def ledger_totals(path, stage: str) -> dict:
    """CPU seconds of the tool runs of one stage, by cell ('' = not a cell's)."""
    tot: dict[str, float] = {}
    for r in read_ledger(path):
        if r.get("stage") == stage:
            tot[r["cell"]] = round(tot.get(r["cell"], 0.0) + (r["cpu"] or 0.0), 2)
    return tot


def load_budget(path=None) -> dict:
    from itera_guard import read_yaml
    p = Path(path) if path else ROOT / "bench" / "budget.yaml"
    b = read_yaml(p, ValueError)
    for k in ("targets", "projection", "scaling"):
        if not isinstance(b, dict) or k not in b:
            raise ValueError(f"{p}: no '{k}' section")
    bad = {k: v for k, v in b["scaling"].items() if v not in UNITS}
    if bad:
        raise ValueError(f"{p}: scaling {bad}: each stage scales as one of {UNITS}")
    return b


UNITS = ("fixed", "cells", "row", "row_corner", "shifter", "shifter_corner")


def kinds() -> dict[str, str]:
    """Each cell's kind for the budget: 'row', 'shifter' or 'fixed' (the tap)."""
    from itera_guard.layout.build import cell_names, is_level_shifter
    return {c: ("fixed" if c == "TAP" else "shifter" if is_level_shifter(c) else "row") for c in cell_names()}


def _count(unit: str, n_row: float, n_shift: float, corners: float) -> float:
    return {"fixed": 1, "cells": n_row + n_shift, "row": n_row, "row_corner": n_row * corners,
            "shifter": n_shift, "shifter_corner": n_shift * corners}[unit]


def summarise(rows: dict, ledger, jobs: int, budget: dict | None = None) -> dict:
    """Stage table, cost per row cell and per shifter (core-minutes), and the projection.

    A stage's CPU seconds split into the tool runs the ledger attributes to a row cell or a shifter
    and the rest (Python, tools that name no cell). bench/budget.yaml `scaling` says how each stage
    grows: a row cell's tool runs with the row cells (times the corners where the stage's unit says
    `_corner`), a shifter's with the shifters (likewise), the rest with the stage's unit. Today's
    library has one corner (budget `corners_now`). The wall time at a size is its CPU over the cores
    times the parallel efficiency of the measured run (CPU / (wall x jobs)), which holds only as far as
    the stages stay as parallel at the larger size."""
    budget = budget or load_budget()
    kind = kinds()
    n = {k: sum(1 for v in kind.values() if v == k) for k in ("row", "shifter")}
    now_c = budget.get("corners_now", 1)
    P = budget["projection"]
    table, per_row, per_shift, big = [], 0.0, 0.0, 0.0
    for s, r in rows.items():
        led = r.get("ledger", {})
        by = {"row": 0.0, "shifter": 0.0}
        for c, v in led.items():
            if kind.get(c) in by:
                by[kind[c]] += v
        rest = max(0.0, r["cpu"] - by["row"] - by["shifter"])
        unit = budget["scaling"].get(s, "fixed")
        cor = unit.endswith("_corner")
        table.append({"stage": s, "wall": r["wall"], "cpu": r["cpu"], "core_min": round(r["cpu"] / 60, 1),
                      "row_cpu": round(by["row"], 1), "shifter_cpu": round(by["shifter"], 1),
                      "rest_cpu": round(rest, 1), "scales": unit, "rc": r["rc"]})
        # each row cell's and shifter's own cost today, and the stage at the projected size
        row_unit = by["row"] / n["row"] if n["row"] else 0.0
        sh_unit = by["shifter"] / n["shifter"] if n["shifter"] else 0.0
        per_row += row_unit
        per_shift += sh_unit
        scale_now = _count(unit, n["row"], n["shifter"], now_c)
        scale_big = _count(unit, P["row_cells"], P["shifters"], P["corners"])
        big += (row_unit * P["row_cells"] * (P["corners"] / now_c if cor else 1)
                + sh_unit * P["shifters"] * (P["corners"] / now_c if cor else 1)
                + (rest * scale_big / scale_now if scale_now else rest))
    wall = sum(r["wall"] for r in rows.values())
    cpu = sum(r["cpu"] for r in rows.values())
    eff = min(1.0, cpu / (wall * jobs)) if wall else 1.0
    proj = {"cores": jobs, "core_min": round(big / 60, 1), "wall_min": round(big / 60 / (jobs * eff), 1),
            "efficiency": round(eff, 2)}
    return {"jobs": jobs, "wall_min": round(wall / 60, 1), "core_min": round(cpu / 60, 1), "stages": table,
            "cells": n, "per_row_cell_core_min": round(per_row / 60, 2),
            "per_shifter_core_min": round(per_shift / 60, 2), "projection": proj, "budget": budget}


def markdown(res: dict) -> str:
    B = res["budget"]
    L = [f"# CI budget: {res['jobs']} jobs, commit {res.get('commit', '?')}{' (dirty tree)' if res.get('dirty') else ''}",
         "", "| stage | wall s | CPU s | core-min | row cells' tools s | shifters' tools s | rest s | rest scales with |",
         "|---|---:|---:|---:|---:|---:|---:|---|"]
    for t in res["stages"]:
        L.append(f"| {t['stage']}{' (FAILED)' if t['rc'] else ''} | {t['wall']} | {t['cpu']} | {t['core_min']} | "
                 f"{t['row_cpu']} | {t['shifter_cpu']} | {t['rest_cpu']} | {t['scales']} |")
    lim = B["targets"].get(res["jobs"], B["targets"].get(str(res["jobs"])))
    L += [f"| **build + tests** | **{res['wall_min']} min** | | **{res['core_min']}** | | | | |", "",
          f"Target for the whole `.ci/run` on {res['jobs']} cores (bench/budget.yaml): {lim} min "
          "(the bench times the build and the tests, not the set-up of the venvs).", "",
          f"Cells: {res['cells']['row']} row cells, {res['cells']['shifter']} level shifters. Tool time of "
          f"one row cell {res['per_row_cell_core_min']} core-min, of one shifter {res['per_shifter_core_min']} "
          "core-min (their tool runs in every stage and the tests; the rest is in 'rest').", ""]
    P, p = B["projection"], res["projection"]
    plim = P["limit_min"].get(p["cores"], P["limit_min"].get(str(p["cores"])))
    L.append(f"Projection to {P['row_cells']} row cells, {P['shifters']} shifters, {P['corners']} corners on "
             f"{p['cores']} cores: {p['core_min']} core-minutes, about {p['wall_min']} min wall at this run's "
             f"parallel efficiency {p['efficiency']} (limit {plim} min).")
    if res.get("slowest_tests"):
        L += ["", "Slowest 20 tests (wall s, under xdist):", ""] + [f"- {s:.1f} s {n}" for s, n in res["slowest_tests"]]
    return "\n".join(L) + "\n"
