"""Benchmark: generation seconds of every cell (layout only, one core, one process per cell).

    make bench        # or: PYTHONPATH=src python bench/gen_seconds.py [CELL ...]

Prints one line per cell (generator, width in sites, seconds) and the targets of library.yaml (goals:
generation_seconds, width_sites) beside them, MISS where one is not met. A benchmark, not a test: it
prints figures and writes only under build/bench/.
"""
from __future__ import annotations

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from itera_guard import libspec  # noqa: E402

TARGET_SECONDS = float(libspec.load()["goals"]["generation_seconds"])
TARGET_SITES = libspec.load()["goals"]["width_sites"]


def one(cell: str, out: Path) -> tuple[float, int]:
    env = dict(os.environ, OMP_NUM_THREADS="1", PYTHONHASHSEED="0", PYTHONPATH=str(ROOT / "src"))
    t0 = time.monotonic()
    subprocess.run(["taskset", "-c", "0", sys.executable, "-m", "itera_guard.layout.build", "--out", str(out),
                    cell], check=True, env=env, cwd=ROOT)
    dt = time.monotonic() - t0
    import klayout.db as db
    from itera_guard.template import load
    ly = db.Layout()
    ly.read(str(out / f"{cell}.gds"))
    w = ly.cell(cell).bbox_per_layer(ly.layer(*load().layer("prBoundary"))).width()
    return dt, round(w / (load().site_width * 1000))


def main(argv=None) -> int:
    from itera_guard.layout.build import cell_names, cell_spec
    cells = (argv if argv is not None else sys.argv[1:]) or cell_names()
    out = ROOT / "build" / "bench"
    print(f"{'cell':18s} {'generator':10s} {'sites':>5s} {'target':>6s} {'seconds':>8s} {'target':>6s}")
    worst = 0
    for c in cells:
        dt, sites = one(c, out)
        tgt = TARGET_SITES.get(c)
        miss = dt > TARGET_SECONDS or (tgt is not None and sites > tgt)
        worst |= miss
        print(f"{c:18s} {cell_spec(c)['layout']['generator']:10s} {sites:5d} {str(tgt or '-'):>6s} "
              f"{dt:8.1f} {TARGET_SECONDS:6.0f}{'  MISS' if miss else ''}", flush=True)
    return 1 if worst else 0          # a miss of a target is this benchmark's failure


if __name__ == "__main__":
    raise SystemExit(main())
