"""DRC judge (kit run_drc.py, full deck): counts read from the merged .lyrdb, a run without
a trustworthy result is an error, and the Metal1 spacing rule M1.b (0.18 um) is proved by
planted cases just inside (0.180) and just past (0.175) on a tiny drawn structure and on
our own TAP|INV_X1|TAP row; a width (M1.a), an area (M1.d) and an enclosure rule (V1.c1) likewise."""
from __future__ import annotations

import shutil
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db
import pytest

from itera_guard import ROOT
import damage as faults
from itera_guard.signoff.arrays import ROW_TOP, row_top
from itera_guard.signoff.drc import DrcRunError, judge_run, read_lyrdb, run_drc

CELLS = ("INV_X1", "TAP")
pytestmark = pytest.mark.slow


def two_bars(path: Path, space_um: float) -> Path:
    """Two 1.0 x 0.5 um Metal1 bars `space_um` apart: nothing else to violate."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("M1SP")
    li = ly.layer(8, 0)
    s = int(round(space_um * 1000))
    c.shapes(li).insert(db.Box(0, 0, 1000, 500))
    c.shapes(li).insert(db.Box(0, 500 + s, 1000, 1000 + s))
    ly.write(str(path))
    return path


@pytest.fixture(scope="module")
def clean_run(kit, tmp_path_factory):
    """One finished clean run folder, to plant faults into its result files."""
    d = tmp_path_factory.mktemp("clean")
    gds = two_bars(d / "bars.gds", 0.18)
    res = run_drc(gds, "M1SP", d / "run")
    return gds, d / "run", res


def test_tiny_structure_just_inside_passes(clean_run):
    _, _, res = clean_run
    assert res.clean, res.summary()
    assert res.lyrdb.name == "bars_M1SP_full.lyrdb"


def test_tiny_structure_just_past_fails(kit, tmp_path):
    gds = two_bars(tmp_path / "bars.gds", 0.175)
    res = run_drc(gds, "M1SP", tmp_path / "run")
    assert res.per_rule == {"M1.b": 1}, res.summary()
    assert res.per_cell == {"M1SP": 1} and res.total == 1 and not res.clean


@pytest.mark.parametrize("space,ok", [(0.180, True), (0.175, False)])
def test_metal1_near_rail_of_our_row(kit, real_gds, tmp_path, space, ok):
    base = row_top(real_gds, tmp_path / "row.gds")
    what = faults.add_metal1_below_rail(base, ROW_TOP, tmp_path / "planted.gds", space)
    res = run_drc(tmp_path / "planted.gds", ROW_TOP, tmp_path / "run")
    if ok:
        assert res.clean, f"{what}: {res.summary()} {res.items[:5]}"
    else:
        assert res.per_rule.get("M1.b", 0) >= 1, f"{what}: not caught: {res.summary()}"
        assert not res.clean


def _tiny(path: Path, kind: str, nm: int) -> Path:
    """One drawn structure with one rule at stake (nm: the dimension that rule judges):
      width     a Metal1 bar nm wide, 1 um long (M1.a, 0.16);
      area      a Metal1 rectangle 300 x nm (M1.d, 0.09 um2);
      enclosure a 0.19 Via1 at the end of a 0.21-wide, 1 um Metal1 bar, nm of Metal1 beyond it along
                the bar (V1.c1, endcap 0.05; 0.01 at the sides), under a 0.5 um Metal2 square."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("TINY")
    m1, v1, m2 = ly.layer(8, 0), ly.layer(19, 0), ly.layer(10, 0)
    if kind == "width":
        c.shapes(m1).insert(db.Box(0, 0, 1000, nm))
    elif kind == "area":
        c.shapes(m1).insert(db.Box(0, 0, 300, nm))
    else:
        c.shapes(m1).insert(db.Box(0, 0, 1000, 210))
        x1 = 1000 - nm
        c.shapes(v1).insert(db.Box(x1 - 190, 10, x1, 200))
        c.shapes(m2).insert(db.Box(x1 - 345, -145, x1 + 155, 355))
    ly.write(str(path))
    return path


@pytest.mark.parametrize("kind, rule, inside, past", [
    ("width", "M1.a", 160, 155), ("area", "M1.d", 300, 295), ("enclosure", "V1.c1", 50, 45)])
def test_other_kinds_of_rule_at_their_limit(kit, tmp_path, kind, rule, inside, past):
    """A width, an area and an enclosure rule, each just inside (clean) and 5 nm past (that rule
    alone, once)."""
    res = run_drc(_tiny(tmp_path / "in.gds", kind, inside), "TINY", tmp_path / "in")
    assert res.clean, (kind, res.summary(), res.items[:4])
    res = run_drc(_tiny(tmp_path / "past.gds", kind, past), "TINY", tmp_path / "past")
    assert res.per_rule == {rule: 1}, (kind, res.summary(), res.items[:4])


def test_unknown_top_is_a_failed_run_not_zero(kit, tmp_path):
    gds = two_bars(tmp_path / "bars.gds", 0.18)
    with pytest.raises(DrcRunError, match="no merged result file"):
        run_drc(gds, "NO_SUCH_TOP", tmp_path / "run")


def test_missing_layout_is_named(kit, tmp_path):
    with pytest.raises(DrcRunError, match="nothere.gds: layout file not found"):
        run_drc(tmp_path / "nothere.gds", "X", tmp_path / "run")


def _copy_run(clean_run, tmp_path) -> tuple[Path, Path]:
    gds, run, _ = clean_run
    d = tmp_path / "run"
    shutil.copytree(run, d)
    return gds, d


def test_judge_accepts_untouched_copy(clean_run, tmp_path):
    gds, d = _copy_run(clean_run, tmp_path)
    assert judge_run(d, gds, "M1SP").clean


def _drop_lyrdb(d, gds):
    (d / "bars_M1SP_full.lyrdb").unlink()


def _deck_not_completed(d, gds):
    log = d / "bars_M1SP_sg13g2_maximal.log"
    log.write_text(log.read_text().replace("completed in", "stopped after"))


def _deck_error(d, gds):
    log = d / "bars_M1SP_main.log"
    log.write_text(log.read_text() + "ERROR: In rule M1.b: something broke\n")


def _driver_error(d, gds):
    log = next(d.glob("drc_run_*.log"))
    log.write_text(log.read_text() + "16-Dec-2026 00:00:00 | ERROR   | Klayout did not run\n")


def _maximal_missing(d, gds):
    f = d / "bars_M1SP_full.lyrdb"
    tree = ET.parse(f)
    cats = tree.getroot().find("categories")
    for c in list(cats):
        if c.findtext("name", "").strip("'") == "LU.a":
            cats.remove(c)
    tree.write(f)


def _unmerged_deck(d, gds):
    shutil.copy(d / "bars_M1SP_full.lyrdb", d / "bars_M1SP_sg13g2_maximal.lyrdb")


def _garbage_lyrdb(d, gds):
    (d / "bars_M1SP_full.lyrdb").write_text("not a report database")


@pytest.mark.parametrize("plant,msg", [
    (_drop_lyrdb, "no merged result file"),
    (_deck_not_completed, "did not complete"),
    (_deck_error, "logged an error"),
    (_driver_error, "run_drc.py error"),
    (_maximal_missing, "sg13g2_maximal' results are missing"),
    (_garbage_lyrdb, "unreadable DRC result database"),
    (_unmerged_deck, "left unmerged"),
])
def test_judge_rejects_untrustworthy_run(clean_run, tmp_path, plant, msg):
    gds, d = _copy_run(clean_run, tmp_path)
    plant(d, gds)
    with pytest.raises(DrcRunError, match=msg):
        judge_run(d, gds, "M1SP")


def test_read_lyrdb_names_missing_file(tmp_path):
    with pytest.raises(DrcRunError, match="none.lyrdb: DRC result database missing"):
        read_lyrdb(tmp_path / "none.lyrdb")
