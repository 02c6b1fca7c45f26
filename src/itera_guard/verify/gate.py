"""The build's Liberty gate (the `verify` stage of itera_guard.build): resim over every arc of every
row cell of the library's Liberty and ls_resim over the 0.40 V level-shifter file, each on both
netlist sources (netlists.py): the generator's Magic netlist within resim.TOL and the second
extraction (klayout-pex, build/kpex) within tech/extraction.yaml -> build/verify/liberty_<source>.json,
and their verdicts in build/verify/liberty.json.

What is compared, per row cell (the cells of char/library.cell_names with outputs: INV_X1, XOR2_X1,
FA_X1 today; a row cell missing from the Liberty, or a Liberty cell with outputs that is not one, is
a fault):
  * every timing/internal_power group related_pin -> output read from the Liberty: each conditional
    arc (`when`) against the simulation of the state it names, the unconditional arc against the
    largest simulated value over the states, entry by entry (resim.judge); every table of the arc
    (cell_rise/fall, rise/fall_transition, rise/fall_power) at table_points(): the four corners of
    the table's own index (smallest slew and load, largest slew and load, and the two mixed ones),
    the middle index of each, and the pin-capacitance point; the timing sense;
  * rise_capacitance, fall_capacitance and capacitance of every input pin; leakage_power of every
    `when` state and cell_leakage_power;
  * coverage: every arc of the Liberty compared at every one of its points in every table; an arc
    whose related_pin does not switch its output (by the cell's function) is a fault;
  * every entry of an unconditional arc's tables equal to the largest entry of its `when` arcs
    (worst_case_faults: the Liberty against itself, over the whole table).
The level-shifter cells of the 0.40 V file (ls_library.FILES) get the same through ls_resim.judge_ls
(one arc A->Y; leakage per state and per supply; the level-shifter attributes), at the same kind of
points of their own tables.

A missing or unreadable Liberty, a missing cell or arc, an unparsed value, a missing netlist or a
simulation that fails is a fault, never a pass; a figure passes within resim.TOL.

Outputs (out_dir, default build/verify), per source: liberty_<source>.json (pass, faults, per cell its
netlist, points, records: arc, point, figure, Liberty value, simulated value, relative error, limit,
pass; None where a kind is reported, not judged; the largest relative error per figure) and
liberty_sims_<source>.json (the simulations, for run_source(..., sims=...): a Liberty judged again
without simulating, as the tests do with damaged copies).

Shared with the generator: what resim and ls_resim share (their docstrings: the kit's model files,
ngspice and char/spice.py, the cell's function and pins from cells/<cell>/cell.yaml, the Liberty's
stated definitions), plus the list of cells (char/library.cell_names, ls_library.FILES).
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from itera_guard import ROOT
from itera_guard.char import spice
from itera_guard.char.spice import SpiceError

from . import ls_resim, resim
from .netlists import SOURCES, netlist, tolerances

BUILD = ROOT / "build"
LS_VDDL = 0.40        # the level-shifter file the gate re-simulates (the stated VddL)
MIN_POINTS = 3        # an arc compared at fewer points of a table than this is a fault in any case
WORST_REL = 1e-5      # unconditional entry against the largest of its `when` arcs: 6 printed digits


# ---------------------------------------------------------------- points and arcs from the Liberty

def table_points(cell: dict) -> list[tuple[float, float]]:
    """The (slew, load) points of a Liberty cell's tables compared: for every distinct pair of
    indices among its tables, the four corners and (middle index_1, middle index_2)."""
    idx = set()
    for arc in [*cell["arcs"].values(), *cell["cond_arcs"].values()]:
        for t in resim.TABLES:
            if t in arc:
                idx.add((tuple(float(x) for x in arc[t]["index_1"]), tuple(float(x) for x in arc[t]["index_2"])))
    pts = set()
    for i1, i2 in idx:
        if not i1 or not i2:
            continue
        for s in (i1[0], i1[-1]):
            for l in (i2[0], i2[-1]):
                pts.add((s, l))
        pts.add((i1[len(i1) // 2], i2[len(i2) // 2]))
    return sorted(pts)


def arc_names(cell: dict) -> dict[str, tuple[str, str]]:
    """{arc name as resim.judge writes it: (related pin, output)} of every arc of a Liberty cell."""
    names = {f"{p}->{o}": (p, o) for p, o in cell["arcs"]}
    names.update({f"{p}->{o} when \"{w}\"": (p, o) for p, o, w in cell["cond_arcs"]})
    return names


def coverage_faults(lib_path: Path, name: str, cell: dict, points, records: list, pairs) -> list[str]:
    """Every arc of the Liberty cell compared at every point in every table it has, its pair one of
    `pairs` (the pairs whose input switches the output by the cell's function); every input pin's
    three capacitances compared."""
    faults = []
    got: dict = {}
    for r in records:
        got.setdefault((r["arc"], r["figure"]), set()).add(tuple(r["point"] or ()))
    for pin in sorted(cell["pins"]):
        for f in ("rise_capacitance", "fall_capacitance", "capacitance"):
            if (f"pin {pin}", f) not in got:
                faults.append(f"{lib_path}: {name} pin {pin} {f}: not compared")
    for arc, pair in sorted(arc_names(cell).items()):
        if pair not in pairs:
            faults.append(f"{lib_path}: {name} {arc}: {pair[0]} does not switch {pair[1]} in any state "
                          "(cell function)")
            continue
        for t in resim.TABLES:
            have = got.get((arc, t), set())
            missing = [p for p in points if p not in have]
            if missing or len(have) < MIN_POINTS:
                faults.append(f"{lib_path}: {name} {arc} {t}: compared at {len(have)} of {len(points)} "
                              f"points (not at {missing})")
    return faults


def worst_case_faults(lib_path: Path, name: str, cell: dict) -> list[str]:
    """Every entry of every table of an unconditional arc that has `when` arcs equals the largest of
    their entries (within WORST_REL: the file's printed digits), over the whole table, not only at the
    simulated points; the `when` arcs' tables share its indices."""
    import numpy as np
    faults = []
    for (p, o), arc in sorted(cell["arcs"].items()):
        conds = {w: a for (cp, co, w), a in cell["cond_arcs"].items() if (cp, co) == (p, o)}
        if not conds:
            continue
        for t in resim.TABLES:
            if t not in arc or any(t not in a for a in conds.values()):
                continue   # resim.judge names a missing table
            tabs = [a[t] for a in conds.values()]
            if any(tb["values"].shape != arc[t]["values"].shape
                   or not np.array_equal(tb["index_1"], arc[t]["index_1"])
                   or not np.array_equal(tb["index_2"], arc[t]["index_2"]) for tb in tabs):
                faults.append(f"{lib_path}: {name} {t} {p}->{o}: the `when` arcs' tables have other indices "
                              "than the unconditional one")
                continue
            worst = np.max([tb["values"] for tb in tabs], axis=0)
            v = arc[t]["values"]
            bad = np.argwhere(np.abs(v - worst) > WORST_REL * np.abs(worst))
            for i, j in bad[:3]:
                faults.append(f"{lib_path}: {name} {t} {p}->{o} entry [{i},{j}]: unconditional {v[i, j]:.6g}, "
                              f"largest of its `when` arcs {worst[i, j]:.6g}")
            if len(bad) > 3:
                faults.append(f"{lib_path}: {name} {t} {p}->{o}: {len(bad) - 3} more entries unlike the largest "
                              "of its `when` arcs")
    return faults


# ---------------------------------------------------------------- simulations as JSON

def _key(state) -> list:
    return [[k, v] for k, v in state]


def _unkey(lst) -> tuple:
    return tuple((k, v) for k, v in lst)


def sims_to_json(sims: dict) -> dict:
    out = {k: sims[k] for k in ("inputs", "vddl") if k in sims}
    out["points"] = [list(p) for p in sims["points"]]
    if "cap_point" in sims:
        out["cap_point"] = list(sims["cap_point"])
    out["arcs"] = [{"pin": p, "out": o, "state": _key(st), "point": list(pt), "figures": figs}
                   for (p, o), by_state in sims["arcs"].items() for st, by_pt in by_state.items()
                   for pt, figs in by_pt.items()]
    out["leakage"] = [{"state": _key(st), "pW": v} for st, v in sims["leakage"].items()]
    out["pin_states"] = {p: [_key(st) for st in sorted(sts)] for p, sts in sims["pin_states"].items()}
    if "leakage_pg" in sims:
        out["leakage_pg"] = [{"when": w, "supply": s, "pW": v} for (w, s), v in sims["leakage_pg"].items()]
    return out


def sims_from_json(d: dict) -> dict:
    sims = {k: d[k] for k in ("vddl",) if k in d}
    sims["inputs"] = tuple(d["inputs"])
    sims["points"] = tuple(tuple(p) for p in d["points"])
    if "cap_point" in d:
        sims["cap_point"] = tuple(d["cap_point"])
    sims["arcs"] = {}
    for a in d["arcs"]:
        sims["arcs"].setdefault((a["pin"], a["out"]), {}).setdefault(_unkey(a["state"]), {})[
            tuple(a["point"])] = a["figures"]
    sims["leakage"] = {_unkey(x["state"]): x["pW"] for x in d["leakage"]}
    sims["pin_states"] = {p: {_unkey(s) for s in sts} for p, sts in d["pin_states"].items()}
    if "leakage_pg" in d:
        sims["leakage_pg"] = {(x["when"], x["supply"]): x["pW"] for x in d["leakage_pg"]}
    return sims


def load_sims(path: Path) -> dict:
    """{"cells": {cell: sims}, "ls": {cell: sims}} from a liberty_sims.json written by run()."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} missing: run the build's verify stage first")
    d = json.loads(path.read_text())
    return {grp: {c: sims_from_json(s) for c, s in d[grp].items()} for grp in ("cells", "ls")}


# ---------------------------------------------------------------- the gate

def _read(lib_path: Path):
    """(cells, None) or (None, fault) for a Liberty file: missing or unreadable is a fault."""
    from itera_guard.views.liberty import read_liberty
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        return None, f"{lib_path}: Liberty file not found"
    try:
        return read_liberty(lib_path), None
    except Exception as e:   # liberty-parser and float() raise several kinds: every one is a fault
        msg = str(e)
        return None, msg if str(lib_path) in msg else f"{lib_path}: unreadable: {msg}"


def _ls_cells(vddl: float) -> tuple[str, ...]:
    from itera_guard.char.ls_library import FILES
    return next(cells for v, cells in FILES if abs(v - vddl) < 1e-9)


def _row_cells() -> list[str]:
    from itera_guard.char.library import cell_names
    from itera_guard.char.logic import load_cell
    return [c for c in cell_names() if load_cell(c).outputs]


def run(build_dir: Path = BUILD, lib_path: Path | None = None, ls_lib_path: Path | None = None,
        out_dir: Path | None = None, sims: dict | None = None, ls: bool = True,
        sources=SOURCES) -> dict:
    """run_source for each netlist source (netlists.SOURCES: the generator's Magic netlist within
    resim.TOL, the klayout-pex netlist within tech/extraction.yaml `figures`); sims: {source:
    load_sims()} to judge without simulating. Writes out_dir/liberty.json (the sources' verdicts).
    Returns {"pass": every source passed, "faults": [...] (each prefixed by its source), ...}."""
    out_dir = Path(out_dir or Path(build_dir) / "verify").resolve()
    t0 = time.monotonic()
    per = {src: run_source(build_dir, lib_path, ls_lib_path, out_dir, (sims or {}).get(src) if sims else None,
                           ls, src) for src in sources}
    faults = [f"[{src}] {f}" for src, r in per.items() for f in r["faults"]]
    res = {"pass": bool(per) and all(r["pass"] for r in per.values()), "faults": faults,
           "sources": {src: {k: r[k] for k in ("pass", "json", "runs", "seconds")} for src, r in per.items()},
           "seconds": round(time.monotonic() - t0, 1), "runs": sum(r["runs"] for r in per.values())}
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "liberty.json").write_text(json.dumps(res, indent=1) + "\n")
    return dict(res, json=str(out_dir / "liberty.json"))


def run_source(build_dir: Path = BUILD, lib_path: Path | None = None, ls_lib_path: Path | None = None,
               out_dir: Path | None = None, sims: dict | None = None, ls: bool = True,
               source: str = "kpex") -> dict:
    """Judge lib_path (default build_dir/lib/ig13_typ_1p20V_25C.lib) and, if `ls`, ls_lib_path
    (default build_dir/lib/<the 0.40 V level-shifter file>) against simulations of the `source`
    netlists (netlists.netlist) within that source's limits (netlists.tolerances), write
    out_dir/liberty_<source>.json and liberty_sims_<source>.json (out_dir default build_dir/verify).
    sims: load_sims() of an earlier run: judge with those instead of simulating.
    Returns {"pass": bool, "faults": [...], "json": path, "seconds": s, "runs": ngspice runs}."""
    from itera_guard.char import ls_nldm
    from itera_guard.char.library import LIB_FILE
    from itera_guard.char.logic import load_cell
    from itera_guard.char.ls_library import lib_file
    t0 = time.monotonic()
    build_dir = Path(build_dir).resolve()
    lib_path = Path(lib_path or build_dir / "lib" / LIB_FILE).resolve()
    ls_lib_path = Path(ls_lib_path or build_dir / "lib" / lib_file(LS_VDDL)).resolve()
    out_dir = Path(out_dir or build_dir / "verify").resolve()
    run_dir = out_dir / "runs" / source
    tol, tol_ls = tolerances(source), tolerances(source, "ls")
    faults: list[str] = []
    cells_out: dict = {}
    plans = []   # (group, cell, liberty path, Liberty cell, points)

    lib, fault = _read(lib_path)
    if fault:
        faults.append(fault)
    else:
        rows = _row_cells()
        for c in rows:
            if c not in lib:
                faults.append(f"{lib_path}: no cell {c}")
        for c, cl in sorted(lib.items()):
            if c not in rows and (cl["outputs"] or cl["arcs"] or cl["cond_arcs"]):
                faults.append(f"{lib_path}: {c} has outputs but is no row cell the gate knows (cells/*/cell.yaml)")
        plans += [("cells", c, lib_path, lib[c], table_points(lib[c])) for c in rows if c in lib]
    if ls:
        lslib, fault = _read(ls_lib_path)
        if fault:
            faults.append(fault)
        else:
            for c in _ls_cells(LS_VDDL):
                if c not in lslib:
                    faults.append(f"{ls_lib_path}: no cell {c}")
                else:
                    plans.append(("ls", c, ls_lib_path, lslib[c], table_points(lslib[c])))

    # every simulation of every planned cell in one pool: ngspice held to the machine-wide slots
    jobs, nets, specs, ls_leak, failed = [], {}, {}, {}, {}
    for grp, c, _p, _cl, pts in plans:
        if not pts:
            failed.setdefault(c, []).append(f"{_p}: {c} has no table to take points from")
            continue
        if sims is not None:
            continue
        try:
            if grp == "cells":
                specs[c] = load_cell(c)
                nets[c] = netlist(build_dir, c, source, [*specs[c].inputs, *specs[c].outputs, "VDD", "VSS"])
                jobs.append((c, "leak", None))
                jobs += [(c, "arc", j) for j in resim.arc_jobs(specs[c], pts)]
            else:
                nets[c] = netlist(build_dir, c, source, ls_nldm.PINS)
                ls_leak[c] = ls_resim.simulate_ls_leakage(nets[c], LS_VDDL, run_dir / c)
                jobs += [(c, "ls_arc", pt) for pt in ls_resim.arc_points(pts)]
        except (SpiceError, OSError, ValueError) as e:
            failed.setdefault(c, []).append(f"{c}: {e}")

    def one(job):
        c, kind, j = job
        d = run_dir / c
        try:
            if kind == "leak":
                return resim.simulate_leakage(nets[c], specs[c], d)
            if kind == "arc":
                return resim.simulate_arc(nets[c], specs[c], j[0], j[1], j[2], j[3][0], j[3][1], d)
            total = ls_resim.leak_total(ls_leak[c])
            return ls_resim.simulate_ls_arc(nets[c], LS_VDDL, j[0], j[1], total, d)
        except Exception as e:   # a failed simulation is a fault of its cell, never a pass
            return SpiceError(f"{c}: simulation failed: {e}")

    jobs.sort(key=lambda j: j[1] != "ls_arc")   # the long level-shifter runs first
    from itera_guard.progress import Progress
    prog = Progress("verify", f"re-simulations on the {source} netlists", len(jobs))

    def counted(job):
        r = one(job)
        prog.step(f"{job[0]} {job[1]}")
        return r

    with ThreadPoolExecutor(max_workers=max(1, spice.SLOTS)) as ex:
        results = list(ex.map(counted, jobs))
    for job, r in zip(jobs, results):
        if isinstance(r, Exception):
            failed.setdefault(job[0], []).append(str(r))

    def of(c, kind):
        """(job payloads, results) of one cell and kind, in job order."""
        sel = [(j, r) for (cc, k, j), r in zip(jobs, results) if cc == c and k == kind]
        return [j for j, _ in sel], [r for _, r in sel]

    sims_out = {"cells": {}, "ls": {}}
    for grp, c, p, cl, pts in plans:
        records: list = []
        cell_faults = list(failed.get(c, []))
        s = None
        if cell_faults:
            pass
        elif sims is not None:
            s = sims.get(grp, {}).get(c)
            if s is None:
                cell_faults.append(f"{c}: no stored simulations")
        elif grp == "cells":
            s = resim.assemble(specs[c], of(c, "leak")[1][0], *of(c, "arc"), pts)
        else:
            s = ls_resim.assemble(ls_leak[c], *of(c, "ls_arc"), LS_VDDL, pts)
        if s is not None:
            # the table points and the pin-capacitance point (simulated in any case) are compared
            s = dict(s, points=tuple(sorted(set(pts) | {tuple(s.get("cap_point", resim.CAP_POINT))})))
            if grp == "cells":
                cell_faults += resim.judge(p, c, s, records, tol)
                pairs = set(s["arcs"])
            else:
                cell_faults += ls_resim.judge_ls(p, c, s, records, tol_ls)
                pairs = {("A", "Y")}
            cell_faults += coverage_faults(p, c, cl, list(s["points"]), records, pairs)
            cell_faults += worst_case_faults(p, c, cl)
            sims_out[grp][c] = sims_to_json(s)
        faults += cell_faults
        cells_out[c] = {"liberty": str(p), "netlist": str(nets[c].path) if c in nets else None,
                        "points": [list(x) for x in s["points"]] if s is not None else None,
                        "faults": cell_faults, "records": records}

    worst: dict = {}
    for c, d in cells_out.items():
        for r in d["records"]:
            if r["rel_error"] is None:
                continue
            kind = resim.KIND.get(r["figure"], "leakage")
            if r["rel_error"] > worst.get(kind, {}).get("rel_error", -1):
                worst[kind] = {"rel_error": r["rel_error"], "cell": c, "arc": r["arc"], "figure": r["figure"],
                               "point": r["point"], "lib": r["lib"], "sim": r["sim"], "pass": r["pass"]}
    res = {"pass": not faults, "faults": faults, "source": source, "liberty": str(lib_path),
           "ls_liberty": str(ls_lib_path) if ls else None, "tolerances": tol or resim.TOL,
           "tolerances_ls": tol_ls or resim.TOL,
           "runs": len(jobs) + len(ls_leak),
           "seconds": round(time.monotonic() - t0, 1), "largest_rel_error": worst, "cells": cells_out}
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / f"liberty_{source}.json").write_text(json.dumps(res, indent=1) + "\n")
    if sims is None:
        (out_dir / f"liberty_sims_{source}.json").write_text(json.dumps(sims_out) + "\n")
    return {"pass": res["pass"], "faults": faults, "json": str(out_dir / f"liberty_{source}.json"),
            "seconds": res["seconds"], "runs": res["runs"]}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="The Liberty gate of the verify stage on chosen files.")
    ap.add_argument("--lib", type=Path, help="single-supply Liberty (default build/lib/ig13_typ_1p20V_25C.lib)")
    ap.add_argument("--ls-lib", type=Path, help="0.40 V level-shifter Liberty (default in build/lib)")
    ap.add_argument("--out", type=Path, help="output folder (default build/verify)")
    ap.add_argument("--no-ls", action="store_true", help="leave the level-shifter file out")
    a = ap.parse_args(argv)
    r = run(BUILD, a.lib, a.ls_lib, a.out, ls=not a.no_ls)
    for f in r["faults"]:
        print(f"[verify] FAULT {f}")
    print(f"[verify] {'PASS' if r['pass'] else 'FAIL'}: {r['runs']} ngspice runs in {r['seconds']} s -> {r['json']}")
    return 0 if r["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
