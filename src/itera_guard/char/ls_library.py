"""The build's entry for the level shifters' timing views: one Liberty file per stated VddL, holding
every shifter that converts there, and one Verilog file of their models.

  ig13_ls_typ_1p20V_0p40V_25C.lib   LS_DIODE_X1               (VddL 0.40 V, the stated one)
  ig13_ls_typ_1p20V_0p30V_25C.lib   LS_DIODE_X1               (VddL 0.30 V: it converts there)
  ig13_ls_typ_1p20V_0p60V_25C.lib   LS_DIODE_X1, LS_DIODE_NOTD_X1   (NOTD converts only from 0.60 V)
  ig13_ls.v                          both; delays of LS_DIODE_X1 from the 0.40 V file, of
                                     LS_DIODE_NOTD_X1 from the 0.60 V file
All at the library's typical corner (mos_tt, VddH 1.20 V, 25 C), from the extracted netlists
build/pex/<cell>/<cell>.pex.spice. Every (cell, VddL) is checked on the conversion bench before any
table is simulated (ls_nldm.check_converts): a cell that does not convert at a file's VddL is refused
with LsCharError.
"""
from __future__ import annotations

import json
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ls_nldm, spice
from .library import pex_path
from .ls_nldm import LsCharError

FILES = ((0.40, ("LS_DIODE_X1",)), (0.30, ("LS_DIODE_X1",)), (0.60, ("LS_DIODE_X1", "LS_DIODE_NOTD_X1")))
VERILOG_FILE = "ig13_ls.v"
VERILOG_FROM = {"LS_DIODE_X1": 0.40, "LS_DIODE_NOTD_X1": 0.60}   # cell -> VddL of its delays' file


def lib_file(vddl: float) -> str:
    from itera_guard.views.liberty import ls_lib_name
    return f"{ls_lib_name(vddl)}.lib"


def view_files() -> list[str]:
    """Names of every file write_ls_views writes into lib_dir (for `make views`)."""
    return [lib_file(v) for v, _ in FILES] + [VERILOG_FILE]


def _netlists(build_dir: Path, netlists: dict | None, files=FILES) -> dict:
    """{cell: CellNetlist}, every one an extracted netlist that exists, checked before any run."""
    cells = sorted({c for _, cs in files for c in cs})
    paths = {c: Path((netlists or {}).get(c) or pex_path(build_dir, c)) for c in cells}
    bad = [f"{c}: no extracted netlist {p} (run `make lib`, signoff stage)" for c, p in paths.items()
           if not p.is_file()]
    if bad:
        raise LsCharError("; ".join(bad))
    nets = {c: spice.read_subckt(p, c) for c, p in paths.items()}
    for n in nets.values():
        n.require(ls_nldm.PINS)
    return nets


def write_ls_views(build_dir: Path, lib_dir: Path, jobs: int = 4, netlists: dict | None = None,
                   gds_dir: Path | None = None, files=FILES, run_dir: Path | None = None) -> dict:
    """Characterise the shifters and write the Liberty files and ig13_ls.v into lib_dir.

    jobs: ngspice runs at once (further held to the machine-wide slots). netlists: {cell: path} to
    replace build/pex/<cell>/<cell>.pex.spice. files: ((VddL, cells), ...), default FILES. run_dir: the
    simulations' folder (default build_dir/char/ls).
    Returns {"libs": {"0.40": path, ...}, "verilog": path, "seconds": s, "seconds_by": {...},
    "cells": {cell: netlist}}; also written to build_dir/char/ls/ls_views.json.
    """
    from itera_guard.views.liberty import write_ls_liberty
    from itera_guard.views.verilog import write_ls_verilog

    t0 = time.monotonic()
    build_dir, lib_dir = Path(build_dir), Path(lib_dir)
    run = Path(run_dir) if run_dir else build_dir / "char" / "ls"
    nets = _netlists(build_dir, netlists, files)
    pairs = [(v, c) for v, cs in files for c in cs]
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(pairs)))) as ex:   # conversion first
        list(ex.map(lambda p: ls_nldm.check_converts(nets[p[1]], p[0], run / p[1]), pairs))
    t_conv = round(time.monotonic() - t0, 1)
    print(f"[ls] conversion bench: {len(pairs)} (cell, VddL) convert in {t_conv} s", flush=True)
    chars, times = {}, {"conversion": t_conv}

    def one(pair):
        v, c = pair
        ch = ls_nldm.characterize_ls(nets[c], v, run / c / f"vddl_{v * 1000:.0f}mV", jobs,
                                     converts_checked=True, pool=pool)
        print(f"[ls] {c} at VddL {v:.2f} V: {ch['transients']} transients ({ch['runs']} ngspice runs), "
              f"done after {ch['seconds']} s (jobs {jobs} shared by {len(pairs)} cells)", flush=True)
        return ch

    # every (cell, VddL) at once, their ngspice runs sharing `jobs` workers
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool, \
            ThreadPoolExecutor(max_workers=len(pairs)) as outer:
        for pair, ch in zip(pairs, outer.map(one, pairs)):
            chars[pair] = ch
            times[f"{pair[1]} {pair[0]:.2f} V"] = ch["seconds"]
    libs = {}
    for v, cs in files:
        libs[f"{v:.2f}"] = str(write_ls_liberty(lib_dir / lib_file(v), [chars[(v, c)] for c in cs], v,
                                                gds_dir or build_dir / "gds"))
    sources = {c: lib_dir / lib_file(v) for c, v in VERILOG_FROM.items()
               if any(c in cs and abs(fv - v) < 1e-9 for fv, cs in files)}
    ver = write_ls_verilog(lib_dir / VERILOG_FILE, sources)
    res = dict(libs=libs, verilog=str(ver), cells={c: str(n.path) for c, n in nets.items()},
               seconds=round(time.monotonic() - t0, 1), seconds_by=times)
    print(f"[ls] level-shifter Liberty and Verilog in {res['seconds']} s", flush=True)
    run.mkdir(parents=True, exist_ok=True)
    (run / "ls_views.json").write_text(json.dumps(res, indent=1))
    return res

