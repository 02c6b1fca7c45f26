"""Build the library on its default configuration: generate every cell, sign it off, write its views,
route the block. `make lib` runs this; results land in build/ (outputs) and lib/, reports/ (committed).

Stages (each reads the previous one's files):
  layout   cells/*/ -> build/gds/<cell>.gds, build/gds/ig13.gds
  cdl      cells/*/*.cdl -> lib/ig13.cdl
  signoff  kit DRC/LVS, Magic extraction, no-kit-copy -> build/signoff/verdicts.json
  char     ngspice on the extracted netlists -> lib/ig13_typ_1p20V_25C.lib, lib/ig13.v
  lef      build/gds -> lib/ig13.lef
  block    OpenROAD flow on flow/block -> build/flow/verdict.json, reports/block.md
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

from itera_guard import ROOT
from itera_guard.kit import NoKit, kit_root

BUILD = ROOT / "build"
LIB = ROOT / "lib"
STAGES = ["layout", "cdl", "signoff", "char", "lef", "block"]


def stage_layout(jobs: int) -> dict:
    from itera_guard.layout import build as lb
    out = BUILD / "gds"
    paths = [lb.write_cell(n, out) for n in lb.cell_names()]
    lb.merge(paths, out / "ig13.gds")
    return {"gds": [str(p) for p in paths]}


def stage_cdl(jobs: int) -> dict:
    from itera_guard.views.cdl import write_cdl
    return {"cdl": str(write_cdl(LIB / "ig13.cdl"))}


def stage_signoff(jobs: int) -> dict:
    from itera_guard.signoff import signoff_all
    return signoff_all(BUILD)


def stage_char(jobs: int) -> dict:
    from itera_guard.char import characterize_library
    return characterize_library(BUILD, LIB)


def stage_lef(jobs: int) -> dict:
    from itera_guard.views.lef import write_lef
    return {"lef": str(write_lef(BUILD / "gds", LIB / "ig13.lef"))}


def stage_block(jobs: int) -> dict:
    from itera_guard.flow import run_block
    return run_block(BUILD)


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
    want = [s.strip() for s in a.stages.split(",") if s.strip()]
    bad = [s for s in want if s not in STAGES]
    if bad:
        print(f"unknown stage(s) {bad}; stages are {STAGES}", file=sys.stderr)
        return 2
    BUILD.mkdir(exist_ok=True)
    summary = {}
    for s in STAGES:
        if s not in want:
            continue
        t0 = time.time()
        print(f"[build] {s} ...", flush=True)
        summary[s] = globals()[f"stage_{s}"](a.jobs)
        summary[s]["seconds"] = round(time.time() - t0, 1)
        print(f"[build] {s} done in {summary[s]['seconds']} s", flush=True)
    (BUILD / "summary.json").write_text(json.dumps(summary, indent=1, default=str))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
