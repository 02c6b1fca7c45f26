"""The committed sweep kept honest: digests of what it ran on, and a fixed list of its rows re-simulated.

The full five-corner sweep (sweep.py) is `make sweep`: it writes reports/ls_sweep.csv with a block of
digests (sha256) of what the sweep ran on: each shifter's layout (build/gds/<cell>.gds, written without
timestamps) and extracted netlist (build/pex/<cell>/<cell>.pex.spice, as a set of elements: netlist_sha),
the INV_X1 load's netlist, the
bench (shifters/bench.py and the sweep's grid, corners, VddH and temperature) and the kit's model
files the bench reads. The build (shifters stage, so CI) then
  * rebuilds the digests and fails on any that differs from the committed ones, or is missing or
    extra (a changed cell, load, bench or model with a stale sweep: run `make sweep` and commit);
  * fails when the committed table does not hold every point of every shifter (cells x CORNERS x GRID_MV);
  * re-simulates a fixed list of committed rows (`points`: at each corner of each shifter the lowest
    working point and one step below it, or the highest grid point where none works, and tt 300 mV)
    with the sweep's own bench on the rebuilt netlists, and fails where `works` differs or a figure is
    more than TOL (1 %) from the committed one.
"""
from __future__ import annotations

import hashlib
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from itera_guard import ROOT
from itera_guard.char import spice

from . import bench, sweep

TOL = 0.01                    # relative, every figure of a re-simulated row (the 1 %)
EXTRA_MV = (("tt", 300),)     # re-simulated at every shifter besides each corner's floor and the step below
COMMITTED = ROOT / "reports" / "ls_sweep.csv"
LOAD = "INV_X1"


def _sha(*paths) -> str:
    h = hashlib.sha256()
    for p in paths:
        h.update(Path(p).read_bytes())
    return h.hexdigest()


def netlist_sha(path: Path) -> str:
    """sha256 of an extracted netlist as a set of elements: comments dropped, continuation lines joined,
    each element's own name dropped, a capacitor's two nodes sorted, the lines sorted. Magic writes the
    same elements in an order (and so with names, and a capacitor's nodes either way round) that differs
    from run to run; every node, model, value and parameter counts."""
    lines = []
    for ln in Path(path).read_text().splitlines():
        ln = ln.strip()
        if not ln or ln.startswith("*"):
            continue
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        else:
            lines.append(ln)
    def elem(ln):
        t = ln.split()
        if ln[:1] in "Cc" and len(t) >= 4:      # a capacitor's two nodes either way round
            t[1:3] = sorted(t[1:3])
        return " ".join(t[1:])
    canon = sorted(elem(ln) if not ln.startswith(".") else ln for ln in lines)
    return hashlib.sha256("\n".join(canon).encode()).hexdigest()


def model_files() -> list[Path]:
    """The kit files the bench's MOSFETs come from: the corner library, its moslv includes, PSP OSDI."""
    from itera_guard.kit import kit_root
    m = kit_root() / "libs.tech" / "ngspice"
    files = [m / "models" / "cornerMOSlv.lib"] + sorted((m / "models").glob("sg13g2_moslv_*.lib")) \
        + sorted((m / "osdi").glob("psp103*.osdi"))
    missing = [str(f) for f in files if not f.is_file()]
    if missing or len(files) < 3:
        raise sweep.SweepError(f"kit model files missing: {missing or 'no moslv/psp103 files'}")
    return files


def bench_digest() -> str:
    h = hashlib.sha256(Path(bench.__file__).read_bytes())
    h.update(repr((sweep.GRID_MV, sweep.CORNERS, sweep.VDDH, sweep.TEMP)).encode())
    return h.hexdigest()


def digests(build_dir: Path, cells) -> dict[str, str]:
    """{item: sha256} of what a sweep of `cells` on build_dir runs on (a missing file: SweepError)."""
    build_dir = Path(build_dir)
    files = {}
    for c in cells:
        files[f"{c}.layout"] = build_dir / "gds" / f"{c}.gds"
        files[f"{c}.netlist"] = build_dir / "pex" / c / f"{c}.pex.spice"
    files[f"load.{LOAD}.netlist"] = build_dir / "pex" / LOAD / f"{LOAD}.pex.spice"
    missing = [str(p) for p in files.values() if not p.is_file()]
    if missing:
        raise sweep.SweepError(f"cannot digest the sweep's inputs: missing {missing} (run `make lib` first)")
    out = {k: netlist_sha(p) if k.endswith(".netlist") else _sha(p) for k, p in files.items()}
    out["bench"] = bench_digest()
    out["models"] = _sha(*model_files())
    return out


def read_digests(path: Path) -> dict[str, str]:
    """The `# digest <item> <sha256>` lines of a sweep table; a malformed one names file and line."""
    path = Path(path)
    if not path.is_file():
        raise sweep.SweepError(f"{path}: sweep table not found")
    out = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("#"):
            break
        if line.startswith("# digest"):
            parts = line.split()
            if len(parts) != 4 or len(parts[3]) != 64 or any(ch not in "0123456789abcdef" for ch in parts[3]):
                raise sweep.SweepError(f"{path}:{n}: a digest line is '# digest <item> <64 hex>': {line!r}")
            if parts[2] in out:
                raise sweep.SweepError(f"{path}:{n}: digest of {parts[2]} given twice")
            out[parts[2]] = parts[3]
    if not out:
        raise sweep.SweepError(f"{path}: no digest lines: a table from `make sweep` starts with them")
    return out


def stale(committed: dict, rebuilt: dict, path: Path = COMMITTED) -> list[str]:
    """One fault per item whose digest differs, or that one side lacks."""
    out = []
    for k in sorted(set(committed) | set(rebuilt)):
        if k not in rebuilt:
            out.append(f"{path}: digest of {k} has nothing rebuilt to match (a shifter removed?): "
                       "run `make sweep` and commit")
        elif k not in committed:
            out.append(f"{path}: no digest of {k}: the sweep predates it: run `make sweep` and commit")
        elif committed[k] != rebuilt[k]:
            out.append(f"{path}: stale: {k} changed since the sweep (committed {committed[k][:12]}, rebuilt "
                       f"{rebuilt[k][:12]}): run `make sweep` and commit")
    return out


def coverage(rows, cells, path: Path = COMMITTED) -> list[str]:
    """Faults for points missing from, or extra to, cells x CORNERS x GRID_MV."""
    have = {(r["cell"], r["corner"], r["vddl_mv"]) for r in rows}
    want = {(c, k, mv) for c in cells for k in sweep.CORNERS for mv in sweep.GRID_MV}
    out = []
    if want - have:
        out.append(f"{path}: {len(want - have)} points missing, first {sorted(want - have)[:3]}")
    if have - want:
        out.append(f"{path}: {len(have - want)} points not on the grid, first {sorted(have - want)[:3]}")
    return out


def points(rows, cells) -> list[tuple[str, str, int]]:
    """The fixed list: per shifter and corner the lowest working VddL and one grid step below it (the
    highest grid point where none works, the floor alone where it is the grid's first), plus EXTRA_MV."""
    grid = list(sweep.GRID_MV)
    out = []
    for c in cells:
        for k in sweep.CORNERS:
            low = sweep.lowest(rows, c, k)
            if low is None:
                pick = [grid[-1]]
            else:
                i = grid.index(low)
                pick = [low] + ([grid[i - 1]] if i > 0 else [])
            out += [(c, k, mv) for mv in pick]
        out += [(c, k, mv) for k, mv in EXTRA_MV if (c, k, mv) not in out]
    return out


def compare(committed: dict, fresh: dict, tol: float = TOL) -> list[str]:
    """Faults of one re-simulated row against its committed row: works, then each figure within tol."""
    key = f"{committed['cell']} {committed['corner']} {committed['vddl_mv']} mV"
    if committed["works"] != fresh["works"]:
        return [f"{key}: works {fresh['works']} re-simulated, {committed['works']} committed"]
    out = []
    for f in sweep.FIGURES:
        a, b = committed[f], fresh[f]
        if a is None and b is None:
            continue
        if a is None or b is None or abs(b - a) > tol * abs(a):
            out.append(f"{key}: {f} {b} re-simulated, {a} committed (limit {100 * tol:g} %)")
    return out


def run(build_dir: Path, cells, workers: int = 8, path: Path = COMMITTED, run_dir: Path | None = None) -> dict:
    """Digests, coverage and the fixed list re-simulated: {rows, points, faults, resim}. The rows are
    the committed table's (read through sweep.read_csv); runs and recheck.json go to run_dir
    (default <build>/shifters)."""
    from itera_guard.progress import Progress
    build_dir = Path(build_dir)
    run_dir = Path(run_dir) if run_dir else build_dir / "shifters"
    rows = sweep.read_csv(path)
    faults = stale(read_digests(path), digests(build_dir, cells), path) + coverage(rows, cells, path)
    if faults:   # a stale or partial table: its rows say nothing of this build
        return {"rows": rows, "points": [], "faults": faults, "resim": []}
    pts = points(rows, cells)
    load = bench.load_netlist(build_dir / "pex" / LOAD / f"{LOAD}.pex.spice")
    nets = {c: spice.read_subckt(build_dir / "pex" / c / f"{c}.pex.spice", c) for c in cells}
    by = {(r["cell"], r["corner"], r["vddl_mv"]): r for r in rows}
    prog = Progress("shifters", "committed sweep rows re-simulated", len(pts))

    def one(p):
        c, k, mv = p
        r = sweep.point(nets[c], k, mv, run_dir / "recheck" / c / f"{k}_{mv}mV", load)
        prog.step(f"{c} {k} {mv} mV")
        return r

    with ThreadPoolExecutor(max_workers=max(1, workers)) as ex:
        fresh = list(ex.map(one, pts))
    for p, r in zip(pts, fresh):
        faults += compare(by[p], r)
    out = {"rows": rows, "points": pts, "faults": faults, "resim": fresh}
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "recheck.json").write_text(json.dumps(
        {"points": pts, "faults": faults, "resim": fresh}, indent=1, default=str))
    return out




def report_lines(chk: dict) -> list[str]:
    """The report's section: what was checked and the re-simulated rows beside the committed ones."""
    by = {(r["cell"], r["corner"], r["vddl_mv"]): r for r in chk["rows"]}
    L = [f"The digests of reports/ls_sweep.csv match this build's shifters, load, bench and models; "
         f"{len(chk['points'])} of its rows re-simulated with the sweep's bench (each corner's lowest working "
         f"VddL and one step below, and tt 300 mV), every figure within {100 * TOL:g} %"
         + (": " + "; ".join(chk["faults"]) if chk["faults"] else " and works flags equal.") , "",
         "| cell | corner | VddL mV | works (committed / now) | tpLH ns | tpHL ns | E shifter fJ |",
         "|---|---|---|---|---|---|---|"]
    f = lambda v: "-" if v is None else f"{v:.4g}"   # noqa: E731
    for (c, k, mv), r in zip(chk["points"], chk["resim"]):
        a = by[(c, k, mv)]
        L.append(f"| {c} | {k} | {mv} | {a['works']} / {r['works']} | {f(a['tplh_ns'])} / {f(r['tplh_ns'])} | "
                 f"{f(a['tphl_ns'])} / {f(r['tphl_ns'])} | {f(a['e_ls_fj'])} / {f(r['e_ls_fj'])} |")
    return L
