"""The shifters' acceptance on their extracted netlists (build/pex/<cell>/<cell>.pex.spice): the
conversion bench (bench.py) at the points the cell's description claims, plus the measured floors.

cells/<cell>/cell.yaml:
    claims:
      vddl_min_tt: 0.30     # lowest VddL (V) that converts at 1 MHz, tt 25 C, VddH 1.2 V, post-layout
      accept: true          # the acceptance points below must all convert

Acceptance points (1 MHz, first edges after 10 us holds in each state included):
  tt   0.40 V  (mos_tt, VddH 1.20 V, 25 C)
  tt   the claimed lowest VddL
  ss   0.40 V  (mos_ss, VddH 1.08 V, 125 C: the library's slow corner)
  ss   0.40 V  (mos_ss, VddH 1.20 V, 25 C: slow and cold, the harder one for a sub-threshold input)
The floor is also measured (bench.lowest_vddl: bisection on a 50 mV grid from 1.20 V down to 0.05 V),
so a claim is compared with what the netlist does. Writes <build>/shifters/verdict.json and a short report.
"""
from __future__ import annotations

import json
from pathlib import Path

from itera_guard import ROOT, read_yaml
from itera_guard.char import spice

from . import bench

CORNERS = {"tt": ("mos_tt", 1.20, 25.0), "ss": ("mos_ss", 1.08, 125.0), "ss_cold": ("mos_ss", 1.20, 25.0),
           "ff": ("mos_ff", 1.20, 25.0), "sf": ("mos_sf", 1.20, 25.0), "fs": ("mos_fs", 1.20, 25.0)}
GOALS = (("tt", 0.10), ("tt", 0.25), ("ff", 0.25), ("ss_cold", 0.25), ("sf", 0.25), ("fs", 0.25))
"""The issue's goals, measured and reported (GAPS.md holds those not met): 100 mV at tt, 250 mV at
every process corner (25 C, VddH 1.2 V)."""
COMPARE = (("tt", 0.60),)
"""Measured for every shifter, so the ones with and without the top diodes meet at one point."""
FLOOR_GRID = tuple(round(1.2 - 0.05 * k, 2) for k in range(24))   # 1.20 ... 0.05 V


class AcceptError(ValueError):
    pass


def claims(cell: str, cells_dir: Path = ROOT / "cells") -> dict:
    p = Path(cells_dir) / cell / "cell.yaml"
    spec = read_yaml(p, AcceptError)
    c = spec.get("claims") or {}
    if c.get("accept") and not isinstance(c.get("vddl_min_tt"), (int, float)):
        raise AcceptError(f"{p}: claims.accept needs a number claims.vddl_min_tt")
    return c


def points(cell: str) -> list[tuple[str, str, float]]:
    """(name, corner, VddL) acceptance points of a cell (empty when it claims none)."""
    c = claims(cell)
    if not c.get("accept"):
        return []
    return [("tt_0.40", "tt", 0.40), (f"tt_claim_{c['vddl_min_tt']:.2f}", "tt", float(c["vddl_min_tt"])),
            ("ss_0.40", "ss", 0.40), ("ss_cold_0.40", "ss_cold", 0.40)]


def run_point(net: spice.CellNetlist, corner: str, vddl: float, run_dir: Path) -> bench.BenchResult:
    section, vddh, temp = CORNERS[corner]
    return bench.convert(net, run_dir, section, vddl, vddh, temp)


def accept_cell(cell: str, netlist: Path, run_dir: Path, pool=None) -> dict:
    """Every acceptance point and the tt floor of one cell (points run side by side on `pool`;
    ngspice itself is held to the machine-wide slots of char/spice.py)."""
    from concurrent.futures import ThreadPoolExecutor
    net = spice.read_subckt(netlist, cell)
    out = {"netlist": str(netlist), "points": {}, "claims": claims(cell)}
    own = pool is None
    pool = pool or ThreadPoolExecutor(max_workers=4)
    section, vddh, temp = CORNERS["tt"]
    floor = pool.submit(bench.lowest_vddl, net, section, temp, vddh, FLOOR_GRID,
                        run_dir=Path(run_dir) / "floor")
    goals = [(f"goal_{c}_{v:.2f}", c, v) for c, v in GOALS] if points(cell) else []
    goals += [(f"compare_{c}_{v:.2f}", c, v) for c, v in COMPARE]
    runs = {p: pool.submit(run_point, net, p[1], p[2], Path(run_dir) / p[0]) for p in points(cell) + goals}
    out["goals"] = {}
    for (name, corner, vddl), f in runs.items():
        r = f.result()
        rec = {"corner": corner, "vddl": vddl, "converts": r.converts, "faults": r.faults[:6],
               "delays_ns": r.delays, "energy_fJ": r.energy, "static_nW": r.static}
        out["points" if name in {p[0] for p in points(cell)} else "goals"][name] = rec
    out["floor_tt"] = floor.result()
    if own:
        pool.shutdown()
    out["pass"] = all(p["converts"] for p in out["points"].values())
    claim = out["claims"].get("vddl_min_tt")
    if claim is not None and (out["floor_tt"] is None or out["floor_tt"] > claim + 1e-9):
        out["pass"] = False
        out["claim_fault"] = f"claims {claim} V at tt but the floor measured is {out['floor_tt']}"
    return out


def run_all(build_dir: Path, cells: list[str], report: Path | None = None) -> dict:
    from concurrent.futures import ThreadPoolExecutor
    build_dir = Path(build_dir)
    v = {"cells": {}}
    with ThreadPoolExecutor(max_workers=2) as cells_pool, ThreadPoolExecutor(max_workers=8) as pool:
        futs = {c: cells_pool.submit(accept_cell, c, build_dir / "pex" / c / f"{c}.pex.spice",
                                     build_dir / "shifters" / c, pool) for c in cells}
        for c, f in futs.items():
            v["cells"][c] = f.result()
    v["pass"] = all(x["pass"] for x in v["cells"].values())
    out = build_dir / "shifters" / "verdict.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(v, indent=1, sort_keys=True) + "\n")
    if report:
        write_report(v, build_dir / "gds", Path(report))
    return v


def _area(gds_dir: Path, cell: str) -> tuple[float, float]:
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds_dir / f"{cell}.gds"))
    b = db.Region(ly.top_cell().begin_shapes_rec(ly.layer(189, 4))).bbox()
    return b.width() / 1000, b.height() / 1000


def write_report(v: dict, gds_dir: Path, path: Path) -> Path:
    L = ["# Level shifters after extraction (Magic RC), ngspice, 1 MHz, INV_X1 load", "",
         "Acceptance points and measured floor per cell (build/shifters/verdict.json). Delays are 50 % to 50 %",
         "(A rising -> Y rising / A falling -> Y falling); 'hold' = the first edge after 10 us in the other",
         "state; energy per transition from both supplies in the periodic part.", "",
         "| cell | area um2 | point | converts | rise hold / periodic ns | fall hold / periodic ns | E fJ/transition |",
         "|---|---|---|---|---|---|---|"]
    for c, x in sorted(v["cells"].items()):
        w, h = _area(gds_dir, c)
        rows = x["points"] or {"(no acceptance points)": None}
        for name, p in rows.items():
            if p is None:
                L.append(f"| {c} | {w * h:.1f} ({w:g} x {h:g}) | {name} | | | | |")
                continue
            dl = p["delays_ns"]
            f = lambda k: f"{dl[k]:.1f}" if k in dl else "-"   # noqa: E731
            L.append(f"| {c} | {w * h:.1f} ({w:g} x {h:g}) | {name} | {'yes' if p['converts'] else 'NO'} | "
                     f"{f('rise_hold')} / {f('rise_periodic')} | {f('fall_hold')} / {f('fall_periodic')} | "
                     f"{p['energy_fJ'].get('total', float('nan')):.1f} |")
    L += ["", "Goals of the issue and the with/without comparison point (reported; GAPS.md lists the goals",
          "not met):", "", "| cell | point | converts | rise / fall periodic ns | E fJ/transition | static nW A=0 / A=1 |",
          "|---|---|---|---|---|---|"]
    for c, x in sorted(v["cells"].items()):
        for name, p in sorted(x.get("goals", {}).items()):
            dl, st = p["delays_ns"], p["static_nW"]
            d = f"{dl['rise_periodic']:.1f} / {dl['fall_periodic']:.1f}" if p["converts"] else "-"
            e = f"{p['energy_fJ']['total']:.1f}" if p["converts"] else "-"
            s0 = sum(st["A=0"].values()) if st else float("nan")
            s1 = sum(st["A=1"].values()) if st else float("nan")
            L.append(f"| {c} | {p['vddl']:.2f} V at {p['corner']} | {'yes' if p['converts'] else 'no'} | "
                     f"{d} | {e} | {s0:.2f} / {s1:.2f} |")
    L += ["", "| cell | lowest VddL converting at tt (1 MHz, grid 1.20 ... 0.05 V) | claimed |", "|---|---|---|"]
    for c, x in sorted(v["cells"].items()):
        fl = "none (does not convert at 1.20 V)" if x["floor_tt"] is None else f"{x['floor_tt']:.2f} V"
        L.append(f"| {c} | {fl} | {x['claims'].get('vddl_min_tt', '-')} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path
