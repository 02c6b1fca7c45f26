"""The build's entry: characterise every logic cell and write the Liberty and Verilog views."""
from __future__ import annotations

import json
import time
from pathlib import Path

from itera_guard import ROOT

from . import nldm, spice
from .logic import CELLS_DIR, load_cell

LIB_FILE = "ig13_typ_1p20V_25C.lib"
VERILOG_FILE = "ig13.v"


def cell_names(cells_dir: Path = CELLS_DIR) -> list[str]:
    """Cells of the single-supply Liberty: every cell but the level shifters (two supplies; their
    characterisation is itera_guard.shifters)."""
    import yaml
    return sorted(p.parent.name for p in Path(cells_dir).glob("*/cell.yaml")
                  if (yaml.safe_load(p.read_text()) or {}).get("kind") != "level_shifter")


def pex_path(build_dir: Path, cell: str) -> Path:
    """Where the sign-off extraction writes a cell's netlist."""
    return Path(build_dir) / "pex" / cell / f"{cell}.pex.spice"


def default_netlists(build_dir: Path, cells=None) -> dict:
    """{cell: extracted netlist} for every logic cell whose extraction exists; else the CDL."""
    res = {}
    for cell in cells or cell_names():
        if load_cell(cell).outputs:
            p = pex_path(build_dir, cell)
            res[cell] = p if p.is_file() else ROOT / "cells" / cell / f"{cell}.cdl"
    return res


def netlist_for(cell: str, path: Path | None, build_dir: Path) -> spice.CellNetlist:
    """The netlist ngspice simulates: an extracted .spice as given, or a CDL rewritten for ngspice.
    Its subckt must carry every pin of cells/<cell>/cell.yaml plus VDD and VSS."""
    if path is None:
        path = ROOT / "cells" / cell / f"{cell}.cdl"
    path = Path(path)
    if path.suffix.lower() == ".cdl":
        path = spice.cdl_to_spice(path, Path(build_dir) / "char" / "schematic" / f"{cell}.spice")
    net = spice.read_subckt(path, cell)
    spec = load_cell(cell)
    net.require([*spec.inputs, *spec.outputs, "VDD", "VSS"])
    return net


def _short(p) -> str:
    p = Path(p).resolve()
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)


def characterize_library(build_dir: Path, lib_dir: Path, netlists: dict | None = None,
                         jobs: int = 2, gds_dir: Path | None = None,
                         require_extracted: bool = False, report: Path | None = None) -> dict:
    """Characterise every logic cell of cells/ at tt 1.20 V 25 C and write
    lib_dir/ig13_typ_1p20V_25C.lib and lib_dir/ig13.v.

    netlists: {cell: path} of the netlist to simulate (the extracted build/pex/<cell>/<cell>.pex.spice);
    None: default_netlists(build_dir), i.e. the extraction where it exists, else the
    CDL (the Liberty cell comment names the file). require_extracted: refuse any CDL fallback.
    report: if given (build/reports/cells_vs_kit.md), also write the comparison with the nearest kit
    cells there (itera_guard.char.kit_compare; our side extracted if require_extracted).
    gds_dir: where <cell>.gds gives the width (default build_dir/gds).
    Every netlist is checked (present, extracted if required, every pin) before the first
    simulation; each cell's time is printed. jobs: ngspice runs at once (the build passes 2).
    Returns {"lib": path, "verilog": path, "seconds": s, "cell_seconds": {cell: s},
    "cells": {cell: netlist}}.
    """
    from itera_guard.views.liberty import write_liberty
    from itera_guard.views.verilog import write_verilog

    t0 = time.monotonic()
    build_dir, lib_dir = Path(build_dir), Path(lib_dir)
    netlists = dict(default_netlists(build_dir) if netlists is None else netlists)
    chars, used, times = [], {}, {}
    logic = [c for c in cell_names() if load_cell(c).outputs]
    physical = [c for c in cell_names() if c not in logic]
    if require_extracted:   # every netlist checked before the first simulation
        bad = [f"{cell}: no extracted netlist given ({netlists.get(cell)}); expected {pex_path(build_dir, cell)}"
               for cell in logic
               if netlists.get(cell) is None or Path(netlists[cell]).suffix.lower() == ".cdl"]
        if bad:
            raise spice.SpiceError("; ".join(bad))
    nets = {cell: netlist_for(cell, netlists.get(cell), build_dir) for cell in logic}
    for cell, net in nets.items():
        used[cell] = str(net.path)
        ch = nldm.characterize_cell(net, load_cell(cell), build_dir / "char" / cell, "tt", jobs)
        chars.append(ch)
        times[cell] = ch["seconds"]
        print(f"[char] {cell}: {len(ch['arcs'])} arcs, {ch['transients']} transients ({ch['runs']} ngspice "
              f"runs) in {ch['seconds']} s (jobs {jobs}; {_short(net.path)})", flush=True)
    lib = write_liberty(lib_dir / LIB_FILE, chars, physical, gds_dir or build_dir / "gds")
    ver = write_verilog(lib_dir / VERILOG_FILE, lib)
    res = dict(lib=str(lib), verilog=str(ver), cells=used)
    if report:
        from .kit_compare import write_report
        res["report"] = str(write_report(build_dir, Path(report), require_extracted))
    res["seconds"] = round(time.monotonic() - t0, 1)
    res["cell_seconds"] = times
    print(f"[char] characterisation and views in {res['seconds']} s", flush=True)
    (build_dir / "char").mkdir(parents=True, exist_ok=True)
    (build_dir / "char" / "library.json").write_text(json.dumps(res, indent=1))
    return res
