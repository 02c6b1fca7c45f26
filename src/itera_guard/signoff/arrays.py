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
        self.cells, self.w, self.hh = {}, {}, {}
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
            tall = um2dbu(t["level_shifter"]["height"])
            if (bb.left, bb.bottom) != (0, 0) or bb.height() not in (self.h, tall):
                raise ArrayError(f"{f}: {name} prBoundary {bb} must start at 0,0 and be "
                                 f"{t.height} or {t['level_shifter']['height']} um high (template)")
            if bb.width() % site:
                raise ArrayError(f"{f}: {name} width {bb.width() / 1000} um is not a whole "
                                 f"number of {t.site_width} um sites")
            c = self.ly.create_cell(name)
            c.copy_tree(sc)
            self.cells[name], self.w[name], self.hh[name] = c, bb.width(), bb.height()

    def place(self, top: db.Cell, name: str, orient: str, x: int, y: int) -> int:
        w = self.w[name]
        top.insert(db.CellInstArray(self.cells[name].cell_index(),
                                    _orient(orient, x, y, w, self.hh[name])))
        return x + w


def row_top(gds_dir, out: Path, inv: str = "INV_X1", tap: str = "TAP") -> Path:
    """TAP | INV | TAP in one N row."""
    lib = _Lib(Path(gds_dir), [inv, tap])
    top = lib.ly.create_cell(ROW_TOP)
    x = lib.place(top, tap, "N", 0, 0)
    x0 = x
    x = lib.place(top, inv, "N", x, 0)
    lib.place(top, tap, "N", x, 0)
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


def row_cells() -> list[str]:
    """Every single-height cell of the library (cell.yaml row_cell: true)."""
    from ..layout.build import cell_names, cell_spec
    return [c for c in cell_names() if cell_spec(c).get("row_cell")]


def abutment_top(gds_dir, out: Path, cells: list[str] | None = None) -> Path:
    """Every row cell against every row cell (TAP among them: each cell between TAPs too)."""
    cells = list(cells or row_cells())
    lib = _Lib(Path(gds_dir), cells)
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


def ls_top_name(ls: str) -> str:
    return f"IG_LS_{ls}"


def ls_top(gds_dir, out: Path, ls: str, inv: str = "INV_X1", tap: str = "TAP") -> Path:
    """Every context a double-height cell must be clean in, side by side in one top (clusters
    6 um apart):
      1. between TAP columns (a TAP in each of its rows, both sides);
      2. abutted left and right by INV_X1, then by TAP, in both of its rows, the shifter in N, FN,
         S and FS (its neighbours mirrored with it);
      3. a row of row cells (TAP, INV_X1 ...) above and one below, sharing its VSS rails;
      4. two shifters side by side: N|FN, FN|N and N|N."""
    lib = _Lib(Path(gds_dir), [ls, inv, tap])
    top = lib.ly.create_cell(ls_top_name(ls))
    h, gap = lib.h, 6000
    row_o = {"N": ("N", "FS"), "FN": ("FN", "S"), "S": ("FN", "S"), "FS": ("N", "FS")}  # rails never move
    y = 0

    def both_rows(c, o, x, yy):   # a row cell in the shifter's two rows, oriented with it
        lo, hi = row_o[o]
        lib.place(top, c, lo, x, yy)
        return lib.place(top, c, hi, x, yy + h)

    x = both_rows(tap, "N", 0, y)
    x = lib.place(top, ls, "N", x, y)
    both_rows(tap, "N", x, y)
    y += 2 * h + gap
    for nb in (inv, tap):
        for o in ("N", "FN", "S", "FS"):
            x = both_rows(nb, o, 0, y)
            x = lib.place(top, ls, o, x, y)
            both_rows(nb, o, x, y)
            y += 2 * h + gap
    # rows above and below, sharing the shifter's outer VSS rails
    span = lib.w[ls] + 2 * lib.w[tap]
    for yy, o in ((y - h, "FS"), (y + 2 * h, "N")):
        x = 0
        while x < span:
            c = inv if span - x >= lib.w[inv] + lib.w[tap] and (x // lib.w[tap]) % 2 else tap
            x = lib.place(top, c, o, x, yy)
    x = both_rows(tap, "N", 0, y)
    x = lib.place(top, ls, "N", x, y)
    both_rows(tap, "N", x, y)
    y += 3 * h + gap
    for a, b in (("N", "FN"), ("FN", "N"), ("N", "N")):
        x = lib.place(top, ls, a, 0, y)
        lib.place(top, ls, b, x, y)
        y += 2 * h + gap
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.ly.write(str(out))
    return out


def build_arrays(gds_dir, out_dir) -> dict[str, Path]:
    """Write both DRC test tops; returns {top name: GDS path}."""
    out_dir = Path(out_dir)
    return {ROW_TOP: row_top(gds_dir, out_dir / "row.gds"),
            ABUT_TOP: abutment_top(gds_dir, out_dir / "abut.gds")}
