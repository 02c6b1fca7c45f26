"""The block run end to end: ORFS, then every gate on its result files, the verdict
(<build>/flow/verdict.json) and the short committed report (reports/block.md)."""
from __future__ import annotations

import json
import re
import time
from pathlib import Path

from .. import ROOT
from ..template import load as load_template
from .judges import (judge_access, judge_drc, judge_limits, judge_lvs, judge_netlist, judge_path, judge_route,
                     read_def_cells)
from .run import NUM_CORES, result_dirs, run_orfs, run_sta, signoff_gds, write_block_cdl
from .spec import (DESIGN, SpecError, block_instances, check_sdc, check_settings, library_files, load_spec,
                   row_cells)

REPORT_MD = ROOT / "reports" / "block.md"


GATES = ("netlist", "route", "access", "timing", "path_max", "path_min", "drc", "lvs")


def failing_gates(gates: dict) -> list[str]:
    """The block's gates that do not pass, by name: a gate whose "ok" is anything but True, and a
    gate of GATES missing. Empty: the block passes."""
    bad = [g for g in GATES if g not in gates]
    return bad + [g for g, r in gates.items() if not (isinstance(r, dict) and r.get("ok") is True)]


def run_block(build_dir: Path | str = ROOT / "build", cores: int = NUM_CORES, report: Path | None = REPORT_MD,
              gds_dir: Path | None = None, pex_dir: Path | None = None) -> dict:
    """Flow + every gate on the IG_SPINE block, in <build_dir>/flow, with the library GDS from
    <gds_dir> (default <build_dir>/gds) and the cells' extracted netlists, for the path check, from
    <pex_dir>/<cell>/<cell>.pex.spice (default <build_dir>/pex). Writes <build_dir>/flow/verdict.json and (unless
    report=None) reports/block.md; returns the verdict dict ('ok' True only if every gate passed)."""
    from ..views.lef import read_lef

    build_dir = Path(build_dir).resolve()  # ORFS runs in its own folder: relative paths would break
    flow_dir = build_dir / "flow"
    flow_dir.mkdir(parents=True, exist_ok=True)
    verdict_file = flow_dir / "verdict.json"
    if verdict_file.exists():
        verdict_file.unlink()
    spec = load_spec()
    lib = library_files(Path(gds_dir) if gds_dir else build_dir / "gds")
    pex_dir = Path(pex_dir).resolve() if pex_dir else build_dir / "pex"
    secs = {}
    t0 = time.monotonic()
    pre = check_sdc(spec) + check_settings(spec)
    if pre:
        raise SpecError("flow settings disagree with the spec:\n" + "\n".join(pre))
    work = run_orfs(flow_dir, lib, cores=cores)
    secs["flow"] = round(time.monotonic() - t0, 1)
    d = result_dirs(work)
    gates = {}
    gates["route"] = judge_route(d["reports"] / "5_route_drc.rpt", d["logs"] / "5_2_route.json",
                                 d["logs"] / "5_2_route.log")
    gates["access"] = judge_access([d["logs"] / "5_1_grt.log", d["logs"] / "5_2_route.log"])
    lef = read_lef(Path(lib["IG_LEF"]))
    gates["netlist"] = judge_netlist(d["results"] / "6_final.def", lef, block_instances(), row_cells())
    t1 = time.monotonic()
    gates["timing"] = judge_limits(run_sta(work, flow_dir, lib), spec)
    secs["sta"] = round(time.monotonic() - t1, 1)
    t1 = time.monotonic()
    for kind in ("max", "min"):
        gates[f"path_{kind}"] = judge_path(flow_dir / f"sta_path_{kind}.txt", spec, pex_dir,
                                           flow_dir / f"path_{kind}", kind)
    secs["path_spice"] = round(time.monotonic() - t1, 1)
    gds = signoff_gds(d["results"] / "6_final.gds", flow_dir / "6_final_pins.gds")
    t1 = time.monotonic()
    gates["drc"] = judge_drc(gds, DESIGN, flow_dir / "drc", threads=cores)
    secs["drc"] = round(time.monotonic() - t1, 1)
    t1 = time.monotonic()
    cdl = write_block_cdl(work, Path(lib["IG_CDL"]), flow_dir / "lvs_src" / f"{DESIGN}.cdl")
    gates["lvs"] = judge_lvs(gds, cdl, DESIGN, flow_dir / "lvs")
    secs["lvs"] = round(time.monotonic() - t1, 1)
    secs["total"] = round(time.monotonic() - t0, 1)
    verdict = {
        "design": DESIGN, "ok": not failing_gates(gates), "row_cells": row_cells(),
        "route_violations": gates["route"]["violations"],
        "pins_without_access": gates["access"]["pins_without_access"],
        "drc_count": gates["drc"]["count"], "lvs_match": gates["lvs"]["match"],
        "wns": gates["timing"].get("wns"), "period": spec["clock"]["period"],
        "gates": gates, "area": block_area(d["results"] / "6_final.def", lef), "seconds": secs,
        "inputs": {k: str(v) for k, v in lib.items()}, "run": str(work),
    }
    verdict_file.write_text(json.dumps(verdict, indent=2, sort_keys=True) + "\n")
    if report is not None:
        write_report(verdict, Path(report))
    return verdict


def block_area(def_file: Path, lef: dict) -> dict:
    """Die and core area, and cell area per master, from the routed DEF and the LEF sizes."""
    text = Path(def_file).read_text()
    m = re.search(r"^DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", text, re.M)
    d = read_def_cells(def_file)
    um2 = lambda a: round(a / 1e6, 3)
    out = {"die_um2": um2((int(m.group(3)) - int(m.group(1))) * (int(m.group(4)) - int(m.group(2)))) if m else None}
    if d["rows"]:
        h = lef["sites"].get(load_template()["site"]["name"], (0, 0))[1]
        out["core_um2"] = um2(sum(n * step * h for _, _, n, step in d["rows"]))
    per = {}
    for name, master, *_ in d["components"]:
        w, hh = lef["macros"][master]["size"]
        kind = master if master != "TAP" else ("TAP filler" if name.startswith("FILLER") else "TAP tapcell")
        per[kind] = per.get(kind, 0) + w * hh
    out["cells_um2"] = {k: um2(v) for k, v in sorted(per.items())}
    logic = sum(v for k, v in per.items() if not k.startswith("TAP"))
    if out.get("core_um2"):
        out["logic_utilisation"] = round(um2(logic) / out["core_um2"], 3)
    return out


def write_report(verdict: dict, path: Path = REPORT_MD) -> Path:
    g = verdict["gates"]
    yes = lambda ok: "pass" if ok else "FAIL"
    cells = g["netlist"].get("cells", {})
    a = verdict.get("area", {})
    lines = [
        f"# Block {verdict['design']}: routed with ig13 (written by itera_guard.flow.run_block)",
        "",
        f"Overall: **{yes(verdict['ok'])}**",
        "",
        "| item | value |", "|---|---|",
        f"| cells | {', '.join(f'{k} {v}' for k, v in cells.items())} |",
        f"| die / core area | {a.get('die_um2', '?')} / {a.get('core_um2', '?')} um^2 |",
        f"| cell area | {', '.join(f'{k} {v}' for k, v in a.get('cells_um2', {}).items())} um^2 |",
        f"| logic utilisation of the core | {a.get('logic_utilisation', '?')} |",
        f"| TAP from tapcell / as filler | {g['netlist'].get('taps')} / {g['netlist'].get('fillers')} |",
        f"| period (virtual clock) | {verdict['period']} ns |",
        f"| WNS / setup slack | {verdict['wns']} / {g['timing'].get('setup_slack')} ns |",
        *[f"| worst {k} path, STA / ngspice (derate out) | {g[f'path_{k}'].get('start')} -> "
          f"{g[f'path_{k}'].get('end')}: {g[f'path_{k}'].get('sta_ns')} / {g[f'path_{k}'].get('spice_ns')} ns |"
          for k in ("max", "min")],
        f"| worst transition / cap / fanout | {g['timing'].get('worst_transition')} ns / "
        f"{g['timing'].get('worst_capacitance')} pF / {g['timing'].get('worst_fanout')} |",
        "",
        "| gate | verdict | result |", "|---|---|---|",
        f"| detailed route | {yes(g['route']['ok'])} | {g['route']['violations']} violations |",
        f"| pin access | {yes(g['access']['ok'])} | {g['access']['pins_without_access']} pins without access |",
        f"| netlist | {yes(g['netlist']['ok'])} | library cells only, the Verilog's instances, every row cell "
        f"({', '.join(verdict.get('row_cells', []))}) used |",
        f"| timing and limits | {yes(g['timing']['ok'])} | flow/spec.yaml |",
        *[f"| {k} path in ngspice | {yes(g[f'path_{k}']['ok'])} | every stage within 5 % or 2 ps, the path "
          f"within 5 % (ratio {g[f'path_{k}'].get('ratio')}) |" for k in ("max", "min")],
        f"| kit DRC (full, no density) | {yes(g['drc']['ok'])} | {g['drc']['count']} items |",
        f"| kit LVS (deep) | {yes(g['lvs']['ok'])} | match: {g['lvs']['match']} |",
        "",
        "Run times are in build/flow/verdict.json (kept out of this committed report).",
        "",
    ]
    faults = [f for x in g.values() for f in x["faults"]]
    if faults:
        lines += ["Faults:", ""] + [f"- {f}" for f in faults] + [""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path

