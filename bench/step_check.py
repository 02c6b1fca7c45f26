"""Benchmark (not a test): the shifter benches' time steps against finer references.

    make bench-steps        # or: PYTHONPATH=src python bench/step_check.py [--jobs N] [--part P ...]

Runs on the build's Magic netlists (build/pex: `make lib` first) and prints, per point and way of
stepping, the CPU seconds of the ngspice run and the worst relative difference from the reference
over the figures each bench reports:
  bench   the conversion bench (shifters/bench.py, the sweep's): its own step limits (MAX_STEP,
          STEP_OPTIONS) and the uniform 0.25 ns step it used before issue 15, against a uniform 62.5 ps
          step (~378 000 time points); figures: last-cycle delays, the three supply charges, the four
          hold currents; the rail samples must agree;
  indep   the sweep's independent check (verify/ls_sweep.py): its TMAX and STEP_OPTIONS and the uniform
          0.25 ns step it used before, against a uniform 62.5 ps step; figures: delays, energies, static
          power, works;
  lsresim the level-shifter Liberty's re-simulation bench (verify/ls_resim.py) at the 0.40 V file's
          corner and capacitance points: its TMAX with the deck's charge tolerance against the uniform
          0.05 ns step it used before (itself within 1 % of a 0.02 ns step); figures: delays,
          transitions, supply and input charges;
  resim   the row cells' Liberty re-simulation bench (verify/resim.py) at the points the build's gate
          compares (the four table corners, the middle point, the capacitance point) on one arc of
          each row cell: its steps (resim.WINDOW_STEPS, MAX_STEP, STEP_OPTIONS) and the steps it used
          before issue 15 (window / 2000, at most 10 ps, no charge tolerance) against a reference ten
          times finer than those; figures: every Liberty figure of the point.
Writes only build/bench/steps/.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

BUILD = ROOT / "build"
OUT = BUILD / "bench" / "steps"
BENCH_POINTS = [("LS_DIODE_X1", "tt", 300), ("LS_DIODE_X1", "ff", 600), ("LS_DIODE_X1", "sf", 300),
                ("LS_DIODE_NOTD_X1", "tt", 600)]
INDEP_POINTS = [("LS_DIODE_X1", 400), ("LS_DIODE_X1", 600), ("LS_DIODE_NOTD_X1", 600)]
REPORTED = re.compile(r"^(d6|d7|q_vh|q_vl|q_vld|i_a[01]_v[hl])$")
LS_KEYS = ("dly_r", "dly_f", "tr_r", "tr_f", "qvh_r", "qvl_r", "qvh_f", "qvl_f", "qin_r", "qin_f")


def _meas(text: str) -> dict:
    return {m.group(1).lower(): float(m.group(2)) for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M)}


def _worst(ref: dict, got: dict, keys) -> tuple[float, str]:
    w = (0.0, "")
    for k in keys:
        if ref.get(k) is not None and got.get(k) is not None:
            w = max(w, (abs(got[k] - ref[k]) / max(abs(ref[k]), 1e-30), k))
    return w


def _simulate(points, ways, one, jobs: int, ref: str) -> dict:
    """{(point, way): one((point, way))}, the reference runs (the longest) started first."""
    todo = sorted([(p, w) for p in points for w in ways], key=lambda j: j[1] != ref)
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return dict(zip(todo, ex.map(one, todo)))


def _rows(part: str, points, ways, res: dict, ref: str, label, judge) -> list[dict]:
    """One row per point and way; judge(reference result, result) -> (worst, figure, agrees, seconds)."""
    rows = []
    for p in points:
        for w in ways:
            d, key, agrees, secs = judge(res[(p, ref)], res[(p, w)])
            rows.append(dict(part=part, point=label(p), way=w, seconds=round(secs, 1), worst_pct=round(100 * d, 3),
                             figure=key, agrees=agrees))
    return rows


def part_bench(jobs: int) -> list[dict]:
    from itera_guard.char import spice
    from itera_guard.shifters import bench, sweep
    load = bench.load_netlist(BUILD / "pex" / "INV_X1" / "INV_X1.pex.spice")
    ways = {"bench": (bench.MAX_STEP, bench.STEP_OPTIONS), "uniform 0.25 ns": (2.5e-10, ""),
            "reference 62.5 ps": (6.25e-11, "")}

    def one(job):
        (cell, k, mv), way = job
        net = spice.read_subckt(BUILD / "pex" / cell / f"{cell}.pex.spice", cell)
        tmax, opt = ways[way]
        deck, *_ = bench._deck(net, load, sweep.CORNERS[k], mv / 1000, sweep.VDDH, sweep.TEMP, 10e-9, 10e-6,
                               2 * 10e-9 + 1e-7, 1e-6, 3, 0.45e-6, tmax, opt)
        t0 = time.monotonic()
        log = spice.run(deck.replace("\n.end\n", "\n.option acct\n.end\n"),
                        OUT / "bench" / f"{cell}_{k}_{mv}" / way.replace(" ", "_"), "bench")
        m = _meas(log)
        cpu = re.search(r"Total analysis time \(seconds\) = ([0-9.]+)", log)
        return m, float(cpu.group(1)) if cpu else time.monotonic() - t0

    ref = "reference 62.5 ps"
    res = _simulate(BENCH_POINTS, ways, one, jobs, ref)

    def judge(r, g):
        d, key = _worst(r[0], g[0], [k for k in r[0] if REPORTED.match(k)])
        rails = all((r[0][y] > 0.6) == (g[0][y] > 0.6) for y in r[0] if re.match(r"y\d+$", y))
        return d, key, rails, g[1]
    return _rows("bench", BENCH_POINTS, ways, res, ref, lambda p: f"{p[0]} {p[1]} {p[2]} mV", judge)


def part_indep(jobs: int) -> list[dict]:
    from itera_guard.verify import ls_sweep as I
    ways = {"indep": (I.TMAX, I.STEP_OPTIONS), "uniform 0.25 ns": (2.5e-10, ""), "reference 62.5 ps": (6.25e-11, "")}
    keys = ("tplh_ns", "tphl_ns", "e_ls_fj", "e_total_fj", "pstat_nw")

    def one(job):
        (cell, mv), way = job
        tmax, opt = ways[way]
        r = I.simulate(cell, mv / 1000, OUT / "indep" / f"{cell}_{mv}" / way.replace(" ", "_"), BUILD, tmax,
                       "magic", opt)
        return r

    ref = "reference 62.5 ps"
    res = _simulate(INDEP_POINTS, ways, one, jobs, ref)

    def judge(r, g):
        d, key = _worst(r, g, keys)
        return d, key, r["works"] == g["works"], g["detail"]["seconds"]
    return _rows("indep", INDEP_POINTS, ways, res, ref, lambda p: f"{p[0]} tt {p[1]} mV", judge)


def part_lsresim(jobs: int) -> list[dict]:
    from itera_guard.char import spice
    from itera_guard.verify import ls_resim as R
    net = spice.read_subckt(BUILD / "pex" / "LS_DIODE_X1" / "LS_DIODE_X1.pex.spice", "LS_DIODE_X1")
    pts = sorted({(s, l) for s in R.CORNERS for l in (R.ls_nldm.LOADS[0], R.ls_nldm.LOADS[-1])} | {R.CAP_POINT})
    leak = {0: 0.0, 1: 0.0}

    def one(job):
        (s, l), way = job
        d = OUT / "lsresim" / way.replace(" ", "_")
        real = spice.run

        def patched(deck, run_dir, name):
            if way != "ls_resim":     # the step used before issue 15: uniform 0.05 ns, no charge tolerance
                deck = re.sub(r"^\.tran 0.2p (\S+) 0 \S+$", r".tran 0.2p \1 0 0.05n", deck, flags=re.M)
                deck = deck.replace(" chgtol=1e-18 trtol=1", "")
            return real(deck, run_dir, name)
        t0 = time.monotonic()
        spice.run = patched if way != "ls_resim" else real
        try:
            R.simulate_ls_arc(net, 0.40, s, l, leak, d)
        finally:
            spice.run = real
        sub = d / f"A_Y_400mV_{s:g}_{l:g}"
        return _meas((sub / "ls_arc_check.log").read_text()), time.monotonic() - t0

    ways, ref = ("ls_resim", "uniform 0.05 ns"), "uniform 0.05 ns"
    res = _simulate(pts, ways, one, 1, ref)         # spice.run is swapped per job: one at a time

    def judge(r, g):
        d, key = _worst(r[0], g[0], LS_KEYS)
        return d, key, True, g[1]
    return _rows("lsresim", pts, ways, res, ref, lambda p: f"LS_DIODE_X1 0.40 V slew {p[0]:g} ns load {p[1]:g} pF",
                 judge)


RESIM_ARCS = [("INV_X1", "A", "Y", ()), ("XOR2_X1", "A", "Y", (("B", 0),)),
              ("FA_X1", "A", "S", (("B", 0), ("CI", 0))), ("FA_X1", "CI", "CO", (("A", 1), ("B", 0)))]


def part_resim(jobs: int) -> list[dict]:
    from itera_guard.char import nldm, spice
    from itera_guard.char.logic import load_cell
    from itera_guard.verify import resim as R
    S, L = nldm.SLEWS, nldm.LOADS
    pts = sorted({(S[0], L[0]), (S[0], L[-1]), (S[-1], L[0]), (S[-1], L[-1]), (S[len(S) // 2], L[len(L) // 2]),
                  R.CAP_POINT})
    ways = {"resim": (R.WINDOW_STEPS, R.MAX_STEP, R.STEP_OPTIONS), "before issue 15": (2000, 0.01, ""),
            "reference": (20000, 0.001, "")}
    points = [(a, p) for a in RESIM_ARCS for p in pts]

    def one(job):
        ((cell, pin, out, side), (s, l)), way = job
        net = spice.read_subckt(BUILD / "pex" / cell / f"{cell}.pex.spice", cell)
        spec = load_cell(cell)
        t0 = time.monotonic()
        r = R.simulate_arc(net, spec, pin, out, dict(side), s, l, OUT / "resim" / way.replace(" ", "_") / cell,
                          steps=ways[way])
        return r, time.monotonic() - t0

    ref = "reference"
    res = _simulate(points, ways, one, jobs, ref)

    def judge(r, g):
        keys = [k for k in r[0] if k != "sense"]
        d, key = _worst(r[0], g[0], keys)
        return d, key, r[0]["sense"] == g[0]["sense"], g[1]

    def label(p):
        (cell, pin, out, side), (s, l) = p
        cond = "".join(f"{k}{v}" for k, v in side)
        return f"{cell} {pin}->{out} {cond} slew {s:g} load {l:g}"
    return _rows("resim", points, ways, res, ref, label, judge)


PARTS = {"bench": part_bench, "indep": part_indep, "lsresim": part_lsresim, "resim": part_resim}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--part", action="append", choices=sorted(PARTS))
    a = ap.parse_args(argv)
    # as many ngspice slots as jobs (char/spice.py reads it on import): a run's seconds hold no waiting
    os.environ["IG_NGSPICE_SLOTS"] = str(a.jobs)
    rows = []
    for p in a.part or PARTS:
        rows += PARTS[p](a.jobs)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "steps.json").write_text(json.dumps(rows, indent=1))
    print(f"{'part':8s} {'point':44s} {'way':18s} {'s':>7s} {'worst':>8s} figure  agrees")
    for r in rows:
        print(f"{r['part']:8s} {r['point']:44s} {r['way']:18s} {r['seconds']:7.1f} {r['worst_pct']:7.3f}% "
              f"{r['figure']:8s} {'yes' if r['agrees'] else 'NO'}")
    for part in sorted({r["part"] for r in rows}):
        for way in sorted({r["way"] for r in rows if r["part"] == part}):
            sel = [r for r in rows if r["part"] == part and r["way"] == way]
            print(f"{part} {way}: worst {max(r['worst_pct'] for r in sel):.3f} %, "
                  f"{sum(r['seconds'] for r in sel):.0f} s over {len(sel)} points")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
