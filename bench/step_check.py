"""Benchmark (not a test): the shifter bench's time steps against a converged reference.

    make bench-steps        # or: PYTHONPATH=src python bench/step_check.py [--jobs N]

Runs the conversion bench (itera_guard.shifters.bench) at POINTS of both shifters on the build's Magic
netlists (build/pex, `make lib` first) three ways: with its own step limits (MAX_STEP, STEP_OPTIONS),
with the uniform 0.25 ns step it used before issue 15, and with a uniform 62.5 ps step (the reference,
~378 000 time points), and prints per point the seconds, time points and the worst relative difference
from the reference over the figures the sweep reports (last-cycle delays d6/d7, the three supply
charges, the four hold currents) and whether every rail sample agrees. Writes only build/bench/steps/.
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

POINTS = [("LS_DIODE_X1", "tt", 300), ("LS_DIODE_X1", "ff", 600), ("LS_DIODE_X1", "tt", 600),
          ("LS_DIODE_X1", "sf", 300), ("LS_DIODE_X1", "fs", 400), ("LS_DIODE_X1", "ff", 200),
          ("LS_DIODE_NOTD_X1", "tt", 600), ("LS_DIODE_NOTD_X1", "ff", 450)]
REPORTED = re.compile(r"^(d6|d7|q_vh|q_vl|q_vld|i_a[01]_v[hl])$")


def variants():
    from itera_guard.shifters import bench
    return {"bench": (bench.MAX_STEP, bench.STEP_OPTIONS), "uniform_0.25ns": (2.5e-10, ""),
            "reference_62.5ps": (6.25e-11, "")}


def meas(path: Path) -> dict:
    t = path.read_text()
    d = {m.group(1).lower(): float(m.group(2)) for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", t, re.M)}
    m = re.search(r"Total analysis time \(seconds\) = ([0-9.]+)", t)
    n = re.search(r"Transient timepoints = (\d+)", t)
    d["_s"], d["_n"] = (float(m.group(1)) if m else None), (int(n.group(1)) if n else None)
    return d


def main(argv=None) -> int:
    from itera_guard.char import spice
    from itera_guard.shifters import bench, sweep
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    a = ap.parse_args(argv)
    build = ROOT / "build"
    out = build / "bench" / "steps"
    load = bench.load_netlist(build / "pex" / "INV_X1" / "INV_X1.pex.spice")
    V = variants()

    def one(job):
        (cell, k, mv), v = job
        net = spice.read_subckt(build / "pex" / cell / f"{cell}.pex.spice", cell)
        tmax, opt = V[v]
        deck, *_ = bench._deck(net, load, sweep.CORNERS[k], mv / 1000, sweep.VDDH, sweep.TEMP, 10e-9, 10e-6,
                               2 * 10e-9 + 1e-7, 1e-6, 3, 0.45e-6, tmax, opt)
        deck = deck.replace("\n.end\n", "\n.option acct\n.end\n")
        spice.run(deck, out / f"{cell}_{k}_{mv}" / v, "bench")

    jobs = [(p, v) for p in POINTS for v in V]
    jobs.sort(key=lambda j: j[1] != "reference_62.5ps")          # the long runs first
    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        list(ex.map(one, jobs))
    worst_all = {v: 0.0 for v in V if not v.startswith("reference")}
    print(f"{'point':32s} {'variant':16s} {'s':>7s} {'points':>8s} {'worst':>8s} figure  rails")
    for cell, k, mv in POINTS:
        d = out / f"{cell}_{k}_{mv}"
        ref = meas(d / "reference_62.5ps" / "bench.log")
        for v in V:
            g = meas(d / v / "bench.log")
            worst, key = 0.0, ""
            for name, x in ref.items():
                if REPORTED.match(name) and name in g:
                    r = abs(g[name] - x) / max(abs(x), 1e-30)
                    if r > worst:
                        worst, key = r, name
            rails = all((ref[y] > 0.6) == (g[y] > 0.6) for y in ref if re.match(r"y\d+$", y))
            if v in worst_all:
                worst_all[v] = max(worst_all[v], worst)
            print(f"{cell + ' ' + k + ' ' + str(mv) + ' mV':32s} {v:16s} {g['_s']:7.1f} {g['_n']:8d} "
                  f"{100 * worst:7.3f}% {key:7s} {'same' if rails else 'DIFFER'}")
    print("worst over the points: " + ", ".join(f"{v} {100 * w:.3f} %" for v, w in worst_all.items()))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
