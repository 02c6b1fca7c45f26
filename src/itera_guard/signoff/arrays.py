"""DRC test tops built from our cell GDS files (build/gds/<cell>.gds):

row    TAP | INV_X1 | TAP in one N row (the INV's labels repeated at the top, for LVS in
       context: see lvs.run_row_lvs).
abut   after the kit's libs.qa/stdcells/check_abutment.py: every cell against every cell,
       left and right neighbours, rows stacked on shared rails (even rows N/FN, odd rows
       flipped S/FS), so each test cell is seen in N, FS, FN and S and each neighbour in all four.
Cells abut on prBoundary (189/4); their height and width are checked against the template.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ..template import load, um2dbu

ROW_TOP = "IG_ROW_TAP_INV_TAP"
ABUT_TOP = "IG_ABUT"


class ArrayError(ValueError):
    """A cell does not fit the template (height, width) or is missing."""


def _orient(o: str, x: int, y: int, w: int, h: int) -> db.Trans:
    """Transformation placing a (0,0,w,h) cell with orientation o in the slot at (x, y)."""
    return {
        "N": db.Trans(db.Trans.R0, db.Vector(x, y)),
        "FN": db.Trans(db.Trans.M90, db.Vector(x + w, y)),
        "FS": db.Trans(db.Trans.M0, db.Vector(x, y + h)),
        "S": db.Trans(db.Trans.R180, db.Vector(x + w, y + h)),
    }[o]


class _Lib:
    """Our cells copied into one layout, with their prBoundary widths."""

    def __init__(self, gds_dir: Path, cells: list[str]):
        t = load()
        self.h = um2dbu(t.height)
        site = um2dbu(t.site_width)
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.cells, self.w = {}, {}
        prb = t.layer("prBoundary")
        for name in cells:
            f = Path(gds_dir) / f"{name}.gds"
            if not f.is_file():
                raise ArrayError(f"{f}: cell GDS not found")
            src = db.Layout()
            src.read(str(f))
            sc = src.cell(name)
            if sc is None:
                raise ArrayError(f"{f}: no cell '{name}'")
            if abs(src.dbu - 0.001) > 1e-12:
                raise ArrayError(f"{f}: database unit {src.dbu}, expected 0.001")
            li = src.find_layer(*prb)
            bb = db.Region() if li is None else db.Region(sc.begin_shapes_rec(li))
            bb = bb.bbox()
            if bb.empty():
                raise ArrayError(f"{f}: {name} has no prBoundary {prb[0]}/{prb[1]}")
            if (bb.left, bb.bottom) != (0, 0) or bb.height() != self.h:
                raise ArrayError(f"{f}: {name} prBoundary {bb} must start at 0,0 and be "
                                 f"{t.height} um high (template)")
            if bb.width() % site:
                raise ArrayError(f"{f}: {name} width {bb.width() / 1000} um is not a whole "
                                 f"number of {t.site_width} um sites")
            c = self.ly.create_cell(name)
            c.copy_tree(sc)
            self.cells[name], self.w[name] = c, bb.width()

    def place(self, top: db.Cell, name: str, orient: str, x: int, y: int) -> int:
        w = self.w[name]
        top.insert(db.CellInstArray(self.cells[name].cell_index(),
                                    _orient(orient, x, y, w, self.h)))
        return x + w


def row_top(gds_dir, out: Path, inv: str = "INV_X1", tap: str = "TAP",
            gap: float = 0.0) -> Path:
    """TAP | INV | TAP in one N row. `gap` (um, planted faults only) opens a gap before the
    right TAP."""
    lib = _Lib(Path(gds_dir), [inv, tap])
    top = lib.ly.create_cell(ROW_TOP)
    x = lib.place(top, tap, "N", 0, 0)
    x0 = x
    x = lib.place(top, inv, "N", x, 0)
    lib.place(top, tap, "N", x + um2dbu(gap), 0)
    # the INV's Metal1 labels, raised to the top, name the row's nets for LVS in context
    li = lib.ly.layer(*load().layer("Metal1_label"))
    for s in lib.cells[inv].shapes(li).each():
        if s.is_text():
            top.shapes(li).insert(s.text.transformed(db.Trans(db.Vector(x0, 0))))
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.ly.write(str(out))
    return out


# per (test, neighbour) pair, four rows: (left, test, right) orientations; odd rows are flipped
_ROWS = (("N", "N", "FN"), ("S", "FS", "FS"), ("FN", "FN", "N"), ("FS", "S", "S"))


def abutment_top(gds_dir, out: Path, cells: list[str] = ("INV_X1", "TAP")) -> Path:
    lib = _Lib(Path(gds_dir), list(cells))
    top = lib.ly.create_cell(ABUT_TOP)
    r = 0
    for tst in cells:
        for nxt in cells:
            for left, mid, right in _ROWS:
                y = r * lib.h
                lib.place(top, nxt, left, -lib.w[nxt], y)
                x = lib.place(top, tst, mid, 0, y)
                lib.place(top, nxt, right, x, y)
                r += 1
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.ly.write(str(out))
    return out


def build_arrays(gds_dir, out_dir) -> dict[str, Path]:
    """Write both DRC test tops; returns {top name: GDS path}."""
    out_dir = Path(out_dir)
    return {ROW_TOP: row_top(gds_dir, out_dir / "row.gds"),
            ABUT_TOP: abutment_top(gds_dir, out_dir / "abut.gds")}
