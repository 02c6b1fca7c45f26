"""The shifters' acceptance on their extracted netlists (build/pex/<cell>/<cell>.pex.spice): the
conversion bench (bench.py) at the points the cell's description claims, on the library's corners.

cells/<cell>/cell.yaml:
    claims:
      vddl_min_tt: 0.30     # lowest working VddL (V) at tt of the acceptance sweep (sweep.py: 1 MHz,
                            # 27 C, VddH 1.2 V, post-layout)
      accept: true          # the acceptance points below must all convert

Acceptance points (1 MHz, 10 ns edges, first edges after 10 us holds in each state included):
  tt   0.40 V  (mos_tt, VddH 1.20 V, 25 C: the library's typical corner)
  tt   the claimed lowest VddL
  ss   0.40 V  (mos_ss, VddH 1.08 V, 125 C: the library's slow corner)
  ss   0.40 V  (mos_ss, VddH 1.20 V, 25 C: slow and cold, the harder one for a sub-threshold input)
The claim is also held against the sweep: its lowest working VddL at tt may not lie above the claim.
Writes <build>/shifters/verdict.json.
"""
from __future__ import annotations

import json
from pathlib import Path

from itera_guard import ROOT, read_yaml
from itera_guard.char import spice

from . import bench, sweep

CORNERS = {"tt": ("mos_tt", 1.20, 25.0), "ss": ("mos_ss", 1.08, 125.0), "ss_cold": ("mos_ss", 1.20, 25.0)}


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


def claim_fault(cell: str, rows: list[dict]) -> str | None:
    """A claimed lowest VddL below the sweep's lowest working VddL at tt is a fault."""
    claim = claims(cell).get("vddl_min_tt")
    if claim is None:
        return None
    low = sweep.lowest(rows, cell, "tt")
    if low is None or low > round(claim * 1000) + 1e-6:
        return f"{cell} claims {claim} V at tt but the sweep's lowest working VddL is {low} mV"
    return None


def accept_cell(cell: str, netlist: Path, run_dir: Path, rows: list[dict], pool=None) -> dict:
    """Every acceptance point of one cell (points run side by side on `pool`; ngspice itself is held
    to the machine-wide slots of char/spice.py) and its claim against the sweep rows."""
    from concurrent.futures import ThreadPoolExecutor
    net = spice.read_subckt(netlist, cell)
    out = {"netlist": str(netlist), "points": {}, "claims": claims(cell)}
    own = pool is None
    pool = pool or ThreadPoolExecutor(max_workers=4)
    from itera_guard.progress import Progress
    prog = Progress("shifters", f"{cell} acceptance points", len(points(cell)))

    def one(p):
        r = run_point(net, p[1], p[2], Path(run_dir) / p[0])
        prog.step(p[0])
        return r

    runs = {p: pool.submit(one, p) for p in points(cell)}
    for (name, corner, vddl), f in runs.items():
        r = f.result()
        out["points"][name] = {"corner": corner, "vddl": vddl, "converts": r.converts, "faults": r.faults[:6],
                               "delays_ns": r.delays, "energy_fJ": r.energy, "static_nW": r.static}
    if own:
        pool.shutdown()
    out["pass"] = all(p["converts"] for p in out["points"].values())
    fault = claim_fault(cell, rows)
    if fault:
        out["pass"], out["claim_fault"] = False, fault
    return out


def run_all(build_dir: Path, cells: list[str], rows: list[dict]) -> dict:
    from concurrent.futures import ThreadPoolExecutor
    build_dir = Path(build_dir)
    v = {"cells": {}}
    with ThreadPoolExecutor(max_workers=8) as pool:
        for c in cells:
            v["cells"][c] = accept_cell(c, build_dir / "pex" / c / f"{c}.pex.spice",
                                        build_dir / "shifters" / "accept" / c, rows, pool)
    v["pass"] = all(x["pass"] for x in v["cells"].values())
    out = build_dir / "shifters" / "verdict.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(v, indent=1, sort_keys=True) + "\n")
    return v


def miss_label(cell: str, name: str) -> str:
    """The words a GAPS.md row uses for an acceptance point that does not convert."""
    return f"{cell} converts at acceptance point {name}"


def misses(v: dict) -> list[str]:
    """Every acceptance point of the verdict that does not convert (miss_label of each)."""
    return [miss_label(c, name) for c, x in sorted(v["cells"].items())
            for name, p in sorted(x["points"].items()) if not p["converts"]]


def report_lines(v: dict) -> list[str]:
    """The acceptance points as a Markdown table."""
    L = ["| cell | point | works | tpLH hold / periodic ns | tpHL hold / periodic ns | E fJ/transition |",
         "|---|---|---|---|---|---|"]
    for c, x in sorted(v["cells"].items()):
        for name, p in sorted(x["points"].items()):
            dl = p["delays_ns"]
            # a point that does not convert has no delay (what its bench measured is not one)
            f = lambda k: f"{dl[k]:.1f}" if k in dl and p["converts"] else "-"   # noqa: E731
            e = f"{p['energy_fJ']['total']:.1f}" if p["converts"] else "-"
            L.append(f"| {c} | {name} | {'yes' if p['converts'] else 'NO'} | {f('rise_hold')} / "
                     f"{f('rise_periodic')} | {f('fall_hold')} / {f('fall_periodic')} | {e} |")
        if not x["points"]:
            L.append(f"| {c} | (no acceptance points: the paper's comparison cell) | | | | |")
    return L
