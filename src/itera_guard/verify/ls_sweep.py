"""A second-path check of the level-shifter acceptance sweep (issue 7, item 2).

The sweep (itera_guard.shifters.sweep, shifters/bench.py) measures with ngspice `.meas` on the Magic
extraction (build/pex). This bench is written apart from it, from the definition in the issue: ngspice
writes the waveforms (binary raw file of v(a), v(y) and the three supply currents at every accepted
time point) and Python/numpy does its own level checks, 50 % crossings (linear interpolation between
time points) and trapezoidal integration. It runs on both netlist sources (netlists.py), the shifter
and its INV_X1 load from the same one: the sweep's own Magic netlists (every figure within TOL) and the
second extraction, klayout-pex (tol_of, margin_of: tech/extraction.yaml: works/fails and static power
at the points 100 mV or more from the sweep's floor; delays and energy reported, not judged).

Shared with the sweep: on the Magic source its netlists; on both, the definition of the issue (1 MHz square wave, 10 ns edges, 10 us holds, the
INV_X1 load on a VddH of its own, "works" as Y within 10 % of the right rail, the 50 % delay points,
energy per transition, static power as the mean of the two holds), tt at 27 C and VddH 1.2 V, the
GDS both extractions read, the kit's model files and ngspice (char/spice.py runs both: its
.spiceinit and slots), and the sweep's rows (read through sweep.read_csv) for which points to run.

Bench (one ngspice run per point, folder build/shifters/indep/<source>/<cell>/<mv>mV):
  * tt only: model section mos_tt, 27 C, VddH = 1.2 V; VddL from an ideal source; VSS = 0.
  * Load: one extracted INV_X1 (of the same source as the shifter), A on the shifter's Y, on a VddH
    source of its own (VLOAD), so the shifter's sources VDDL and VDDH exclude the load's current.
  * A (PWL, edges 10 ns linear 0-100 %): 0 from t = 0 (operating point with A = 0) to 10 us (hold
    A = 0, exactly 10 us); rising edge 10.00-10.01 us; hold A = 1 exactly 10 us; falling edge
    20.01-20.02 us; then NPER = 6 periods of 1 MHz, 50 % duty (edge starts every 0.5 us: rising
    edges start at 20.51 + k us, falling at 21.01 + k us); stop 0.5 us after the last falling edge
    starts (26.51 us).
  * Time step: `tran 0.1n 26.51u 0 TMAX` with TMAX = 1 ns and STEP_OPTIONS (chgtol 1e-18 C, trtol 1):
    ngspice's truncation-error control places the time points, dense on the edges, sparse in the holds
    (its default charge tolerance, 1e-14 C, is ~10x a node's whole swing here, so without it the
    control never acts and TMAX alone sets the accuracy). Measured against a uniform 62.5 ps step
    (~424 000 points) on the Magic netlists at LS_DIODE_X1 400 and 600 mV and LS_DIODE_NOTD_X1 600 mV
    (`bench/step_check.py --part indep`, the tree of the commit after f11f000): every figure within
    0.16 %, 49 s of ngspice for the three; the uniform 0.25 ns step used before issue 15 was within
    0.34 % there in 165 s. The sweep's bench steps differently (largest step 2.5 ns, trtol 0.5:
    shifters/bench.py).

"Works" (every check is a sample of Y, linearly interpolated, against 10 % of the rails):
  * Y <= 0.1 VddH at the end of the A = 0 hold (settled A = 0 before the first edge);
  * the first edge after each hold: Y at the right rail 0.5 us (half a period) after the edge starts;
  * Y at the right rail at the end of the A = 1 hold;
  * at the end of every half period of the periodic part (just before the next edge starts, and
    at the stop time): Y >= 0.9 VddH after A rose, <= 0.1 VddH after A fell (Y = A).
A point that fails gets a `faults` list; a failure everywhere in the opposite sense is named as a
swapped sense, Y at one level throughout as a stuck output.

Figures (from the same run):
  * tplh / tphl (ns): on the LAST periodic cycle, A crossing VddL/2 to Y crossing VddH/2 (first
    crossing in the right direction after the edge starts);
  * e_ls / e_total (fJ per transition): V * charge drawn from VDDL and VDDH (e_ls), plus VLOAD
    (e_total), over the last two whole periods, each starting a quarter period before the 50 %
    point of a rising edge, divided by 4;
  * pstat (nW): VDDL + VDDH power averaged over the last 2 us of each hold, mean of the two holds
    (as every figure, only where the point works: a shifter that does not convert sits in a latched
    or contending state that depends on start-up; its holds' power stays in `detail`).
"""
from __future__ import annotations

import json
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from itera_guard import ROOT
from itera_guard.char import spice

from .netlists import SOURCES, netlist, spread_tol, sweep_margin_mv

TOL = 0.05
"""Relative agreement required between the sweep and this bench for every figure, on the sweep's own
(Magic) netlist; on the klayout-pex netlist the limits are tech/extraction.yaml `figures` (sweep_*)."""


def margin_of(source: str) -> float:
    """The mV above the sweep's floor from which figures are compared, for the runs on `source`:
    0 on the sweep's own netlist, tech/extraction.yaml sweep_margin_mv on klayout-pex."""
    return 0.0 if source == "magic" else sweep_margin_mv()


def tol_of(source: str) -> dict:
    """{figure: relative limit} for the runs on `source`."""
    if source == "magic":
        return {c: TOL for c in FIGURES}
    sp = spread_tol()
    kind = {"tplh_ns": "sweep_delay", "tphl_ns": "sweep_delay", "e_ls_fj": "sweep_energy",
            "e_total_fj": "sweep_energy", "pstat_nw": "sweep_static"}
    return {c: None if sp[kind[c]] is None else sp[kind[c]][0] for c in FIGURES}
FIGURES = ("tplh_ns", "tphl_ns", "e_ls_fj", "e_total_fj", "pstat_nw")
COLUMNS = ("cell", "corner", "vddl_mv", "works") + FIGURES
STEP_MV = 50
LOWEST_MV = 50     # the grid's lowest point (nothing is re-simulated below it)
CHECK_MV = (300, 400)        # always re-simulated (400 mV: a point 100 mV or more above LS_DIODE_X1's
                             # floor, where the klayout-pex run's figures are compared too)

SECTION, VDDH, TEMP = "mos_tt", 1.2, 27.0
TE = 10e-9                   # edge, 0-100 %
HOLD = 10e-6                 # each hold
PER = 1e-6
HALF = PER / 2
NPER = 6                     # periodic periods after the holds (>= 3)
TMAX = 1e-9                  # largest time step (see the docstring for its convergence check)
STEP_OPTIONS = ".option chgtol=1e-18 trtol=1"   # truncation-error control on (see the docstring)
STATIC_WIN = 2e-6            # last 2 us of each hold

T_RISE0 = HOLD                       # first rising edge starts
T_FALL0 = T_RISE0 + TE + HOLD        # falling edge after the A = 1 hold starts (20.01 us)
T_RISE = [T_FALL0 + HALF + k * PER for k in range(NPER)]    # periodic rising edges start
T_FALL = [t + HALF for t in T_RISE]                         # periodic falling edges start
T_STOP = T_FALL[-1] + HALF


class IndepError(ValueError):
    """Unusable input (rows, files); the message names the file or row and the fault."""


# ------------------------------------------------------------------ the bench

def _edges() -> list[tuple[float, int]]:
    """(start time, new level 0/1) of every edge of A, in time order."""
    ev = [(T_RISE0, 1), (T_FALL0, 0)]
    for r, f in zip(T_RISE, T_FALL):
        ev += [(r, 1), (f, 0)]
    return ev


def _pwl(vddl: float) -> str:
    pts = [(0.0, 0.0)]
    lvl = 0.0
    for t, new in _edges():
        pts += [(t, lvl), (t + TE, new * vddl)]
        lvl = new * vddl
    pts.append((T_STOP, lvl))
    return " ".join(f"{t * 1e9:.4f}n {v:.6g}" for t, v in pts)


def deck(ls: spice.CellNetlist, inv: spice.CellNetlist, vddl: float, tmax: float = TMAX,
         raw: str = "indep.raw", options: str = STEP_OPTIONS) -> str:
    """The ngspice deck of one point (the raw file is written next to it)."""
    x_ls = ls.instance("LS", {"A": "a", "Y": "y", "VddL": "vddl", "VddH": "vddh", "VSS": "0"})
    x_ld = inv.instance("LOAD", {"A": "y", "Y": "yb", "VDD": "vddh_load", "VSS": "0"})
    return "\n".join([
        f"* itera_guard.verify.ls_sweep: {ls.name} at VddL = {vddl:.4g} V, tt 27 C, VddH {VDDH} V",
        spice.model_line(SECTION),
        f".include {ls.path}",
        f".include {inv.path}",
        f".temp {TEMP}",
        f"VDDL vddl 0 DC {vddl:.6g}",
        f"VDDH vddh 0 DC {VDDH}",
        f"VLOAD vddh_load 0 DC {VDDH}",
        f"VA a 0 PWL({_pwl(vddl)})",
        x_ls,
        x_ld,
        options,
        ".control",
        "set filetype=binary",
        "save a y vddl#branch vddh#branch vload#branch",
        f"tran 0.1n {T_STOP * 1e9:.4f}n 0 {tmax * 1e9:.4g}n",
        f"write {raw} a y vddl#branch vddh#branch vload#branch",
        ".endc",
        ".end", ""])


def read_raw(path: Path) -> dict[str, np.ndarray]:
    """Read an ngspice binary raw file (one real plot) into {lower-case name: array}."""
    path = Path(path)
    if not path.is_file():
        raise IndepError(f"{path}: raw file not written")
    data = path.read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise IndepError(f"{path}: not a binary ngspice raw file (no 'Binary:' line)")
    head = data[:mark].decode(errors="replace").splitlines()
    nvar = npts = None
    names: list[str] = []
    flags = ""
    for i, ln in enumerate(head):
        k, _, v = ln.partition(":")
        k = k.strip().lower()
        if k == "flags":
            flags = v.strip().lower()
        elif k == "no. variables":
            nvar = int(v)
        elif k == "no. points":
            npts = int(v)
        elif k == "variables":
            names = [h.split()[1].lower() for h in head[i + 1:i + 1 + (nvar or 0)]]
    if "complex" in flags or not nvar or npts is None or len(names) != nvar:
        raise IndepError(f"{path}: unexpected raw header (flags {flags!r}, {nvar} variables, "
                         f"{npts} points, names {names})")
    body = data[mark + len(b"Binary:\n"):]
    if len(body) < nvar * npts * 8:
        raise IndepError(f"{path}: truncated ({len(body)} bytes for {npts} points x {nvar} variables)")
    arr = np.frombuffer(body[:nvar * npts * 8], dtype="<f8").reshape(npts, nvar)
    out = {}
    for j, n in enumerate(names):
        n = n.removeprefix("v(").removesuffix(")") if n.startswith("v(") else n
        if n.startswith("i(") and n.endswith(")"):
            n = n[2:-1] + "#branch"
        out[n] = arr[:, j].copy()
    t = out.get("time")
    if t is None or np.any(np.diff(t) <= 0):
        raise IndepError(f"{path}: time is missing or not strictly increasing")
    return out


def _at(t, y, when):
    return float(np.interp(when, t, y))


def _crossing(t, y, level, t0, t1, rising):
    """First time in [t0, t1] at which y crosses `level` in the given direction (None if none)."""
    i0, i1 = np.searchsorted(t, t0), np.searchsorted(t, t1, side="right")
    if i1 - i0 < 2:
        return None
    tt, yy = t[i0:i1], y[i0:i1] - level
    if not rising:
        yy = -yy
    idx = np.nonzero((yy[:-1] < 0) & (yy[1:] >= 0))[0]
    if not len(idx):
        return None
    k = idx[0]
    return float(tt[k] + (tt[k + 1] - tt[k]) * (-yy[k]) / (yy[k + 1] - yy[k]))


def _integral(t, y, t0, t1):
    """Trapezoidal integral of y over [t0, t1] (end points interpolated)."""
    i0, i1 = np.searchsorted(t, t0, side="right"), np.searchsorted(t, t1, side="left")
    tt = np.concatenate(([t0], t[i0:i1], [t1]))
    yy = np.concatenate(([_at(t, y, t0)], y[i0:i1], [_at(t, y, t1)]))
    return float(np.trapezoid(yy, tt))


def checkpoints() -> list[tuple[float, int, str]]:
    """(time, expected level of Y 0/1, what) of every rail check of the definition."""
    cps = [(T_RISE0, 0, "end of the 10 us A=0 hold (settled A=0 before the first edge)"),
           (T_RISE0 + HALF, 1, "0.5 us after the first rising edge after the A=0 hold"),
           (T_FALL0, 1, "end of the 10 us A=1 hold"),
           (T_FALL0 + HALF, 0, "0.5 us after the first falling edge after the A=1 hold")]
    for k in range(NPER):
        cps.append((T_FALL[k], 1, f"end of the high half of periodic cycle {k + 1}"))
        end = T_RISE[k + 1] if k + 1 < NPER else T_STOP
        cps.append((end, 0, f"end of the low half of periodic cycle {k + 1}"))
    return cps


def judge(w: dict[str, np.ndarray], vddl: float) -> dict:
    """Works / faults and the figures from the waveforms of one run."""
    t, a, y = w["time"], w["a"], w["y"]
    lo, hi = 0.1 * VDDH, 0.9 * VDDH
    checks, faults = [], []
    for when, exp, what in checkpoints():
        v = _at(t, y, when)
        ok = v <= lo if exp == 0 else v >= hi
        av = _at(t, a, when)
        if abs(av - exp * vddl) > 1e-6 * max(vddl, 1e-3):
            raise IndepError(f"bench fault: A = {av:.4g} V at {when * 1e6:.3f} us, expected {exp * vddl} V")
        checks.append({"t_us": round(when * 1e6, 4), "expect": exp, "y": v, "ok": bool(ok)})
        if not ok:
            faults.append(f"Y = {v:.3f} V at {when * 1e6:.3f} us ({what}): expected "
                          + (f"<= {lo:.2f} V (0.1 VddH), A = 0" if exp == 0 else f">= {hi:.2f} V (0.9 VddH), A = 1"))
    if faults:
        wrong_way = [c for c in checks if (c["y"] >= hi if c["expect"] == 0 else c["y"] <= lo)]
        ys = np.array([c["y"] for c in checks])
        if len(wrong_way) == len(checks):
            faults.insert(0, "wrong sense: Y = not A (Y at VddH where A = 0 and at VSS where A = 1 "
                             "at every check)")
        elif np.ptp(y) < 0.1 * VDDH or np.all(ys <= lo) or np.all(ys >= hi):
            lvl = "VSS" if ys.mean() <= lo else "VddH" if ys.mean() >= hi else f"{ys.mean():.2f} V"
            faults.insert(0, f"Y stuck at {lvl}: Y stays within {ys.min():.3f} ... {ys.max():.3f} V at "
                             f"every check whatever A")
        else:
            faults.insert(0, f"Y misses the rail at {len(faults)} of {len(checks)} checks")
    works = not faults

    # figures: delays on every periodic cycle (the last one is reported), energy, static power
    def delay(t_edge, rising):
        ta = _crossing(t, a, vddl / 2, t_edge, t_edge + TE, rising)
        ty = _crossing(t, y, VDDH / 2, t_edge, t_edge + HALF, rising)
        return None if ta is None or ty is None else (ty - ta) * 1e9
    tplh = [delay(tr, True) for tr in T_RISE]
    tphl = [delay(tf, False) for tf in T_FALL]
    p_ls = -(vddl * w["vddl#branch"] + VDDH * w["vddh#branch"])
    p_ld = -VDDH * w["vload#branch"]
    w0 = T_RISE[-2] + TE / 2 - PER / 4
    w1 = w0 + 2 * PER
    e_ls = _integral(t, p_ls, w0, w1) / 4 * 1e15
    e_ld = _integral(t, p_ld, w0, w1) / 4 * 1e15
    per_cycle = [(_integral(t, p_ls, r + TE / 2 - PER / 4, r + TE / 2 + 0.75 * PER) / 2 * 1e15)
                 for r in T_RISE[:-1]]   # whole periods that end before the stop time
    p0 = _integral(t, p_ls, T_RISE0 - STATIC_WIN, T_RISE0) / STATIC_WIN * 1e9
    p1 = _integral(t, p_ls, T_FALL0 - STATIC_WIN, T_FALL0) / STATIC_WIN * 1e9
    if works and (tplh[-1] is None or tphl[-1] is None):
        works = False
        faults.append("no 50 % crossing of Y on the last periodic cycle")
    return {"works": int(works), "faults": faults,
            "tplh_ns": tplh[-1] if works else None, "tphl_ns": tphl[-1] if works else None,
            "e_ls_fj": e_ls if works else None, "e_total_fj": (e_ls + e_ld) if works else None,
            "pstat_nw": (p0 + p1) / 2 if works else None,
            "detail": {"checks": checks, "tplh_cycles_ns": tplh, "tphl_cycles_ns": tphl,
                       "e_ls_cycles_fj": per_cycle, "e_ls_fj": e_ls, "e_load_fj": e_ld,
                       "pstat_a0_nw": p0, "pstat_a1_nw": p1, "points": int(len(t))}}


def simulate(cell: str, vddl: float, run_dir: Path, build_dir: Path = ROOT / "build",
             tmax: float = TMAX, source: str = "kpex", options: str = STEP_OPTIONS) -> dict:
    """Run one point (VddL in V) of `cell` from its `source` extraction (netlists.netlist: kpex
    build_dir/kpex/<cell>/<cell>.kpex.spice, magic build_dir/pex/...), its INV_X1 load from the same
    source; return a sweep-like row plus `faults` and `detail`."""
    run_dir = Path(run_dir)
    if not 0 < vddl <= VDDH:
        raise IndepError(f"{cell}: VddL {vddl} V is outside (0, {VDDH}] V")
    ls = netlist(build_dir, cell, source, ["A", "Y", "VddL", "VddH", "VSS"])
    inv = netlist(build_dir, "INV_X1", source, ["A", "Y", "VDD", "VSS"])
    raw = run_dir / "indep.raw"
    raw.unlink(missing_ok=True)
    t0 = time.monotonic()
    spice.run(deck(ls, inv, vddl, tmax, options=options), run_dir, "indep")
    secs = time.monotonic() - t0
    try:
        r = judge(read_raw(raw), vddl)
    except IndepError as e:
        raise IndepError(f"{run_dir / 'indep.sp'}: {e}") from None
    r["detail"]["seconds"] = round(secs, 1)
    return {"cell": cell, "corner": "tt", "vddl_mv": int(round(vddl * 1000)), **r}


# ------------------------------------------------------------------ the sweep's rows

def _rows(rows) -> list[dict]:
    """The sweep's rows (sweep.run or sweep.read_csv, which checks a file's columns, numbers and
    duplicates), works as a bool."""
    return [dict(r, works=bool(r["works"])) for r in rows]


def _tt(rows, cell) -> dict[int, dict]:
    out = {}
    for r in _rows(rows):
        if r["cell"] == cell and r["corner"] == "tt":
            if r["vddl_mv"] in out:
                raise IndepError(f"sweep rows: {cell} tt {r['vddl_mv']} mV appears twice")
            out[r["vddl_mv"]] = r
    return out


def lowest_working(rows, cell) -> int | None:
    """The lowest grid point (mV) from which every higher point of the cell's tt rows works."""
    tt = _tt(rows, cell)
    low = None
    for mv in sorted(tt, reverse=True):
        if not tt[mv]["works"]:
            break
        low = mv
    return low


def points(rows, cell) -> list[int]:
    """The VddL points (mV) re-simulated for a cell: the sweep's lowest working VddL, one step
    below it (if >= 50 mV), 300 and 400 mV."""
    if not _tt(rows, cell):
        raise IndepError(f"sweep rows: no tt row for {cell}")
    low = lowest_working(rows, cell)
    pts = set(CHECK_MV)
    if low is not None:
        pts.add(low)
        if low - STEP_MV >= LOWEST_MV:
            pts.add(low - STEP_MV)
    return sorted(pts)


def rel(a: float, b: float) -> float:
    """|a - b| relative to b (this bench's value)."""
    return abs(a - b) / max(abs(b), 1e-30)


def compare(rows, indep_results, cells=None, tol: dict | None = None, margin_mv: float = 0.0) -> list[str]:
    """Faults between the sweep's rows and this bench's results (empty: they agree).

    Every point of points(rows, cell) must have a result of this bench; works must agree; where
    both work every figure agrees within tol[figure] (default TOL for each); with margin_mv, a point
    closer than margin_mv to the sweep's lowest working VddL (either side) is not judged at all (it is
    reported), and the floor checks below are left out; the sweep's lowest working VddL works here and the
    step below it fails here; a working sweep row gives every figure, a non-working one none (its
    static power included: where a shifter does not convert its state after start-up can be a
    latched one that depends on how the bench starts up)."""
    rows = _rows(rows)
    tol = tol or {c: TOL for c in FIGURES}
    res = {}
    for r in indep_results:
        res[(r["cell"], int(r["vddl_mv"]))] = r
    cells = sorted(cells or {r["cell"] for r in rows})
    faults = []
    for cell in cells:
        tt = _tt(rows, cell)
        if not tt:
            faults.append(f"{cell}: the sweep has no tt rows")
            continue
        floor = lowest_working(rows, cell)
        for mv in points(rows, cell):
            if margin_mv and floor is not None and abs(mv - floor) < margin_mv:
                continue
            where = f"{cell} tt {mv} mV"
            s, i = tt.get(mv), res.get((cell, mv))
            if s is None:
                faults.append(f"{where}: the sweep has no row")
                continue
            if i is None or i.get("error"):
                faults.append(f"{where}: no independent result" + (f" ({i['error']})" if i else ""))
                continue
            iw = bool(int(i["works"]))
            if s["works"] != iw:
                faults.append(f"{where}: the sweep says {'works' if s['works'] else 'fails'}, the independent "
                              f"bench says {'works' if iw else 'fails'}"
                              + (f" ({i['faults'][0]})" if i.get("faults") else ""))
            if not s["works"]:
                filled = [c for c in FIGURES if s[c] is not None]
                if filled:
                    faults.append(f"{where}: the sweep row does not work but gives {', '.join(filled)}")
                continue
            if not iw:
                continue
            for c in FIGURES:
                if tol[c] is None:          # reported, not judged (tech/extraction.yaml says why)
                    continue
                if s[c] is None:
                    faults.append(f"{where}: the sweep gives no {c} for a working point")
                elif i.get(c) is None:
                    faults.append(f"{where}: the independent bench gives no {c}")
                elif rel(s[c], i[c]) > tol[c]:
                    faults.append(f"{where}: {c} sweep {s[c]:.4g} vs independent {i[c]:.4g} "
                                  f"({100 * rel(s[c], i[c]):+.1f} %, limit {100 * tol[c]:.0f} %)")
        low = lowest_working(rows, cell)
        if low is None or margin_mv:
            continue
        il = res.get((cell, low))
        if il is not None and not il.get("error") and not int(il["works"]):
            faults.append(f"{cell}: the sweep's lowest working VddL {low} mV fails in the independent bench "
                          f"(the sweep's lowest is too low)")
        below = res.get((cell, low - STEP_MV))
        if below is not None and not below.get("error") and int(below["works"]):
            faults.append(f"{cell}: {low - STEP_MV} mV, one step below the sweep's lowest working VddL "
                          f"{low} mV, works in the independent bench (the sweep's lowest is too high)")
    return faults


# ------------------------------------------------------------------ running it all

def _one(cell, mv, build_dir, source):
    try:
        return simulate(cell, mv / 1000, Path(build_dir) / "shifters" / "indep" / source / cell / f"{mv}mV",
                        Path(build_dir), source=source)
    except (spice.SpiceError, IndepError, ValueError) as e:
        return {"cell": cell, "corner": "tt", "vddl_mv": mv, "works": None, "error": str(e), "faults": [str(e)]}


def run(build_dir: Path, rows, cells, sources=SOURCES) -> dict:
    """Re-simulate points(rows, cell) of every cell on each netlist source (threads; ngspice is held
    to the machine-wide slots of char/spice.py), compare each within its limits (tol_of), write
    <build>/shifters/indep.json: {"sources": {source: {tol, results, faults, pass}}, sweep, faults
    (each prefixed by its source), pass}."""
    build_dir = Path(build_dir)
    rows = _rows(rows)
    todo = [(src, c, mv) for src in sources for c in cells for mv in points(rows, c)]
    from itera_guard.progress import Progress
    prog = Progress("shifters", "independent re-simulation points", len(todo))

    def one(p):
        r = _one(p[1], p[2], build_dir, p[0])
        prog.step(f"{p[1]} {p[2]} mV on {p[0]}")
        return r

    with ThreadPoolExecutor(max_workers=max(1, min(8, len(todo)))) as pool:
        results = list(pool.map(one, todo))
    out = {"sources": {}, "faults": []}
    for src in sources:
        mine = [r for (s, _c, _m), r in zip(todo, results) if s == src]
        try:
            tol, margin = tol_of(src), margin_of(src)
            faults = compare(rows, mine, cells, tol, margin)
        except ValueError as e:
            tol, margin, faults = {}, None, [str(e)]
        out["sources"][src] = {"tol": tol, "margin_mv": margin, "results": mine, "faults": faults,
                               "pass": not faults}
        out["faults"] += [f"[{src}] {f}" for f in faults]
    done = {(c, mv) for _s, c, mv in todo}
    out["sweep"] = [r for c in cells for mv, r in sorted(_tt(rows, c).items()) if (c, mv) in done]
    out["pass"] = bool(sources) and not out["faults"]
    p = build_dir / "shifters" / "indep.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(out, indent=1, sort_keys=True) + "\n")
    return out


def _fmt(x):
    return "-" if x is None else f"{x:.4g}"


def report_lines(out: dict) -> list[str]:
    """Short Markdown tables, one per netlist source: sweep vs this bench per point and figure,
    relative difference, the source's limits."""
    sweep = {(r["cell"], r["vddl_mv"]): r for r in _rows(out.get("sweep", []))}
    L = []
    for src in [x for x in SOURCES if x in out["sources"]]:      # the same order from the run or its JSON
        o = out["sources"][src]
        lim = ", ".join(f"{c} " + ("not judged" if o["tol"][c] is None else f"{100 * o['tol'][c]:.0f} %")
                        for c in FIGURES if c in o["tol"]) or "unreadable"
        what = ("the sweep's own netlists (Magic)" if src == "magic"
                else "the second extraction (klayout-pex 2.5D)")
        far = (f"; points within {o['margin_mv']:g} mV of the sweep's lowest working VddL not judged"
               if o.get("margin_mv") else "")
        L += [f"Independent check of the sweep on {what} (waveforms + numpy, tt 27 C; limits {lim}{far}; "
              f"tech/extraction.yaml for klayout-pex): " + ("PASS" if o["pass"] else "FAIL"), "",
              "| cell | VddL mV | figure | sweep | independent | difference |", "|---|---|---|---|---|---|"]
        for i in sorted(o["results"], key=lambda r: (r["cell"], r["vddl_mv"])):
            s = sweep.get((i["cell"], i["vddl_mv"]))
            sw = "-" if s is None else ("yes" if s["works"] else "no")
            iw = "error" if i.get("error") else ("yes" if i["works"] else "no")
            L.append(f"| {i['cell']} | {i['vddl_mv']} | works | {sw} | {iw} | {'' if sw == iw else 'DIFFERS'} |")
            for c in FIGURES:
                a, b = (None if s is None else s[c]), i.get(c)
                if a is None and b is None:
                    continue
                d = "" if a is None or b is None else f"{100 * (a - b) / max(abs(b), 1e-30):+.2f} %"
                d = d.replace("-0.00 %", "+0.00 %")    # the sign of a difference below the digits shown
                L.append(f"| | | {c} | {_fmt(a)} | {_fmt(b)} | {d} |")
        L += [""] + [f"- {f}" for f in o["faults"]] + ([""] if o["faults"] else [])
    return L
