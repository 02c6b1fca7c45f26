"""The CI budget's arithmetic (bench/ci_budget.py, `make bench-ci`): the tool-cost ledger that
itera_guard.cost.run writes when IG_COST_LOG is set, read and summed per stage and cell; the stage
table, the cost per row cell and per shifter, and the projection to full size (bench/budget.yaml).
A benchmark's helper, not part of the library."""
from __future__ import annotations

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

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
