"""DRC test tops from our cells: TAP|INV_X1|TAP and the every-cell-against-every-cell
abutment array (orientations N, FN, S, FS, rows sharing rails). Gate: zero kit-DRC
violations on both; planted: a 5 nm gap in the row (just past) must fail."""
from __future__ import annotations

import re
import shutil
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

from itera_guard import ROOT
from itera_guard.signoff.arrays import (ABUT_TOP, ROW_TOP, ArrayError, abutment_top, build_arrays, row_cells,
                                        row_top)
from itera_guard.signoff.drc import run_drc
from itera_guard.template import load, um2dbu

CELLS = row_cells()                 # every row cell: INV_X1, XOR2_X1, FA_X1, TAP
ORIENT = {(0, False): "N", (2, False): "S", (0, True): "FS", (2, True): "FN"}


@pytest.fixture(scope="module")
def tops(real_gds, tmp_path_factory):
    return build_arrays(real_gds, tmp_path_factory.mktemp("arrays"))


def _instances(gds: Path, top: str):
    ly = db.Layout()
    ly.read(str(gds))
    out = []
    for inst in ly.cell(top).each_inst():
        t = inst.trans
        out.append((inst.cell.name, ORIENT[(t.angle, t.is_mirror())], inst.bbox()))
    return out


def test_row_top_is_tap_inv_tap_abutted(tops):
    insts = sorted(_instances(tops[ROW_TOP], ROW_TOP), key=lambda i: i[2].left)
    assert [(n, o) for n, o, _ in insts] == [("TAP", "N"), ("INV_X1", "N"), ("TAP", "N")]
    prb = [b for *_, b in insts]
    assert all(a.right >= b.left for a, b in zip(prb, prb[1:]))  # bboxes touch or overlap


def test_abutment_covers_every_pair_orientation_and_shares_rails(tops):
    gds = tops[ABUT_TOP]
    ly = db.Layout()
    ly.read(str(gds))
    h, site = um2dbu(load().height), um2dbu(load().site_width)
    li = ly.layer(*load().layer("prBoundary"))
    rows = defaultdict(list)
    for inst in ly.cell(ABUT_TOP).each_inst():
        b = db.Region(inst.cell.begin_shapes_rec(li)).bbox().transformed(inst.trans)
        o = ORIENT[(inst.trans.angle, inst.trans.is_mirror())]
        assert b.bottom % h == 0 and b.height() == h and b.left % site == 0
        rows[b.bottom // h].append((b.left, b.right, inst.cell.name, o))
    assert len(rows) == 4 * len(CELLS) ** 2 and sorted(rows) == list(range(len(rows)))
    seen_tst, seen_nxt = defaultdict(set), defaultdict(set)
    for r, row in rows.items():
        row.sort()
        assert len(row) == 3 and row[0][1] == row[1][0] and row[1][1] == row[2][0], row
        flipped = {o for *_, o in row} <= {"S", "FS"}
        upright = {o for *_, o in row} <= {"N", "FN"}
        assert (flipped if r % 2 else upright), f"row {r} {row}: rails would not be shared"
        seen_tst[row[1][2]].add(row[1][3])
        for side in (row[0], row[2]):
            seen_nxt[(row[1][2], side[2])].add(side[3])
    for c in CELLS:
        assert seen_tst[c] == {"N", "FN", "S", "FS"}, (c, seen_tst[c])
        for n in CELLS:
            assert seen_nxt[(c, n)] == {"N", "FN", "S", "FS"}, (c, n, seen_nxt[(c, n)])


@pytest.mark.slow
@pytest.mark.parametrize("top", [ROW_TOP, ABUT_TOP])
def test_drc_gate_both_tops_clean(kit, tops, tmp_path, top):
    res = run_drc(tops[top], top, tmp_path / "run")
    assert res.clean, f"{res.summary()}; first: {res.items[:8]}"


@pytest.mark.slow
def test_drc_gate_catches_a_5nm_gap(kit, real_gds, tmp_path):
    """The row's right TAP moved 5 nm right in a copy of the row: a gap opens in the rails and rings."""
    gds = row_top(real_gds, tmp_path / "row.gds")
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(ROW_TOP)
    right = max(top.each_inst(), key=lambda i: i.trans.disp.x)
    assert right.cell.name == "TAP"
    right.transform(db.Trans(db.Vector(5, 0)))
    gds = tmp_path / "gap.gds"
    ly.write(str(gds))
    res = run_drc(gds, ROW_TOP, tmp_path / "run")
    assert not res.clean, res.summary()
    assert {"Act.b", "M1.b"} <= set(res.per_rule), res.summary()  # ring diffusion and rail gaps


@pytest.mark.slow
def test_one_placement_of_the_abutment_array_moved_fails_there_alone(kit, tops, tmp_path):
    """The right neighbour of one row of the every-pair array (XOR2_X1 beside FA_X1) moved 5 nm right
    in a copy: DRC fails, and every marker lies in that row (the other rows, untouched, stay clean)."""
    ly = db.Layout()
    ly.read(str(tops[ABUT_TOP]))
    top = ly.cell(ABUT_TOP)
    rows = {}
    for inst in top.each_inst():
        rows.setdefault(inst.bbox().bottom, []).append(inst)
    pick = None
    for y, insts in sorted(rows.items()):
        names = [i.cell.name for i in sorted(insts, key=lambda i: i.bbox().left)]
        if names == ["FA_X1", "XOR2_X1", "FA_X1"]:
            pick = y, max(insts, key=lambda i: i.bbox().left)
            break
    assert pick, "no XOR2_X1 row between FA_X1 cells in the array"
    y, right = pick
    h = right.bbox().height()
    right.transform(db.Trans(db.Vector(5, 0)))
    gds = tmp_path / "abut_moved.gds"
    ly.write(str(gds))
    res = run_drc(gds, ABUT_TOP, tmp_path / "run")
    assert not res.clean, res.summary()
    ys = [float(v) for _rule, _cell, geo in res.items for v in re.findall(r"[-0-9.]+,([-0-9.]+)", geo)]
    assert ys and all(y / 1000 - 1.0 <= v <= (y + h) / 1000 + 1.0 for v in ys), (y, h, res.items[:5])


def test_wrong_height_cell_is_refused(real_gds, tmp_path):
    d = tmp_path / "gds"
    shutil.copytree(real_gds, d)
    ly = db.Layout()
    ly.read(str(d / "TAP.gds"))
    c = ly.cell("TAP")
    li = ly.layer(*load().layer("prBoundary"))
    c.shapes(li).clear()
    c.shapes(li).insert(db.Box(0, 0, 480, 3780))
    ly.write(str(d / "TAP.gds"))
    with pytest.raises(ArrayError, match=r"TAP.gds: TAP prBoundary .* 4.2 or 8.4 um high"):
        abutment_top(d, tmp_path / "abut.gds")


def test_missing_cell_gds_is_named(tmp_path):
    with pytest.raises(ArrayError, match="INV_X1.gds: cell GDS not found"):
        row_top(tmp_path, tmp_path / "row.gds")
