"""Build the library on its default configuration: generate every cell, sign it off, write its views,
route the block. `make lib` runs this; results land in build/ (outputs) and lib/, reports/ (committed).

Stages (each reads files of the ones before it; lef and block, which read only layout's, cdl's and
char's, run in a process of their own beside lslib and verify):
  layout   cells/*/ -> build/gds/<cell>.gds, build/gds/ig13.gds
  cdl      cells/*/*.cdl -> build/lib/ig13.cdl
  signoff  kit DRC/LVS, extraction (Magic for figures, klayout-pex the second path) and the gate
           between them, no-kit-copy -> build/signoff/verdicts.json, build/pex, build/kpex
  shifters the level shifters' committed acceptance sweep (reports/ls_sweep.csv, five corners, `make sweep`)
           checked against this build (shifters/recheck.py: digests of the layouts, netlists, load, bench
           and models; a fixed list of its rows re-simulated within 1 %), acceptance points and Monte
           Carlo check on their extracted netlists, the sweep's re-simulation check
           (itera_guard.verify.ls_sweep, on build/pex and build/kpex) -> build/shifters/ls_sweep.csv,
           recheck.json, verdict.json, indep.json, mc.json; build/reports/ls_diode.md, ls_diode.png
  char     ngspice on the extracted netlists -> build/lib/ig13_typ_1p20V_25C.lib, build/lib/ig13.v,
           build/reports/cells_vs_kit.md (each cell beside the nearest kit cell, both extracted),
           build/reports/extraction.md (the extraction gate on our cells and the kit's)
  lslib    the level shifters' Liberty (one file per stated VddL) and Verilog from their extracted netlists
           -> build/lib/ig13_ls_typ_1p20V_0p{40,30,60}V_25C.lib, build/lib/ig13_ls.v
  verify   the Liberty gate (itera_guard.verify.gate): build/lib/ig13_typ_1p20V_25C.lib re-simulated over
           every arc of every row cell and the 0.40 V level-shifter file over its arc, on both
           extractions (build/pex, build/kpex) -> build/verify/liberty.json, liberty_<source>.json,
           liberty_sims_<source>.json
  lef      build/gds -> build/lib/ig13.lef, then the pin-access gate
  block    OpenROAD flow on flow/block with build/lib -> build/flow/verdict.json, build/reports/block.md

Views go to build/lib and reports to build/reports; `make views` copies them to lib/ and reports/
(committed). The tests compare the committed files with these regenerated ones, so the build never
overwrites what it is checked against.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
import time
from pathlib import Path

from itera_guard import ROOT
from itera_guard.kit import NoKit, kit_root

BUILD = ROOT / "build"
LIB = BUILD / "lib"
STAGES = ["layout", "cdl", "signoff", "shifters", "char", "lslib", "verify", "lef", "block"]


def _write_cell(name: str) -> tuple[str, float]:
    from itera_guard.layout import build as lb
    t0 = time.monotonic()
    p = lb.write_cell(name, BUILD / "gds")
    return str(p), round(time.monotonic() - t0, 1)


def stage_layout(jobs: int) -> dict:
    """Every cell in its own process (one core each, `jobs` at once); the seconds per cell are kept."""
    from concurrent.futures import ProcessPoolExecutor
    from itera_guard.layout import build as lb
    out = BUILD / "gds"
    names = lb.cell_names()
    from concurrent.futures import as_completed
    from itera_guard.progress import Progress
    prog = Progress("layout", "cells generated", len(names), every=0)
    done = {}
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(names)))) as ex:
        futs = {ex.submit(_write_cell, n): n for n in names}
        for f in as_completed(futs):
            done[futs[f]] = f.result()
            prog.step(f"{futs[f]} in {done[futs[f]][1]} s")
    paths = [Path(done[n][0]) for n in names]
    lb.merge(paths, out / "ig13.gds")
    return {"gds": [str(p) for p in paths], "cell_seconds": {n: done[n][1] for n in names}}


def stage_cdl(jobs: int) -> dict:
    from itera_guard.views.cdl import write_cdl
    return {"cdl": str(write_cdl(LIB / "ig13.cdl"))}


def stage_signoff(jobs: int) -> dict:
    from itera_guard.signoff import signoff_all
    return signoff_all(BUILD, jobs=jobs)


def stage_shifters(jobs: int) -> dict:
    """The committed sweep against this build (recheck.py), the acceptance points and claims, the sweep's
    re-simulation check on both extractions (itera_guard.verify.ls_sweep), the Monte Carlo
    on-current check, the report and plot."""
    from itera_guard.layout.build import cell_names, is_level_shifter
    from itera_guard.shifters import accept, mc, recheck, report, sweep
    from itera_guard.verify import ls_sweep
    cells = [c for c in cell_names() if is_level_shifter(c)]
    t0 = time.monotonic()
    chk = recheck.run(BUILD, cells, workers=jobs)
    rows = chk["rows"]
    sweep.write_csv(rows, BUILD / "shifters" / "ls_sweep.csv")   # the committed table's rows, as used here
    print(f"[shifters] committed sweep ({len(rows)} points): digests, coverage and {len(chk['points'])} rows "
          f"re-simulated in {time.monotonic() - t0:.0f} s", flush=True)
    if chk["faults"]:   # a stale table: nothing below would judge this build
        for f in chk["faults"]:
            print(f"[shifters] FAULT {f}", flush=True)
        return {"pass": False, "faults": chk["faults"], "misses": []}
    v = accept.run_all(BUILD, cells, rows)
    ind = ls_sweep.run(BUILD, rows, cells)
    m = mc.run(BUILD)
    mc_faults = mc.judge(m)
    md, png = report.write(rows, report.areas(BUILD / "gds", cells), BUILD / "reports" / "ls_diode.md",
                           BUILD / "reports" / "ls_diode.png", accept_v=v, indep_lines=ls_sweep.report_lines(ind),
                           mc_lines=mc.report_lines(m), recheck_lines=recheck.report_lines(chk))
    # a claim the sweep contradicts is a fault; an acceptance point that does not convert is a miss
    # of the cell's target, listed in GAPS.md (tests/test_shifters.py holds the two lists equal)
    faults = ([x["claim_fault"] for x in v["cells"].values() if x.get("claim_fault")] + ind["faults"]
              + mc_faults + chk["faults"])
    misses = accept.misses(v)
    for f in faults:
        print(f"[shifters] FAULT {f}", flush=True)
    for m in misses:
        print(f"[shifters] MISS {m} (a GAPS.md row)", flush=True)
    return {"pass": not faults, "faults": faults, "misses": misses,
            "csv": str(BUILD / "shifters" / "ls_sweep.csv"),
            "report": str(md), "plot": str(png), "verdict": str(BUILD / "shifters" / "verdict.json")}


def stage_char(jobs: int) -> dict:
    from itera_guard.char import characterize_library
    from itera_guard.layout.build import cell_names
    from itera_guard.layout.build import is_level_shifter
    nets = {c: BUILD / "pex" / c / f"{c}.pex.spice" for c in cell_names()
            if c != "TAP" and not is_level_shifter(c)}
    r = characterize_library(BUILD, LIB, nets, jobs=jobs, require_extracted=True,
                             report=BUILD / "reports" / "cells_vs_kit.md")
    # the extraction gate's results of our cells (signoff) and of the kit cells (their comparison)
    from itera_guard.signoff import write_extraction_report
    r["extraction_report"] = str(write_extraction_report(BUILD, BUILD / "reports" / "extraction.md"))
    return r


def stage_lslib(jobs: int) -> dict:
    from itera_guard.char.ls_library import write_ls_views
    return write_ls_views(BUILD, LIB, jobs=jobs)


def stage_verify(jobs: int) -> dict:
    """The Liberty gate: every arc of every row cell of build/lib/ig13_typ_1p20V_25C.lib and the arc of
    each shifter of the 0.40 V level-shifter file against simulations of the Magic and the klayout-pex
    netlists (itera_guard.verify.gate); ngspice runs take the machine-wide slots (IG_NGSPICE_SLOTS)."""
    from itera_guard.verify import gate
    r = gate.run(BUILD)
    for f in r["faults"]:
        print(f"[verify] FAULT {f}", flush=True)
    print(f"[verify] {r['runs']} ngspice runs in {r['seconds']} s -> {r['json']}", flush=True)
    return r


def stage_lef(jobs: int) -> dict:
    from itera_guard.views import pinaccess
    from itera_guard.views.lef import write_lef
    lef = write_lef(BUILD / "gds", LIB / "ig13.lef")
    g = pinaccess.gate(BUILD / "gds", lef)
    return {"lef": str(lef), "pass": g["ok"], "faults": g["faults"]}


def stage_block(jobs: int) -> dict:
    from itera_guard.flow import run_block
    os.environ.update(IG_LEF=str(LIB / "ig13.lef"), IG_LIB=str(LIB / "ig13_typ_1p20V_25C.lib"),
                      IG_CDL=str(LIB / "ig13.cdl"), IG_GDS=str(BUILD / "gds" / "ig13.gds"))
    v = run_block(BUILD, report=BUILD / "reports" / "block.md")
    return {"pass": bool(v.get("ok")), "verdict": str(BUILD / "flow" / "verdict.json")}


BRANCH = ("lef", "block")   # stages that may run beside lslib and verify (after char)


def _run_stage(s: str, jobs: int) -> dict:
    t0 = time.time()
    os.environ["IG_COST_STAGE"] = s  # the tool-cost ledger's stage (itera_guard.cost; IG_COST_LOG)
    print(f"[build] {s} ...", flush=True)
    r = globals()[f"stage_{s}"](jobs)
    r["seconds"] = round(time.time() - t0, 1)
    print(f"[build] {s} done in {r['seconds']} s", flush=True)
    return r


def _branch_main(stages, jobs, out):
    res = {s: _run_stage(s, jobs) for s in stages}   # a crash ends the process without `out`: a fault
    Path(out).write_text(json.dumps(res, default=str))


def _start_branch(stages, jobs):
    """The stages `stages` (in order) in a process of their own; _join_branch collects their results."""
    import multiprocessing as mp
    out = BUILD / ".branch.json"
    out.unlink(missing_ok=True)
    proc = mp.get_context("fork").Process(target=_branch_main, args=(list(stages), jobs, str(out)))
    proc.start()
    return proc, out


def _join_branch(side, stages) -> dict:
    proc, out = side
    proc.join()
    try:
        res = json.loads(out.read_text())
    except (OSError, ValueError) as e:
        res = {}
        why = f"the branch process ended (exit code {proc.exitcode}) without its results in {out}: {e}"
        for s in stages:
            res[s] = {"pass": False, "faults": [why]}
    out.unlink(missing_ok=True)
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--stages", default=",".join(STAGES), help="comma list of " + ",".join(STAGES))
    ap.add_argument("--check-kit", action="store_true", help="only check that the kit is there")
    a = ap.parse_args(argv)
    try:
        kit_root()
    except NoKit as e:
        print(e, file=sys.stderr)
        return 3
    if a.check_kit:
        return 0
    # the build's ngspice runs may take `jobs` slots machine-wide (char/spice.py)
    os.environ.setdefault("IG_NGSPICE_SLOTS", str(max(1, a.jobs)))
    want = [s.strip() for s in a.stages.split(",") if s.strip()]
    bad = [s for s in want if s not in STAGES]
    if bad:
        print(f"unknown stage(s) {bad}; stages are {STAGES}", file=sys.stderr)
        return 2
    BUILD.mkdir(exist_ok=True)
    summary = {}
    todo = [s for s in STAGES if s in want]
    # lef and block read only layout's and char's outputs, and lslib and verify never theirs: after
    # char, the block's chain runs in a process of its own beside lslib and verify (its flow is mostly
    # one core for minutes; the ngspice runs of both take the machine-wide slots)
    beside = [s for s in todo if STAGES.index(s) > STAGES.index("char") and s not in BRANCH]
    branch = [s for s in todo if s in BRANCH] if beside else []
    side = None
    try:
        for s in todo:
            if s in branch:
                continue
            if branch and side is None and s in beside:
                side = _start_branch(branch, a.jobs)
            summary[s] = _run_stage(s, a.jobs)
    except BaseException:
        if side is not None:
            side[0].terminate()
        raise
    if side is not None:
        summary.update(_join_branch(side, branch))
    else:
        for s in branch:
            summary[s] = _run_stage(s, a.jobs)
    (BUILD / "summary.json").write_text(json.dumps(summary, indent=1, default=str))
    failed = [s for s, v in summary.items() if v.get("pass") is False]
    if failed:
        print(f"[build] FAILED gates in: {', '.join(failed)} (see build/summary.json)", file=sys.stderr)
        return 1
    print("[build] library built; every build gate passed")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
