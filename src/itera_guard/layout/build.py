"""Generate every cell's GDS from its source in cells/<name>/ (cell.yaml + CDL): build/gds/<name>.gds and
the merged library build/gds/ig13.gds."""
from __future__ import annotations

import argparse
from pathlib import Path

import klayout.db as db

from itera_guard import ROOT, read_yaml
from itera_guard.layout import lcgen, post
from itera_guard.layout.tap import make_tap
from itera_guard.template import load

CELLS = ROOT / "cells"


class CellSourceError(ValueError):
    pass


def cell_spec(name: str) -> dict:
    p = CELLS / name / "cell.yaml"
    spec = read_yaml(p, CellSourceError, "missing")
    for k in ("name", "inputs", "outputs", "schematic", "layout"):
        if k not in spec:
            raise CellSourceError(f"{p}: key '{k}' missing")
    if spec["name"] != name:
        raise CellSourceError(f"{p}: name '{spec['name']}' differs from its folder '{name}'")
    return spec


def cell_names() -> list[str]:
    return sorted(p.parent.name for p in CELLS.glob("*/cell.yaml"))


def is_level_shifter(name: str) -> bool:
    """A double-height, two-supply cell (cell.yaml kind: level_shifter), drawn by layout/ls.py."""
    return cell_spec(name).get("kind") == "level_shifter"


def make_cell(ly: db.Layout, name: str, cdl: Path | None = None) -> db.Cell:
    """Generate cell `name` from cells/<name>/; `cdl` replaces its schematic (a second sizing)."""
    t = load()
    spec = cell_spec(name)
    gen = spec["layout"]["generator"]
    if name == "TAP":
        return make_tap(ly, t, name)
    if gen == "ls":
        from itera_guard.layout.ls import make_ls
        return make_ls(ly, t, name, cdl or CELLS / name / spec["schematic"], spec)
    if gen == "row":
        from itera_guard.layout.row import make_row
        return make_row(ly, t, name, cdl or CELLS / name / spec["schematic"], spec)
    if gen != "lclayout":
        raise CellSourceError(f"{CELLS / name / 'cell.yaml'}: unknown layout generator '{gen}'")
    cdl = CELLS / name / spec["schematic"]
    placement = spec["layout"].get("placement")
    import shutil
    import tempfile
    with tempfile.TemporaryDirectory(prefix="ig_place_") as tmp:
        # lclayout rewrites its placement file after every candidate: it gets a private copy, so
        # the committed file is never written and parallel builds never read a half-written one
        pf = Path(tmp) / placement if placement else None
        pinned = CELLS / name / placement if placement else None
        if pinned is not None and pinned.is_file():
            shutil.copy(pinned, pf)
        _, _, shapes, lc = lcgen.place_and_route(cdl, name, pf)
        if pinned is not None and not pinned.is_file() and pf.is_file():
            # a new cell's first placement goes to build/, never into cells/: a commit copies it there
            fresh = ROOT / "build" / "placements" / f"{name}.json"
            fresh.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(pf, fresh)
            print(f"[layout] {name}: no pinned placement {pinned}; lclayout's is in {fresh}: "
                  "copy it there and commit it to pin it")
    pins = list(spec["inputs"]) + list(spec["outputs"])
    return post.finish(ly, t, name, lc, pins, {"VDD": "VDD", "VSS": "VSS"})


def write_gds(ly: db.Layout, path: Path) -> Path:
    """GDS without timestamps, so a rebuild from the same source is byte-identical."""
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(str(path), opt)
    return path


def write_cell(name: str, out: Path, cdl: Path | None = None) -> Path:
    ly = db.Layout()
    ly.dbu = 0.001
    make_cell(ly, name, cdl)
    out.mkdir(parents=True, exist_ok=True)
    return write_gds(ly, out / f"{name}.gds")


def merge(paths: list[Path], out: Path) -> Path:
    ly = db.Layout()
    ly.dbu = 0.001
    for p in paths:
        ly.read(str(p))
    return write_gds(ly, out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "gds")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    names = a.cells or cell_names()
    paths = [write_cell(n, a.out) for n in names]
    merge(paths, a.out / f"{load()['library']}.gds")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
