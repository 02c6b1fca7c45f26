"""The level shifters' acceptance sweep on their extracted netlists (signoff.pex: Magic C-only, every
coupling, no R; issue 7, item 1).

Every shifter (cells whose cell.yaml says kind: level_shifter) at every process corner of CORNERS
(VddH 1.20 V, 27 C as the sweep of "An Ultra-Low Voltage and Low-Energy Level Shifter in 28 nm UTBB-FDSOI", Sec. III-A, Fig. 5) and every VddL of GRID_MV (50 ... 500 mV in
50 mV steps as the paper and the issue, then 550 and 600 mV: the shifter without top diodes works only
from 0.60 V, and the two are compared where both work): one conversion transient of bench.py each (1 MHz 50 % square wave at A from 0 to VddL
with 10 ns edges, after a 10 us hold in each input state; load: the extracted INV_X1 on a VddH supply
of its own). What "works" means and how each figure is measured is bench.py's docstring; one row per
(cell, corner, VddL) holds

    cell, corner, vddl_mv, works (1/0), tplh_ns, tphl_ns (last periodic cycle, 50 % of VddL at A to
    50 % of VddH at Y), e_ls_fj (energy per transition from the shifter's VddL and VddH: supply energy
    over whole periods / 2), e_total_fj (the same with the load inverter's supply), pstat_nw (mean of
    the settled A=0 and A=1 states, the shifter's supplies)

with the figures left empty where the point does not work: its static power too, since a shifter that
does not convert sits in a latched or contending state that depends on the solver's path through
start-up (measured: 232 against 242 nW for one point between two extractions of the same layout, while
every working point repeated to five digits). The lowest
working VddL of a (cell, corner) is the lowest grid point from which every higher point works.
Written to <build>/shifters/ls_sweep.csv (and why each failing point fails to sweep_faults.json) by
`make sweep` (main() below), which writes reports/ls_sweep.csv (committed) with the digests of what it
ran on; the build does not run the whole grid: it checks the committed table against the rebuilt cells
and re-simulates a fixed list of its rows (recheck.py).

GOALS are the goal figures for the library's shifter, their numbers from library.yaml (goals.shifter);
report.py prints them and GAPS.md must hold a row for each one not met (tests/test_shifters_sweep.py
reads both).
"""
from __future__ import annotations

import csv
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from itera_guard import libspec
from itera_guard.char import spice
from itera_guard.progress import Progress

from . import bench

GRID_MV = tuple(range(50, 601, 50))
VDDH, TEMP = 1.20, 27.0
CORNERS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
COLUMNS = ("cell", "corner", "vddl_mv", "works", "tplh_ns", "tphl_ns", "e_ls_fj", "e_total_fj", "pstat_nw")
FIGURES = COLUMNS[4:]
DIGEST_HEAD = ("make sweep: sha256 of what the sweep ran on (layouts, extracted netlists, the INV_X1 load, "
               "the bench, the kit's models; shifters/recheck.py)")
# the goals' numbers: library.yaml, goals.shifter (itera_guard.libspec)
G = libspec.load()["goals"]["shifter"]
GOAL_CELL = G["cell"]
# (key, GAPS.md label, target text, check(rows) -> (met, measured text))
GOALS = (
    ("floor_tt", f"{GOAL_CELL} lowest working VddL at tt", f"<= {G['floor_tt_mv']:g} mV",
     lambda r: _le(lowest(r, GOAL_CELL, "tt"), G["floor_tt_mv"], "mV")),
    ("floor_corners", f"{GOAL_CELL} lowest working VddL at every corner",
     f"<= {G['floor_corners_mv']:g} mV at tt, ss, ff, sf, fs", lambda r: _corners(r)),
    ("e_ls_300", f"{GOAL_CELL} energy per transition at 300 mV tt (shifter alone)", f"<= {G['e_ls_300_fj']:g} fJ",
     lambda r: _le(figure(r, GOAL_CELL, "tt", 300, "e_ls_fj"), G["e_ls_300_fj"], "fJ")),
    ("delay_300", f"{GOAL_CELL} delay at 300 mV tt (both edges)", f"<= {G['delay_300_ns']:g} ns",
     lambda r: _delays(r)),
    ("pstat_300", f"{GOAL_CELL} static power at 300 mV tt",
     f"<= {G['pstat_300_nw']:g} nW (the paper's figure at 0.2 V)",
     lambda r: _le(figure(r, GOAL_CELL, "tt", 300, "pstat_nw"), G["pstat_300_nw"], "nW")),
)


class SweepError(ValueError):
    pass


def point(net: spice.CellNetlist, corner: str, mv: int, run_dir: Path,
          load: spice.CellNetlist | None = None) -> dict:
    """One row: the bench at (corner, VddL = mv) on net."""
    r = bench.convert(net, run_dir, CORNERS[corner], mv / 1000, VDDH, TEMP, load=load)
    row = {"cell": net.name, "corner": corner, "vddl_mv": mv, "works": int(r.converts),
           **{k: None for k in FIGURES}}
    if r.converts:
        row.update(tplh_ns=r.delays["rise_periodic"], tphl_ns=r.delays["fall_periodic"],
                   e_ls_fj=r.energy["total"], e_total_fj=r.energy["with_load"], pstat_nw=r.pstat)
    row["faults"] = r.faults[:4]
    return row


def run(build_dir: Path, cells: list[str], workers: int = 8, corners=tuple(CORNERS),
        grid=GRID_MV) -> list[dict]:
    """Every (cell, corner, VddL) point, `workers` at once (ngspice itself is held to the
    machine-wide slots of char/spice.py); rows in the order cell, corner, VddL. Writes
    <build>/shifters/ls_sweep.csv and returns its rows as read back (the figures at the table's
    precision, so that everything reported from them agrees with the table)."""
    build_dir = Path(build_dir)
    load = bench.load_netlist(build_dir / "pex" / "INV_X1" / "INV_X1.pex.spice")
    nets = {c: spice.read_subckt(build_dir / "pex" / c / f"{c}.pex.spice", c) for c in cells}
    jobs = [(c, k, mv) for c in cells for k in corners for mv in grid]
    prog = Progress("sweep", "points", len(jobs))

    def one(j):
        r = point(nets[j[0]], j[1], j[2], build_dir / "shifters" / "sweep" / j[0] / f"{j[1]}_{j[2]}mV", load)
        prog.step(f"{j[0]} {j[1]} {j[2]} mV")
        return r

    with ThreadPoolExecutor(max_workers=max(1, workers)) as ex:
        rows = list(ex.map(one, jobs))
    (build_dir / "shifters" / "sweep_faults.json").write_text(json.dumps(   # why a point does not work
        {f"{r['cell']} {r['corner']} {r['vddl_mv']} mV": r["faults"] for r in rows if r["faults"]}, indent=1))
    return read_csv(write_csv(rows, build_dir / "shifters" / "ls_sweep.csv"))


def write_csv(rows: list[dict], path: Path, digest: dict | None = None) -> Path:
    """The table; with `digest` ({item: sha256}) a block of `# digest <item> <sha256>` lines first."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as f:
        if digest:
            f.write(f"# {DIGEST_HEAD}\n")
            for k in sorted(digest):
                f.write(f"# digest {k} {digest[k]}\n")
        w = csv.writer(f, lineterminator="\n")
        w.writerow(COLUMNS)
        for r in rows:
            w.writerow([r["cell"], r["corner"], r["vddl_mv"], r["works"]] +
                       ["" if r.get(k) is None else f"{r[k]:.5g}" for k in FIGURES])
    return path


def read_csv(path: Path) -> list[dict]:
    """Rows of a sweep CSV; a clear error naming the file, line and fault for bad input."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: sweep table not found")
    lines = path.read_text().splitlines()
    skip = 0
    while skip < len(lines) and lines[skip].startswith("#"):   # the digest block (make sweep)
        skip += 1
    rd = csv.reader(lines[skip:])
    head = next(rd, None)
    if tuple(head or ()) != COLUMNS:
        raise SweepError(f"{path}:{skip + 1}: columns {head} are not {list(COLUMNS)}")
    rows = []
    for n, rec in enumerate(rd, skip + 2):
        if len(rec) != len(COLUMNS):
            raise SweepError(f"{path}:{n}: {len(rec)} fields, expected {len(COLUMNS)}")
        r = dict(zip(COLUMNS, rec))
        try:
            r["vddl_mv"] = int(r["vddl_mv"])
            r["works"] = int(r["works"])
            for k in FIGURES:
                r[k] = float(r[k]) if r[k] != "" else None
        except ValueError as e:
            raise SweepError(f"{path}:{n}: {e}") from None
        if r["works"] not in (0, 1):
            raise SweepError(f"{path}:{n}: works must be 1 or 0, not {r['works']}")
        if r["corner"] not in CORNERS:
            raise SweepError(f"{path}:{n}: unknown corner {r['corner']!r} (corners: {list(CORNERS)})")
        missing = [k for k in FIGURES if r[k] is None]
        if r["works"] and missing:
            raise SweepError(f"{path}:{n}: a working point without {missing}")
        given = [k for k in FIGURES if r[k] is not None]
        if not r["works"] and given:
            raise SweepError(f"{path}:{n}: a point that does not work with figures {given}")
        rows.append(r)
    seen = [(r["cell"], r["corner"], r["vddl_mv"]) for r in rows]
    dup = {s for s in seen if seen.count(s) > 1}
    if dup:
        raise SweepError(f"{path}: points given twice: {sorted(dup)}")
    return rows


def cells_of(rows) -> list[str]:
    return sorted({r["cell"] for r in rows})


def lowest(rows, cell: str, corner: str) -> int | None:
    """The lowest VddL (mV) from which every higher grid point works; None if the highest fails."""
    pts = sorted(((r["vddl_mv"], r["works"]) for r in rows if r["cell"] == cell and r["corner"] == corner),
                 reverse=True)
    if not pts:
        raise SweepError(f"no sweep rows for {cell} at {corner}")
    best = None
    for mv, ok in pts:
        if not ok:
            break
        best = mv
    return best


def figure(rows, cell: str, corner: str, mv: int, key: str):
    for r in rows:
        if (r["cell"], r["corner"], r["vddl_mv"]) == (cell, corner, mv):
            return r[key]
    raise SweepError(f"no sweep row for {cell} at {corner}, {mv} mV")


def _le(v, limit, unit):
    if v is None:
        return False, "does not work" if unit != "mV" else "none on the grid"
    return v <= limit, f"{v:.4g} {unit}"


def _corners(rows):
    low = {k: lowest(rows, GOAL_CELL, k) for k in CORNERS}
    bad = [k for k, v in low.items() if v is None or v > G["floor_corners_mv"]]
    return not bad, ", ".join(f"{k} {'-' if v is None else v}" for k, v in low.items()) + " mV"


def _delays(rows):
    d = [figure(rows, GOAL_CELL, "tt", 300, k) for k in ("tplh_ns", "tphl_ns")]
    if None in d:
        return False, "does not work"
    return max(d) <= G["delay_300_ns"], f"tpLH {d[0]:.4g} / tpHL {d[1]:.4g} ns"


def goals(rows) -> list[dict]:
    """Each goal of GOALS measured on the rows: {key, label, target, met, measured}."""
    out = []
    for key, label, target, check in GOALS:
        met, measured = check(rows)
        out.append(dict(key=key, label=label, target=target, met=bool(met), measured=measured))
    return out


def main(argv=None) -> int:
    """`make sweep`: the full sweep on the build's netlists (`make lib` stages layout, cdl, signoff first),
    written with its digests to reports/ls_sweep.csv (committed; the build re-checks it: recheck.py)."""
    import argparse
    import time

    from itera_guard import ROOT
    from itera_guard.layout.build import cell_names, is_level_shifter

    from . import recheck
    ap = argparse.ArgumentParser(description=main.__doc__)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--build", type=Path, default=ROOT / "build")
    ap.add_argument("--out", type=Path, default=recheck.COMMITTED)
    a = ap.parse_args(argv)
    cells = [c for c in cell_names() if is_level_shifter(c)]
    dig = recheck.digests(a.build, cells)
    t0 = time.monotonic()
    rows = run(a.build, cells, workers=a.jobs)
    if recheck.digests(a.build, cells) != dig:
        raise SweepError(f"{a.build}: the shifters' inputs changed while the sweep ran; run it again")
    write_csv(rows, a.out, digest=dig)
    print(f"[sweep] {len(rows)} points in {time.monotonic() - t0:.0f} s -> {a.out}", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
