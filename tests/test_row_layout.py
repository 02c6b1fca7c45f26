"""The row-cell generator (layout/row.py + layout/mroute.py): bad recipes stop with the file and the
fault; built cells meet the issue's widths, hold as many contacts as fit on every source/drain column,
and planted faults in XOR2_X1 and FA_X1 fail the kit LVS."""
from __future__ import annotations

import klayout.db as db
import pytest

from itera_guard import ROOT, libspec
from itera_guard.layout.lcgen import LayoutError
from itera_guard.layout.row import RowCell
import damage as faults
from itera_guard.signoff.lvs import run_lvs
from itera_guard.template import load

CASES = ROOT / "tests" / "cases" / "row"
WIDTH_SITES = libspec.load()["goals"]["width_sites"]     # library.yaml (a miss is a GAPS.md row)


def _spec(n, p, inputs=("A",), outputs=None):
    return {"inputs": list(inputs), "outputs": outputs or {"Y": "A"}, "layout": {"generator": "row", "n": n, "p": p}}


def _make(spec, name="TWO_INV", cdl=None):
    ly = db.Layout()
    cell = RowCell(ly, load(), name, cdl or CASES / f"{name}.cdl", spec).build()
    return ly, cell


def test_two_inverters_generate():
    ly, c = _make(_spec([["MN0"], ["MN1"]], [["MP0"], ["MP1"]]))
    assert c.bbox().width() > 0


@pytest.mark.parametrize("n,p,msg", [
    ([["MN0", "MNX"]], [["MP0", "MP1"]], "MNX, not a device of the CDL"),
    ([["MN0"]], [["MP0"], ["MP1"]], "devices ['MN1'] of the CDL are in no row"),
    ([["MN0"], ["MP1"]], [["MP0"], ["MN1"]], "in the NMOS row"),
    ([["MN1"], ["MN0"]], [["MP0"], ["MP1"]], "a column is one poly of one net"),
    ([["MN0"], ["MN1"], ["MN0"]], [["MP0"], ["MP1"]], "placed twice"),
])
def test_bad_recipe_names_file_and_fault(n, p, msg):
    with pytest.raises(LayoutError) as e:
        _make(_spec(n, p))
    assert "cells/TWO_INV/cell.yaml" in str(e.value) and msg in str(e.value)


def test_no_common_diffusion_is_refused():
    # TWO_INV_noshare: the second inverter's NMOS sits on VSS2-free nets it shares with nothing
    with pytest.raises(LayoutError, match="cannot share one diffusion"):
        _make(_spec([["MN0", "MN1"]], [["MP0", "MP1"]]), cdl=CASES / "TWO_INV_noshare.cdl")


def _sites(gds, cell):
    ly = db.Layout()
    ly.read(str(gds))
    prb = ly.layer(*load().layer("prBoundary"))
    return round(ly.cell(cell).bbox_per_layer(prb).width() / (load().site_width * 1000))


def width_faults(gds_dir, limits: dict) -> list[str]:
    return [f"{c}: {_sites(gds_dir / f'{c}.gds', c)} sites > {n}" for c, n in limits.items()
            if _sites(gds_dir / f"{c}.gds", c) > n]


def test_widths_meet_the_targets(real_gds):
    assert width_faults(real_gds, WIDTH_SITES) == []


def test_width_judge_fails_one_site_short(real_gds):
    tight = {c: _sites(real_gds / f"{c}.gds", c) - 1 for c in WIDTH_SITES}
    assert len(width_faults(real_gds, tight)) == len(WIDTH_SITES)
    exact = {c: _sites(real_gds / f"{c}.gds", c) for c in WIDTH_SITES}
    assert width_faults(real_gds, exact) == []


def contact_shortfall(gds, cell) -> list[str]:
    """Every source/drain contact column (Cont on Activ) holds as many contacts as its Activ height
    at that x allows (Cnt.a/b/c): an independent count from the GDS."""
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    reg = {n: db.Region(c.begin_shapes_rec(ly.layer(*load().layer(n)))).merged() for n in ("Activ", "Cont", "GatPoly")}
    h = round(load().height * 1000)
    cols = {}
    for p in reg["Cont"].each():
        b = p.bbox()
        if not reg["GatPoly"].interacting(db.Region(b)).is_empty() or b.top < 300 or b.bottom > h - 300:
            continue          # gate contacts and ring contacts
        cols.setdefault((b.center().x, b.center().y > h // 2), []).append(b)
    out = []
    # where a contact centred at x keeps Cnt.c all round: the Activ shrunk by 0.15 in x
    core = reg["Activ"].sized(-(80 + 70), 0, 2)     # (dx, dy, mode): x only
    for (x, top), bs in cols.items():
        probe = db.Region(db.Box(x - 1, 300, x + 1, h - 300))
        span = (core & probe).merged()
        piece = [q.bbox() for q in span.each() if q.bbox().overlaps(bs[0])][0]
        want = _contacts_that_fit(piece.top - piece.bottom)
        if len(bs) < want:
            out.append(f"{cell}: column x={x / 1000} has {len(bs)} contacts, {want} fit")
    return out


def _kit_rules(*names) -> list[int]:
    """Rule values (nm) from the kit's DRC rule table (sg13g2_tech_default.json), not from our code."""
    import json

    from itera_guard.kit import kit_root
    found = {}

    def walk(o):
        if isinstance(o, dict):
            for k, v in o.items():
                if k in names and isinstance(v, (int, float)):
                    found[k] = v
                walk(v)
    walk(json.loads((kit_root() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json").read_text()))
    assert sorted(found) == sorted(names), found
    return [round(found[n] * 1000) for n in names]


def _contacts_that_fit(span: int) -> int:
    """How many contacts a diffusion column `span` nm tall holds: Cnt.a squares Cnt.b apart, Cnt.c of
    Activ beyond the outer two (counted here from the kit's numbers, not the generator's)."""
    a, b, c = _kit_rules("Cnt_a", "Cnt_b", "Cnt_c")
    room = span - 2 * c
    return 0 if room < a else (room - a) // (a + b) + 1


@pytest.mark.parametrize("cell", ["XOR2_X1", "FA_X1"])
def test_as_many_contacts_as_fit(real_gds, cell):
    assert contact_shortfall(real_gds / f"{cell}.gds", cell) == []


def test_contact_count_judge_sees_a_missing_contact(real_gds, tmp_path):
    ly = db.Layout()
    ly.read(str(real_gds / "XOR2_X1.gds"))
    c = ly.cell("XOR2_X1")
    li = ly.layer(*load().layer("Cont"))
    shapes = sorted((s for s in c.shapes(li).each() if 500 < s.bbox().center().y < 1250),   # NMOS S/D
                    key=lambda s: (s.bbox().left, s.bbox().bottom))
    c.shapes(li).erase(shapes[0])
    ly.write(str(tmp_path / "XOR2_X1.gds"))
    assert contact_shortfall(tmp_path / "XOR2_X1.gds", "XOR2_X1")


@pytest.mark.slow
def test_fa_a_ci_labels_swapped_fails_lvs(kit, real_gds, tmp_path):
    what = faults.swap_labels(real_gds / "FA_X1.gds", "FA_X1", tmp_path / "FA_X1.gds", "A", "CI")
    res = run_lvs(tmp_path / "FA_X1.gds", ROOT / "cells" / "FA_X1" / "FA_X1.cdl", "FA_X1", tmp_path / "run")
    assert not res.match, f"{what}: not caught"


@pytest.mark.slow
def test_xor2_inner_net_cut_fails_lvs(kit, real_gds, tmp_path):
    # gate column 0 of XOR2_X1 is the AOI21's z input (cells/XOR2_X1/cell.yaml: MN4/MP4, net z)
    what = faults.remove_gate_contact(real_gds / "XOR2_X1.gds", "XOR2_X1", tmp_path / "XOR2_X1.gds", 0)
    res = run_lvs(tmp_path / "XOR2_X1.gds", ROOT / "cells" / "XOR2_X1" / "XOR2_X1.cdl", "XOR2_X1",
                  tmp_path / "run")
    assert not res.match, f"{what}: not caught"


@pytest.mark.slow
@pytest.mark.parametrize("cell", ["XOR2_X1", "FA_X1"])
def test_untouched_cells_match(kit, real_gds, tmp_path, cell):
    res = run_lvs(real_gds / f"{cell}.gds", ROOT / "cells" / cell / f"{cell}.cdl", cell, tmp_path / "run")
    assert res.match, res.summary()


# ---- the generator's own proof (RowCell.check) and its gap filler, at their limits

def _checker():
    rc = RowCell.__new__(RowCell)
    rc.where, rc.H = "cells/T/cell.yaml", 4200
    return rc


def _judged(nets, ok: bool, fault: str) -> None:
    """RowCell.check passes `nets` when ok, else raises a LayoutError saying `fault`."""
    if ok:
        _checker().check(nets)
    else:
        with pytest.raises(LayoutError, match=fault):
            _checker().check(nets)


def _nets(**boxes):
    return {n: {"Metal1": db.Region(db.Box(*b)) if b else db.Region(), "Metal2": db.Region(), "Via1": db.Region()}
            for n, b in boxes.items()}


@pytest.mark.parametrize("gap, ok", [(180, True), (175, False)])
def test_check_spacing_between_nets(gap, ok):
    nets = _nets(a=(0, 1000, 300, 1400), b=(300 + gap, 1000, 600 + gap, 1400))
    _judged(nets, ok, "Metal1 of nets a and b closer than 0.18")


@pytest.mark.parametrize("gap, ok", [(180, True), (175, False)])
def test_check_same_net_gap(gap, ok):
    nets = _nets(a=(0, 1000, 300, 1400))
    nets["a"]["Metal1"].insert(db.Box(300 + gap, 1000, 600 + gap, 1400))
    _judged(nets, ok, "net a has a gap below 0.18")


@pytest.mark.parametrize("side, ok", [(300, True), (295, False)])
def test_check_minimum_area(side, ok):
    nets = _nets(a=(1000, 1000, 1000 + side, 1300))      # 0.3 um high: M1.d 0.09 um2 at 0.3 x 0.3
    _judged(nets, ok, "below its minimum area")


def test_close_gaps_fills_own_gap_and_keeps_clear_of_others():
    from itera_guard.layout.frame import close_gaps
    two = db.Region(db.Box(0, 0, 300, 400)) + db.Region(db.Box(475, 0, 775, 400))     # a 0.175 gap
    filled = close_gaps(two, 180)
    assert filled.count() == 1 and filled.space_check(180).is_empty()
    other = db.Region(db.Box(300, 580, 475, 900))      # another net 0.18 above the gap: fill would be 0.18
    assert close_gaps(two, 180, other).count() == 1
    near = db.Region(db.Box(300, 575, 475, 900))       # 0.175 above: the fill is refused, the gap stays
    assert close_gaps(two, 180, near).count() == 2
