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


def make_cell(ly: db.Layout, name: str) -> db.Cell:
    t = load()
    spec = cell_spec(name)
    gen = spec["layout"]["generator"]
    if name == "TAP":
        return make_tap(ly, t, name)
    if gen != "lclayout":
        raise CellSourceError(f"{CELLS / name / 'cell.yaml'}: unknown layout generator '{gen}'")
    cdl = CELLS / name / spec["schematic"]
    placement = spec["layout"].get("placement")
    _, _, shapes, lc = lcgen.place_and_route(cdl, name, CELLS / name / placement if placement else None)
    pins = list(spec["inputs"]) + list(spec["outputs"])
    return post.finish(ly, t, name, lc, pins, {"VDD": "VDD", "VSS": "VSS"})


def write_gds(ly: db.Layout, path: Path) -> Path:
    """GDS without timestamps, so a rebuild from the same source is byte-identical."""
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(str(path), opt)
    return path


def write_cell(name: str, out: Path) -> Path:
    ly = db.Layout()
    ly.dbu = 0.001
    make_cell(ly, name)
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
