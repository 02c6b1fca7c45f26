"""The block's gates, one function each; every judge reads a result file (the kit tools and ORFS
exit 0 on many failures) and returns {'gate', 'ok', 'faults', ...}."""
from __future__ import annotations

import json
import re
from pathlib import Path

from .run import NUM_CORES

def judge_route(rpt: Path, route_json: Path, route_log: Path) -> dict:
    """Detailed routing, from three results that must agree on zero: no 'violation type:' line in
    the DRC report (a clean run writes it empty, so an empty report alone proves nothing),
    drc_errors == 0 in the metrics, and the route log's last 'Number of violations = N.' line
    (the detailed router's final count, followed by its 'Complete detail routing.') with N == 0.
    `violations` is the largest of the three counts."""
    rpt, route_json, route_log = Path(rpt), Path(route_json), Path(route_log)
    v = {"gate": "route", "ok": False, "violations": None, "faults": []}
    for f, what in ((rpt, "route DRC report"), (route_json, "route metrics"), (route_log, "route log")):
        if not f.is_file():
            v["faults"].append(f"{f}: {what} missing")
    if v["faults"]:
        return v
    n_rpt = sum(1 for line in rpt.read_text(errors="replace").splitlines() if "violation type:" in line)
    try:
        metrics = json.loads(route_json.read_text())
        n_json = int(metrics["detailedroute__route__drc_errors"])
    except (ValueError, KeyError, TypeError) as e:
        v["faults"].append(f"{route_json}: no readable detailedroute__route__drc_errors ({e})")
        return v
    log = route_log.read_text(errors="replace")
    counts = [int(m.group(1)) for m in re.finditer(r"Number of violations = (\d+)\.", log)]
    done = log.rfind("Complete detail routing.")
    if not counts or done < 0 or log.rfind("Number of violations =") > done:
        v["faults"].append(f"{route_log}: no final 'Number of violations' before 'Complete detail routing.' "
                           f"(detailed routing did not finish)")
        return v
    n_log = counts[-1]
    v["violations"] = max(n_rpt, n_json, n_log)
    if n_rpt:
        v["faults"].append(f"{rpt}: {n_rpt} 'violation type:' lines")
    if n_json:
        v["faults"].append(f"{route_json}: detailedroute__route__drc_errors = {n_json}")
    if n_log:
        v["faults"].append(f"{route_log}: final Number of violations = {n_log}")
    v["ok"] = not v["faults"]
    return v


def judge_access(logs: list[Path]) -> dict:
    """Pin access: no DRT-0073 in any log; '#stdCellPinNoAp = N' present and N == 0 everywhere."""
    v = {"gate": "access", "ok": False, "pins_without_access": None, "faults": []}
    seen, worst = 0, 0
    for log in logs:
        log = Path(log)
        if not log.is_file():
            v["faults"].append(f"{log}: log missing")
            continue
        for line in log.read_text(errors="replace").splitlines():
            if "DRT-0073" in line:
                v["faults"].append(f"{log}: {line.strip()[:160]}")
                worst = max(worst, 1)
            m = re.search(r"#stdCellPinNoAp\s*=\s*(\d+)", line)
            if m:
                seen += 1
                n = int(m.group(1))
                worst = max(worst, n)
                if n:
                    v["faults"].append(f"{log}: #stdCellPinNoAp = {n}")
    if not seen:
        v["faults"].append(f"no '#stdCellPinNoAp' line in {[str(x) for x in logs]} (pin access not run)")
    v["pins_without_access"] = worst if seen else None
    v["ok"] = not v["faults"]
    return v


def read_def_cells(def_file: Path) -> dict:
    """COMPONENTS (name, master, status, x, y) and ROWs (x, y, sites, step) of a DEF."""
    text = Path(def_file).read_text()
    comps = re.findall(r"^\s*-\s+(\S+)\s+(\S+)(?:\s+\+\s+SOURCE\s+\w+)?\s+\+\s+(PLACED|FIXED|UNPLACED|COVER)"
                       r"(?:\s+\(\s*(-?\d+)\s+(-?\d+)\s*\))?", text, re.M)
    m = re.search(r"^COMPONENTS\s+(\d+)", text, re.M)
    rows = [(int(x), int(y), int(n), int(step)) for x, y, n, step in
            re.findall(r"^ROW\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)\s+\S+\s+DO\s+(\d+)\s+BY\s+1\s+STEP\s+(\d+)\s+0",
                       text, re.M)]
    u = re.search(r"^UNITS\s+DISTANCE\s+MICRONS\s+(\d+)", text, re.M)
    return {"declared": int(m.group(1)) if m else None, "components": comps, "rows": rows,
            "units": int(u.group(1)) if u else None}


def judge_netlist(def_file: Path, lef: dict, expected: dict, required=(), tap: str = "TAP") -> dict:
    """The routed block holds library cells only: exactly the `expected` logic cells (the block
    Verilog's instances, spec.block_instances), at least one of every `required` cell (the row
    cells, spec.row_cells), TAPs from tapcell (TAP_*) and as filler (FILLER_*), and every row site
    covered (no gap breaks NWell or rings)."""
    def_file = Path(def_file)
    v = {"gate": "netlist", "ok": False, "cells": {}, "faults": []}
    if not def_file.is_file():
        v["faults"].append(f"{def_file}: routed DEF missing")
        return v
    d = read_def_cells(def_file)
    comps, macros = d["components"], lef["macros"]
    if d["units"] != 1000:
        v["faults"].append(f"{def_file}: UNITS DISTANCE MICRONS {d['units']}, expected 1000")
    if d["declared"] is None or d["declared"] != len(comps):
        v["faults"].append(f"{def_file}: COMPONENTS declares {d['declared']}, read {len(comps)}")
    counts: dict[str, int] = {}
    for name, master, status, *_ in comps:
        counts[master] = counts.get(master, 0) + 1
        if master not in macros:
            v["faults"].append(f"{def_file}: instance {name} of '{master}', not a library cell")
        if status not in ("PLACED", "FIXED"):
            v["faults"].append(f"{def_file}: instance {name} is {status}")
    v["cells"] = dict(sorted(counts.items()))
    for c, n in expected.items():
        if counts.get(c, 0) != n:
            v["faults"].append(f"{def_file}: {counts.get(c, 0)} {c}, expected {n}")
    for c in required:
        if not counts.get(c):
            v["faults"].append(f"{def_file}: no {c} in the routed block (every row cell must be used)")
    taps = sum(1 for name, master, *_ in comps if master == tap and not name.startswith("FILLER"))
    fills = sum(1 for name, master, *_ in comps if master == tap and name.startswith("FILLER"))
    v["taps"], v["fillers"] = taps, fills
    if not taps:
        v["faults"].append(f"{def_file}: no {tap} placed by tapcell")
    if not fills:
        v["faults"].append(f"{def_file}: no {tap} placed as filler")
    row_sites = sum(n for _, _, n, _ in d["rows"])
    site_w = d["rows"][0][3] if d["rows"] else 0
    used = sum(macros[m]["size"][0] for _, m, *_ in comps if m in macros) // site_w if site_w else 0
    v["row_sites"], v["used_sites"] = row_sites, used
    if not row_sites or used != row_sites:
        v["faults"].append(f"{def_file}: cells cover {used} of {row_sites} row sites (rows not filled)")
    v["ok"] = not v["faults"]
    return v


UNCONSTRAINED = 1e29   # OpenSTA's slack of an output without a path of that kind is about 1e30


def worst_slacks(endpoints: list[tuple[str, float, float]]) -> dict:
    """The worst (least) setup slack and the worst (least) hold slack over the outputs, from
    (name, setup slack, hold slack) rows; an output with no path of a kind (slack above
    UNCONSTRAINED, or not a number) is listed under that kind, never read as a slack."""
    res = {"setup_slack": None, "hold_slack": None, "no_setup": [], "no_hold": []}
    for name, smax, smin in endpoints:
        for key, miss, x in (("setup_slack", "no_setup", smax), ("hold_slack", "no_hold", smin)):
            if not (x == x) or abs(x) > UNCONSTRAINED:
                res[miss].append(name)
            elif res[key] is None or x < res[key]:
                res[key] = x
    return res


def _read_sta(sta_txt: Path) -> tuple[dict, list]:
    """sta.txt (run.run_sta) as {key: number} and [(output, setup slack, hold slack)]; ValueError
    names a line that is not one of those."""
    vals, ends = {}, []
    for k, line in enumerate(sta_txt.read_text().splitlines(), 1):
        tok = line.split()
        if not tok:
            continue
        if tok[0] == "endpoint" and len(tok) == 4:
            ends.append((tok[1], float(tok[2]), float(tok[3])))
        elif len(tok) == 2 and tok[0] not in vals:
            vals[tok[0]] = float(tok[1])
        else:
            raise ValueError(f"line {k} not understood: {line!r}")
    return vals, ends


LIMIT_KEYS = {"max_transition": "max_slew", "max_capacitance": "max_cap", "max_fanout": "max_fanout"}


def judge_limits(sta_txt: Path, spec: dict) -> dict:
    """Timing and electrical limits from our STA: the worst setup and hold slack over the outputs
    >= 0 at the spec period, every output with both paths; worst transition/capacitance/fanout
    (STA limit - slack) within the spec limits, each STA limit a finite positive number; no
    violations; nothing that is not a number."""
    sta_txt = Path(sta_txt)
    v = {"gate": "timing", "ok": False, "faults": []}
    keys = ("outputs", "max_slew_slack", "max_slew_limit", "max_cap_slack", "max_cap_limit", "max_fanout_slack",
            "max_fanout_limit", "slew_violations", "cap_violations", "fanout_violations")
    try:
        s, ends = _read_sta(sta_txt)
        vals = {k: s[k] for k in keys}
        lim = {k: float(spec["limits"][k]) for k in LIMIT_KEYS}
    except FileNotFoundError:
        v["faults"].append(f"{sta_txt}: STA result missing")
        return v
    except (ValueError, KeyError, TypeError) as e:
        v["faults"].append(f"{sta_txt}: unreadable STA result or spec limits ({type(e).__name__}: {e})")
        return v
    nan = [k for k, x in vals.items() if not (x == x) or abs(x) == float("inf")]
    if nan:
        v["faults"].append(f"{sta_txt}: not a finite number: {', '.join(nan)}")
        return v
    w = worst_slacks(ends)
    seen = {k: vals[f"{p}_limit"] - vals[f"{p}_slack"] for k, p in LIMIT_KEYS.items()}
    v.update(wns=min(0.0, w["setup_slack"]) if w["setup_slack"] is not None else None,
             setup_slack=w["setup_slack"], hold_slack=w["hold_slack"], period=spec["clock"]["period"],
             **{f"worst_{k.split('_', 1)[1]}": round(x, 6) for k, x in seen.items()})
    if not vals["outputs"] or len(ends) != vals["outputs"]:
        v["faults"].append(f"{sta_txt}: {len(ends)} output slack lines for {vals['outputs']:g} outputs")
    if w["setup_slack"] is None or w["hold_slack"] is None:
        v["faults"].append(f"{sta_txt}: no constrained path (setup slack {w['setup_slack']}, hold slack "
                           f"{w['hold_slack']})")
    for kind in ("setup", "hold"):
        if w[f"no_{kind}"]:
            v["faults"].append(f"{sta_txt}: no {kind} path to {', '.join(w[f'no_{kind}'])}")
        x = w[f"{kind}_slack"]
        if x is not None and x < 0:
            extra = f" at period {spec['clock']['period']}" if kind == "setup" else ""
            v["faults"].append(f"{sta_txt}: {kind} slack {x:.4f} ns < 0{extra}")
    for k, p in LIMIT_KEYS.items():
        if not 0 < vals[f"{p}_limit"] < UNCONSTRAINED:
            v["faults"].append(f"{sta_txt}: STA has no {k} ({p}_limit {vals[f'{p}_limit']:g})")
        if seen[k] > lim[k] + 1e-9:
            v["faults"].append(f"{sta_txt}: worst {k.split('_', 1)[1]} {seen[k]:.4g} above spec {k} {lim[k]}")
    for k in ("slew_violations", "cap_violations", "fanout_violations"):
        if vals[k]:
            v["faults"].append(f"{sta_txt}: {int(vals[k])} {k.replace('_', ' ')}")
    v["ok"] = not v["faults"]
    return v


def judge_drc(gds: Path, top: str, run_dir: Path, threads: int = NUM_CORES) -> dict:
    from ..signoff.drc import DrcRunError, run_drc

    v = {"gate": "drc", "ok": False, "count": None, "faults": []}
    try:
        r = run_drc(gds, top, run_dir, threads=threads)
    except DrcRunError as e:
        v["faults"].append(str(e))
        return v
    v["count"] = r.total
    v["per_rule"] = dict(sorted(r.per_rule.items()))
    v["seconds"] = round(r.seconds, 1)
    if r.total:
        v["faults"].append(f"{r.lyrdb}: {r.summary()}")
    v["ok"] = not v["faults"]
    return v


def judge_lvs(gds: Path, cdl: Path, top: str, run_dir: Path) -> dict:
    """Kit LVS (deep) through the sign-off helper (signoff.lvs.run_lvs): pass only when every pair
    of the .lvsdb cross-reference matches and the log says 'Netlists match'."""
    from ..signoff.lvs import LvsInputError, run_lvs

    v = {"gate": "lvs", "ok": False, "match": False, "faults": []}
    try:
        r = run_lvs(gds, cdl, top, run_dir)
    except LvsInputError as e:
        v["faults"].append(str(e))
        return v
    v["match"] = bool(r.match)
    v["seconds"] = round(r.seconds, 1)
    v["faults"] += [f"{r.lvsdb or run_dir}: {x}" for x in r.reasons[:20]]
    v["ok"] = v["match"] and not r.reasons
    return v



PATH_TOL = 0.05     # simulated and STA delay within 5 % (path and stage) ...
PATH_FLOOR = 0.002  # ... or 2 ps (a stage), as the Liberty's own bench judges an arc


def compare_path(rpt: Path, path: dict, sim: dict, derate: float, kind: str = "max", tol: float = PATH_TOL,
                 floor: float = PATH_FLOOR, stage_tol: float = PATH_TOL) -> tuple[list[str], dict]:
    """Faults and figures of a simulated path (pathsim.simulate) against the STA's (pathsim.read_path):
    every stage within stage_tol or floor ns of the STA's cell delay, the path within tol (derate out)."""
    from .pathsim import sta_delay

    faults = []
    sta = sta_delay(path, derate)
    got = sim["cells"] + sim["wires"] / derate
    for s in sim["stages"]:
        want = s["sta"] / derate
        if abs(s["delay"] - want) > max(stage_tol * want, floor):
            faults.append(f"{rpt}: {s['inst']} ({s['cell']}) {s['arc']}: STA {want:.4f} ns, ngspice "
                          f"{s['delay']:.4f} ns (more than {stage_tol:.0%} and {floor * 1000:g} ps apart)")
    if sta <= 0 or abs(got - sta) > tol * sta:
        faults.append(f"{rpt}: {kind} path {path['start']} -> {path['end']}: STA {sta:.4f} ns, ngspice "
                      f"{got:.4f} ns on the extracted cells (more than {tol:.0%} apart)")
    return faults, {"sta_ns": round(sta, 4), "spice_ns": round(got, 4), "ratio": round(got / sta, 4) if sta > 0 else None}


def judge_path(rpt: Path, spec: dict, pex_dir: Path, run_dir: Path, kind: str = "max") -> dict:
    """The STA's worst `kind` path re-simulated stage by stage in ngspice on the extracted cells
    (flow.pathsim) and compared (compare_path). Keeps the path and the simulation for re-judging."""
    from ..char.spice import SpiceError, read_subckt
    from .pathsim import PathError, read_path, simulate

    v = {"gate": f"path_{kind}", "ok": False, "faults": []}
    try:
        path = read_path(rpt)
        nets = {c: read_subckt(Path(pex_dir) / c / f"{c}.pex.spice", c) for c in {s["cell"] for s in path["stages"]}}
        sim = simulate(path, nets, run_dir, kind)
    except (PathError, SpiceError) as e:
        v["faults"].append(str(e))
        return v
    faults, figs = compare_path(rpt, path, sim, spec["derate"]["late" if kind == "max" else "early"], kind)
    v.update(figs, start=path["start"], end=path["end"], faults=faults, path=path, sim=sim)
    v["ok"] = not faults
    return v
