"""Sign-off: kit DRC, kit LVS, extraction (Magic, the netlist for figures; klayout-pex, the second
path) with the extraction gate between them, and the no-kit-copy check, each judged from its
result file (never an exit code). signoff_all() runs them all on a build folder."""
from __future__ import annotations

import json
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import ROOT
from .arrays import ROW_TOP, build_arrays, ls_top, ls_top_name
from .drc import DrcRunError, run_drc
from .lvs import LvsInputError, cdl_has_devices, run_lvs, run_row_lvs
from .nokitcopy import NoKitCopyError, check_no_kit_copy
from .kpex import extract_kpex, kpex_path
from .netcmp import SPEC, NetcmpError, compare, load_spec, report
from .pex import PexError, cdl_pins, extract

LIB_GDS = "ig13.gds"


def default_cells() -> list[str]:
    from ..layout.build import cell_names
    return cell_names()


def template_faults(gds: Path, cell: str) -> list[str]:
    """The template judge of a built cell (row cell or double-height shifter)."""
    import klayout.db as kdb

    from ..layout.build import cell_spec, is_level_shifter
    from ..layout.check import check_cell, check_ls_cell
    from ..template import load

    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        return [f"{gds}: no cell {cell}"]
    spec = cell_spec(cell)
    pins = list(spec["inputs"]) + list(spec["outputs"])
    if is_level_shifter(cell):
        return check_ls_cell(ly, c, load(), pins, spec.get("supplies"))
    return check_cell(ly, c, load(), pins)


def _drc(top: str, gds: Path, run_dir: Path) -> dict:
    try:
        r = run_drc(gds, top, run_dir)
    except DrcRunError as e:
        return {"pass": False, "error": str(e)}
    return {"pass": r.clean, "total": r.total, "per_rule": r.per_rule, "per_cell": r.per_cell,
            "lyrdb": str(r.lyrdb), "seconds": round(r.seconds, 1),
            "first_items": [list(i) for i in r.items[:20]]}


def _lvs(cell: str, gds: Path, cdl: Path, run_dir: Path) -> dict:
    try:
        r = run_lvs(gds, cdl, cell, run_dir)
    except LvsInputError as e:
        return {"pass": False, "error": str(e)}
    return {"pass": r.match, "reasons": r.reasons[:20], "lvsdb": str(r.lvsdb),
            "seconds": round(r.seconds, 1)}


def _row_lvs(gds: Path, cdls: dict, run_dir: Path) -> dict:
    try:
        r = run_row_lvs(gds, ROW_TOP, ["TAP", "INV_X1", "TAP"], cdls, run_dir)
    except LvsInputError as e:
        return {"pass": False, "error": str(e)}
    return {"pass": r.match, "reasons": r.reasons[:20], "lvsdb": str(r.lvsdb),
            "seconds": round(r.seconds, 1)}


def _pex(cell: str, gds: Path, cdl: Path, run_dir: Path) -> dict:
    try:
        r = extract(gds, cell, run_dir, expected_pins=cdl_pins(cdl, cell))
    except PexError as e:
        return {"pass": False, "error": str(e)}
    return {"pass": True, "path": str(r.path), "pins": r.pins, "claim": r.claim, "counts": r.counts,
            "seconds": round(r.seconds, 2)}


def _kpex(cell: str, gds: Path, cdl: Path, run_dir: Path) -> dict:
    try:
        r = extract_kpex(gds, cell, run_dir, cdl, expected_pins=cdl_pins(cdl, cell))
    except PexError as e:
        return {"pass": False, "error": str(e)}
    return {"pass": True, "path": str(r.path), "pins": r.pins, "claim": r.claim, "counts": r.counts,
            "seconds": round(r.seconds, 2)}


def extraction_gate(cell: str, ref: Path, test: Path, out_dir: Path) -> dict:
    """netcmp.compare of the two extractions of `cell` (spec tech/extraction.yaml), written to
    out_dir/<cell>.json; the verdict keeps the faults and the counts."""
    try:
        r = compare(ref, test, cell, load_spec())
    except NetcmpError as e:
        r = {"cell": cell, "pass": False, "faults": [str(e)], "nets": [], "pairs": [], "ties": []}
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / f"{cell}.json").write_text(json.dumps(r, indent=1) + "\n")
    return {"pass": r["pass"], "faults": r["faults"][:20], "nets": len(r["nets"]),
            "pairs": len(r["pairs"]), "ties": r["ties"], "json": str(out_dir / f"{cell}.json")}


def write_extraction_report(build: Path, out: Path) -> Path:
    """reports/extraction.md from the gate's JSON files of our cells and of the kit cells."""
    res = {}
    for d in (build / "signoff" / "extraction", build / "kit" / "extraction"):
        for f in sorted(d.glob("*.json")) if d.is_dir() else []:
            res[f.stem] = json.loads(f.read_text())
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report(res, load_spec()))
    return out


SECTIONS = ("drc", "lvs", "pex", "kpex", "extraction")   # {item: {"pass": ...}} each
SINGLE = ("lvs_row", "nokitcopy")                        # {"pass": ...}


def failing_parts(v: dict) -> list[str]:
    """The parts of a sign-off verdict that do not pass, by name ("drc IG_ABUT", "template FA_X1",
    "nokitcopy" ...): a part whose "pass" is anything but True, a cell with template faults, and a
    section or part missing altogether. Empty: the verdict passes."""
    bad = []
    for sec in SECTIONS:
        items = v.get(sec)
        if not isinstance(items, dict) or not items:
            bad.append(f"{sec} (missing)")
            continue
        bad += [f"{sec} {k}" for k, r in items.items() if not (isinstance(r, dict) and r.get("pass") is True)]
    for sec in SINGLE:
        r = v.get(sec)
        if not (isinstance(r, dict) and r.get("pass") is True):
            bad.append(sec)
    t = v.get("template")
    if not isinstance(t, dict) or not t:
        bad.append("template (missing)")
    else:
        bad += [f"template {c}" for c, f in t.items() if f]
    return bad


def signoff_all(build_dir=None, cells=None, jobs: int = 2) -> dict:
    """The template judge of every cell; DRC of the row-cell array tops and of each shifter's context
    top; LVS and PEX of every cell; no-kit-copy of the library.
    Writes <build_dir>/signoff/verdicts.json and returns the same dict ('pass': all passed)."""
    from ..layout.build import is_level_shifter
    cells = list(cells or default_cells())
    build = Path(build_dir) if build_dir else ROOT / "build"
    gds_dir, out_dir = build / "gds", build / "signoff"
    out_dir.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    v: dict = {"cells": list(cells)}
    missing = [str(gds_dir / f"{c}.gds") for c in cells if not (gds_dir / f"{c}.gds").is_file()]
    if missing:
        v.update({"pass": False, "error": f"cell GDS missing: {', '.join(missing)}"})
    else:
        tops = build_arrays(gds_dir, build / "arrays")
        for c in cells:
            if is_level_shifter(c):
                tops[ls_top_name(c)] = ls_top(gds_dir, build / "arrays" / f"{c}.gds", c)
        v["template"] = {c: template_faults(gds_dir / f"{c}.gds", c) for c in cells}
        cdls = {c: ROOT / "cells" / c / f"{c}.cdl" for c in cells}
        # the kit deck purges a circuit without devices, so such a cell (TAP) is judged in the row
        alone = [c for c in cells if cdl_has_devices(cdls[c], c)]
        from itera_guard.progress import Progress
        prog = Progress("signoff", "kit DRC and LVS runs", len(tops) + len(alone) + 1, every=0)

        def step(fn, label):
            def run(*a):
                r = fn(*a)
                prog.step(label)
                return r
            return run

        with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
            drc = {t: ex.submit(step(_drc, f"DRC {t}"), t, g, out_dir / "drc" / t) for t, g in tops.items()}
            lvs = {c: ex.submit(step(_lvs, f"LVS {c}"), c, gds_dir / f"{c}.gds", cdls[c], out_dir / "lvs" / c)
                   for c in alone}
            row = ex.submit(step(_row_lvs, f"LVS {ROW_TOP}"), tops[ROW_TOP], cdls, out_dir / "lvs" / ROW_TOP)
            v["drc"] = {t: f.result() for t, f in drc.items()}
            v["lvs"] = {c: f.result() for c, f in lvs.items()}
            v["lvs_row"] = row.result()
        for c in cells:
            if c not in alone:
                v["lvs"][c] = {"pass": v["lvs_row"]["pass"], "in_context": ROW_TOP,
                               "note": "no devices: the kit deck purges it alone; judged in the row"}
        v["pex"] = {c: _pex(c, gds_dir / f"{c}.gds", cdls[c], build / "pex" / c) for c in cells}
        print(f"[signoff] Magic extraction of {len(cells)} cells done; klayout-pex of {len(alone)}", flush=True)
        # the second path and the gate, for every cell a figure comes from (TAP has no devices)
        with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
            k2 = {c: ex.submit(_kpex, c, gds_dir / f"{c}.gds", cdls[c], kpex_path(build, c).parent)
                  for c in alone}
            v["kpex"] = {c: f.result() for c, f in k2.items()}
        v["extraction"] = {}
        for c in alone:
            if v["pex"][c]["pass"] and v["kpex"][c]["pass"]:
                v["extraction"][c] = extraction_gate(c, Path(v["pex"][c]["path"]), kpex_path(build, c),
                                                     out_dir / "extraction")
            else:
                v["extraction"][c] = {"pass": False, "faults": ["an extraction failed: see pex/kpex"]}
        try:
            k = check_no_kit_copy(gds_dir / LIB_GDS, list(cells))
            v["nokitcopy"] = {"pass": k.ok, "copies": k.copies, "compared": k.compared,
                              "closest": {c: list(b) for c, b in k.closest.items()}}
        except NoKitCopyError as e:
            v["nokitcopy"] = {"pass": False, "error": str(e)}
        v["pass"] = not failing_parts(v)
    v["seconds"] = round(time.monotonic() - t0, 1)
    (out_dir / "verdicts.json").write_text(json.dumps(v, indent=2, sort_keys=True) + "\n")
    return v
