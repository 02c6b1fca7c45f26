"""Issue 6 item 5: reports/cells_vs_kit.md compares each cell with the nearest kit cell like for like.

Every figure of the committed report is re-derived here by another path:
  * delays and transitions: an independent simulation (verify/decks/arc_check.sp, ngspice .meas) of our
    netlist and of the kit cell extracted afresh by the same Magic flow (the composition rebuilt);
  * kit Liberty values: the kit Liberty read with regular expressions, tables interpolated here, the
    composition's stages chained in this test;
  * areas: the LEF SIZE lines (ours: lib/ig13.lef, equal to the GDS by its own gate; the kit's LEF);
  * access points: Via1 landings found by eroding the pin shapes (not by subtracting, as the judge does).
Planted faults (a figure doubled, rise and fall swapped, min written for max, a value just past the
tolerance) must fail, a value just inside it must pass.
"""
from __future__ import annotations

import json
import math
import re

import klayout.db as db
import numpy as np
import pytest

from itera_guard import ROOT
from itera_guard.char import kit_compare, spice
from itera_guard.verify import functional, resim
from itera_guard.char.library import netlist_for, pex_path
from itera_guard.char.logic import load_cell

REPORT = ROOT / "reports" / "cells_vs_kit.md"
REL, ABS = 0.005, 0.5          # report (ps) against the independent simulation: 0.5 % or 0.5 ps
FIG = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "max delay")
pytestmark = pytest.mark.xdist_group("char_kit_report")  # one worker: extractions and runs once
PAIRS = {p.ours: p for p in kit_compare.PAIRS}


def _table(header_start: str) -> list[list[str]]:
    text = REPORT.read_text()
    i = text.index(header_start)
    rows = []
    for ln in text[i:].splitlines()[2:]:
        if not ln.startswith("|"):
            break
        rows.append([c.strip() for c in ln.strip("|").split("|")])
    return rows


def delay_rows() -> dict:
    """{(cell, arc text, figure): (ours, kit, kit Liberty, ratio)} in ps."""
    res = {}
    for cell, arc, _kit, fig, o, k, lib, ratio in _table("| our cell | arc (side inputs held)"):
        res[(cell, arc, fig)] = tuple(map(float, (o, k, lib, ratio)))
    return res


# ------------------------------------------------------------ the judge of the delay table

def judge(rows: dict, sims: dict) -> list[str]:
    """Faults of the delay table against {(cell, arc text): {'ours': {...}, 'kit': {...}}} (ns)."""
    faults = []
    for (cell, arc), sim in sims.items():
        for side, col in (("ours", 0), ("kit", 1)):
            s = dict(sim[side], **{"max delay": max(sim[side]["cell_rise"], sim[side]["cell_fall"])})
            for f in FIG:
                if (cell, arc, f) not in rows:
                    faults.append(f"{cell} {arc} {f}: no row")
                    continue
                got, want = rows[(cell, arc, f)][col], s[f] * 1e3
                if abs(got - want) > max(REL * want, ABS):
                    faults.append(f"{cell} {arc} {f} {side}: report {got} ps, simulated {want:.2f} ps")
        for f in FIG:
            if (cell, arc, f) in rows:
                o, k, _lib, ratio = rows[(cell, arc, f)]
                if abs(ratio - o / k) > 0.002:
                    faults.append(f"{cell} {arc} {f}: ratio {ratio} is not {o} / {k}")
    return faults


@pytest.fixture(scope="module")
def sims(kit, worker_dir):
    """The independent simulation of every reported arc, ours and the kit's (extracted afresh)."""
    build = ROOT / "build"
    res = {}
    for pair in kit_compare.PAIRS:
        p = pex_path(build, pair.ours)
        ours = netlist_for(pair.ours, p if p.is_file() else None, worker_dir / "ours")
        kit_net = kit_compare.kit_netlist(pair, worker_dir / "kitbuild")
        for arc in pair.arcs:
            ka = kit_compare.kit_arc(pair, arc)
            run = worker_dir / "kit_indep" / pair.ours
            res[(pair.ours, arc.text())] = {
                "ours": resim.simulate_arc(ours, load_cell(pair.ours), arc.pin, arc.out, arc.side,
                                           *kit_compare.POINT, run / "ours"),
                "kit": resim.simulate_arc(kit_net, kit_compare.kit_spec(pair), ka.pin, ka.out, ka.side,
                                          *kit_compare.POINT, run / "kit")}
    return res


def test_delay_table_matches_independent_simulation(sims):
    rows = delay_rows()
    assert len(rows) == len(FIG) * sum(len(p.arcs) for p in kit_compare.PAIRS)
    assert judge(rows, sims) == []


def _plant(rows, key, col, value):
    r = dict(rows)
    v = list(r[key])
    v[col] = value
    r[key] = tuple(v)
    return r


def test_planted_delay_faults_fail(sims):
    rows = delay_rows()
    for cell, arc in sims:
        for col in (0, 1):
            def k(f):
                return (cell, arc, f)
            rise, fall = rows[k("cell_rise")][col], rows[k("cell_fall")][col]
            tr, tf = rows[k("rise_transition")][col], rows[k("fall_transition")][col]
            assert judge(_plant(rows, k("cell_rise"), col, 2 * rise), sims), (cell, arc, "x2")
            assert judge(_plant(rows, k("cell_fall"), col, fall / 2), sims), (cell, arc, "/2")
            swapped = _plant(_plant(rows, k("cell_rise"), col, fall), k("cell_fall"), col, rise)
            assert judge(swapped, sims), (cell, arc, "rise/fall swapped")
            swapped = _plant(_plant(rows, k("rise_transition"), col, tf), k("fall_transition"), col, tr)
            assert judge(swapped, sims), (cell, arc, "transitions swapped")
            assert judge(_plant(rows, k("max delay"), col, min(rise, fall)), sims), (cell, arc, "min for max")


def test_delay_tolerance_edges(sims):
    """Just past 0.5 % fails on either side, just inside passes (the reported value replaced by the
    simulated one times a factor)."""
    rows = delay_rows()
    (cell, arc), sim = next(iter(sims.items()))
    want = sim["ours"]["cell_rise"] * 1e3
    exact = _plant(rows, (cell, arc, "cell_rise"), 0, want)
    base = [f for f in judge(exact, sims) if "ratio" not in f]
    assert base == []
    for factor, bad in ((1.0045, False), (0.9955, False), (1.0055, True), (0.9945, True)):
        got = [f for f in judge(_plant(rows, (cell, arc, "cell_rise"), 0, want * factor), sims)
               if "ratio" not in f]
        assert bool(got) == bad, (factor, got)


# ------------------------------------------------------------ like for like: which netlists

def test_both_sides_extracted_by_the_same_flow():
    rows = {r[0]: r for r in _table("| our cell | ours | kit |")}
    assert sorted(rows) == sorted(PAIRS)
    for cell, pair in PAIRS.items():
        extracted = pex_path(ROOT / "build", cell).is_file()
        ours = rows[cell][1]
        if extracted:
            assert f"`build/pex/{cell}/{cell}.pex.spice` (extracted, Magic C-only: every coupling C, no R)" in ours, ours
        else:
            assert "(the CDL schematic: no extraction yet)" in ours, ours
        kit_text = rows[cell][2]
        want = (f"build/kit/pex/{pair.kit}/{pair.kit}.pex.spice" if pair.single
                else f"build/kit/compose/{pair.kit}.spice")
        assert f"`{want}`" in kit_text, kit_text


def test_composition_is_a_full_adder(kit, worker_dir):
    """The kit composition computes FA_X1's function for every input (ngspice against the function
    in cells/FA_X1/cell.yaml)."""
    pair = PAIRS["FA_X1"]
    net = kit_compare.kit_netlist(pair, worker_dir / "kitbuild")
    spec = load_cell("FA_X1")
    outs = functional.spice_outputs(net, kit_compare.kit_spec(pair), "tt", worker_dir / "kitfa_func")
    for vec, got in zip(functional.vectors(spec), outs):
        assert got == {o: spec.evaluate(o, vec) for o in spec.outputs}, (vec, got)


# ------------------------------------------------------------ the kit's Liberty, read by regex

KLIB = None


def _kit_lib_text(kit) -> str:
    global KLIB
    if KLIB is None:
        KLIB = (kit / kit_compare.KIT_LIB).read_text()
    return KLIB


def _group(text: str, head: str) -> str:
    i = text.index(head)
    j, depth = text.index("{", i), 0
    for k in range(j, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return text[i:k + 1]
    raise AssertionError(head)


def _cell(kit, cell):
    return _group(_kit_lib_text(kit), f"cell ({cell})")


def _timing(kit, cell, pin, out, when):
    blk = _group(_cell(kit, cell), f"pin ({out})")
    found = []
    for m in re.finditer(r"timing \(\) \{", blk):
        g = _group(blk[m.start():], "timing ()")
        rel = re.search(r'related_pin : "(\w+)";', g).group(1)
        w = re.search(r'when : "([^"]*)";', g)
        if rel == pin and (w.group(1) if w else "") == when:
            found.append(g)
    assert len(found) == 1, (cell, pin, out, when, len(found))
    return found[0]


def _tab(group: str, name: str):
    g = _group(group, f"{name} (")
    i1 = [float(x) for x in re.search(r'index_1 \("([^"]*)"\)', g).group(1).split(",")]
    i2 = [float(x) for x in re.search(r'index_2 \("([^"]*)"\)', g).group(1).split(",")]
    vals = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', g.split("values", 1)[1])]
    return np.array(i1), np.array(i2), np.array(vals)


def _at(tab, s, c):
    i1, i2, v = tab
    col = [np.interp(c, i2, row) for row in v]
    return float(np.interp(s, i1, col))


def _cap(kit, cell, pin, edge):
    blk = _group(_cell(kit, cell), f"pin ({pin})")
    return float(re.search(rf"^\s*{edge}_capacitance : ([0-9.eE+-]+);", blk, re.M).group(1))


# the arcs' kit paths written out in this test (not derived from the report code): (cell, pin, out, when, unate sign, fan-out pins or None = the load)
HAND_PATHS = {
    ("INV_X1", "A->Y"): [("sg13g2_inv_1", "A", "Y", "", -1, None)],
    ("XOR2_X1", "A->Y (B=0)"): [("sg13g2_xor2_1", "A", "X", "!B", +1, None)],
    ("FA_X1", "CI->CO (A=1, B=0)"): [("sg13g2_a22oi_1", "B2", "Y", "(A1 * !A2)", -1, [("sg13g2_inv_1", "A")]),
                                     ("sg13g2_inv_1", "A", "Y", "", -1, None)],
    ("FA_X1", "A->S (B=0, CI=0)"): [("sg13g2_xor2_1", "A", "X", "!B", +1,
                                     [("sg13g2_xor2_1", "A"), ("sg13g2_a22oi_1", "B1")]),
                                    ("sg13g2_xor2_1", "A", "X", "!B", +1, None)],
}


def hand_chain(kit, stages, slew, load) -> dict:
    res = {}
    for edge in ("rise", "fall"):
        e, s, total = edge, slew, 0.0
        for cell, pin, out, when, sign, fan in stages:
            e = e if sign > 0 else {"rise": "fall", "fall": "rise"}[e]
            c = load if fan is None else sum(_cap(kit, fc, fp, e) for fc, fp in fan)
            g = _timing(kit, cell, pin, out, when)
            total += _at(_tab(g, f"cell_{e}"), s, c)
            s = _at(_tab(g, f"{e}_transition"), s, c)
        res[f"cell_{e}"], res[f"{e}_transition"] = total, s
    res["max delay"] = max(res["cell_rise"], res["cell_fall"])
    return res


def test_kit_liberty_column(kit):
    rows = delay_rows()
    assert sorted({(c, a) for c, a, _ in rows}) == sorted(HAND_PATHS)
    for (cell, arc), stages in HAND_PATHS.items():
        want = hand_chain(kit, stages, *kit_compare.POINT)
        for f in FIG:
            assert rows[(cell, arc, f)][2] == pytest.approx(want[f] * 1e3, abs=0.051), (cell, arc, f)
    # the kit's own table entry for a single cell (the point is an index point): no interpolation
    g = _timing(kit, "sg13g2_xor2_1", "A", "X", "!B")
    i1, i2, v = _tab(g, "cell_fall")
    assert (i1[1], i2[1]) == kit_compare.POINT
    assert rows[("XOR2_X1", "A->Y (B=0)", "cell_fall")][2] == pytest.approx(v[1, 1] * 1e3, abs=0.051)


def test_kit_path_picks_the_when_that_holds(kit):
    """The B=1 state of the same arc takes the negative-unate `B` group; a state in which no group
    holds, or two paths exist, is refused."""
    xor = PAIRS["XOR2_X1"]
    neg = kit_compare.Arc("A", "Y", {"B": 1})
    (_, _, _, (when, sense, _)), = kit_compare.kit_path(xor, neg)
    assert (when, sense) == ("B", "negative_unate")
    lib, _ = kit_compare.kit_liberty(xor, neg, *kit_compare.POINT)
    want = hand_chain(kit, [("sg13g2_xor2_1", "A", "X", "B", -1, None)], *kit_compare.POINT)
    assert lib["cell_rise"] == pytest.approx(want["cell_rise"], abs=1e-9)
    fa = PAIRS["FA_X1"]
    with pytest.raises(kit_compare.KitCompareError, match="2 paths"):
        kit_compare.kit_path(fa, kit_compare.Arc("B", "CO", {"A": 0, "CI": 1}))


# ------------------------------------------------------------ areas

def _our_view(cell):
    """Our cell as the LEF writer reads it from build/gds (SIZE, pins, OBS; the LEF equals it, gated)."""
    from itera_guard.views.lef import cell_list, read_cell
    meta = next(m for m in cell_list() if m["name"] == cell)
    return read_cell(ROOT / "build" / "gds" / f"{cell}.gds", meta)


def _lef_size(path, macro):
    m = re.search(rf"^MACRO {macro}\s*$.*?^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", path.read_text(), re.M | re.S)
    return float(m.group(1)), float(m.group(2))


def test_area_table(kit):
    rows = {r[0]: r for r in _table("| our cell | kit cell(s) | ours W x H")}
    assert sorted(rows) == sorted(PAIRS)
    kit_lef = kit / kit_compare.KIT_LEF
    for cell, pair in PAIRS.items():
        _c, label, ours_wh, ours_a, kit_wh, kit_a, kit_lib_a, ratio = rows[cell]
        assert label == pair.kit_label()
        sizes = [_lef_size(kit_lef, i.cell) for i in pair.insts]
        kw, kh = sum(s[0] for s in sizes), sizes[0][1]
        assert kit_wh == f"{kw:.2f} x {kh:.2f}" and float(kit_a) == pytest.approx(kw * kh, abs=6e-5)
        lib_area = sum(float(re.search(r"^\s*area : ([0-9.]+);", _cell(kit, i.cell), re.M).group(1))
                       for i in pair.insts)
        assert float(kit_lib_a) == pytest.approx(lib_area, abs=6e-5)
        gds = ROOT / "build" / "gds" / f"{cell}.gds"
        if not gds.is_file():
            assert (ours_wh, ours_a, ratio) == ("no layout yet", "-", "-")
            continue
        ly = db.Layout()
        ly.read(str(gds))
        box = db.Region(ly.cell(cell).begin_shapes_rec(ly.layer(189, 4))).bbox()
        w, h = box.width() / 1000, box.height() / 1000
        assert ours_wh == f"{w:.2f} x {h:.2f}" and float(ours_a) == pytest.approx(w * h, abs=6e-5)
        assert float(ratio) == pytest.approx(w * h / (kw * kh), abs=6e-4)
    assert rows["INV_X1"][7] == "1.111"   # same width, 4.20 against 3.78 um


# ------------------------------------------------------------ access points, by erosion

def _rules(kit):
    r = json.loads((kit / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json").read_text())["drc_rules"]
    return {k: round(float(r[k]) * 1000) for k in ("V1_a", "V1_b", "V1_c", "V1_c1", "Mn_b")}


def _spans(region: db.Region, x: int, grow_x: int, grow_y: int, grid: int) -> list[tuple[int, int]]:
    """Closed y intervals (on the grid) where the region grown (or shrunk) by (grow_x, grow_y) meets x."""
    out = []
    for poly in region.merged().sized(grow_x, grow_y, 2).each():
        for t in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            b = t.bbox()
            if b.left <= x <= b.right:
                out.append((math.ceil(b.bottom / grid) * grid, b.top // grid * grid))
    return out


def eroded_count(pin: db.Region, width: int, pitch: int, offset: int, rules: dict,
                 m2: db.Region | None = None, grid: int = 5) -> int:
    """Access points by erosion: the pin region shrunk by each landing's half sizes is where a via
    centre may go, the cell's Metal2 grown by M2.b plus the half sizes is where it may not; per
    track the centres form closed y intervals, taken greedily min_dy apart."""
    h = rules["V1_a"] // 2
    lands = ((h + rules["V1_c"], h + rules["V1_c1"]), (h + rules["V1_c1"], h + rules["V1_c"]))
    step = math.ceil((rules["V1_a"] + rules["V1_b"]) / grid) * grid
    n, x = 0, offset
    while x < width:
        # the Metal1 landing and the Metal2 landing each take either orientation, independently
        m1 = set()
        for dx, dy in lands:
            # 1 nm short of the landing, so an exact fit keeps a (thin) region; grid points decide
            m1 |= {y for lo, hi in _spans(pin, x, 1 - dx, 1 - dy, grid) for y in range(lo, hi + 1, grid)}
        ys = m1
        if m2 is not None and not m2.is_empty():   # a landing M2.b - 1 or nearer touches: refused
            free = set()
            for dx, dy in lands:
                free |= m1 - {y for lo, hi in _spans(m2, x, rules["Mn_b"] - 1 + dx, rules["Mn_b"] - 1 + dy, grid)
                              for y in range(lo, hi + 1, grid)}
            ys = free
        ys = sorted(ys)
        last = None
        for y in ys:
            if last is None or y - last >= step:
                n, last = n + 1, y
        x += pitch
    return n


def _lef_pin(path, macro, pin) -> db.Region:
    text = path.read_text()
    blk = re.search(rf"^MACRO {macro}\s*$(.*?)^END {macro}", text, re.M | re.S).group(1)
    pblk = re.search(rf"^\s*PIN {pin}\s*$(.*?)^\s*END {pin}", blk, re.M | re.S).group(1)
    reg, layer = db.Region(), None
    for ln in pblk.splitlines():
        m = re.match(r"\s*LAYER (\w+)", ln)
        if m:
            layer = m.group(1)
        m = re.match(r"\s*RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+)", ln)
        if m and layer == "Metal1":
            reg.insert(db.Box(*[round(float(v) * 1000) for v in m.groups()]))
    return reg.merged()


def _lef_obs_m2(path, macro) -> db.Region:
    blk = re.search(rf"^MACRO {macro}\s*$(.*?)^END {macro}", path.read_text(), re.M | re.S).group(1)
    m = re.search(r"^\s*OBS\s*$(.*?)^\s*END\s*$", blk, re.M | re.S)
    reg, layer = db.Region(), None
    for ln in (m.group(1) if m else "").splitlines():
        lm = re.match(r"\s*LAYER (\w+)", ln)
        layer = lm.group(1) if lm else layer
        rm = re.match(r"\s*RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+)", ln)
        if rm and layer == "Metal2":
            reg.insert(db.Box(*[round(float(v) * 1000) for v in rm.groups()]))
    return reg.merged()


def test_access_point_table(kit):
    rows = _table("| our cell | pin | ours | kit cell")
    rules = _rules(kit)
    kit_lef = kit / kit_compare.KIT_LEF
    seen = set()
    for cell, pin, ours, kcell, kpin, k_lef, k_gds in rows:
        pair = PAIRS[cell]
        seen.add(cell)
        if not (ROOT / "build" / "gds" / f"{cell}.gds").is_file():
            assert (pin, ours) == ("-", "no layout yet")
            continue
        assert not ours.startswith("not counted"), f"{cell}: {ours}"
        assert (kcell, kpin) == (pair.kit, pair.pinmap[pin])
        cv = _our_view(cell)
        from itera_guard.views.pinaccess import _region
        assert int(ours) == eroded_count(_region(cv.pins[pin]["Metal1"]), cv.width, 480, 240, rules,
                                         _region(cv.obs.get("Metal2", []))), (cell, pin)
        kw = round(_lef_size(kit_lef, kcell)[0] * 1000)
        assert int(k_lef) == eroded_count(_lef_pin(kit_lef, kcell, kpin), kw, 480, 0, rules,
                                          _lef_obs_m2(kit_lef, kcell)), (cell, pin)
        gpins, gm2 = kit_compare.gds_pin_metal1(kit / kit_compare.KIT_GDS, kcell)
        assert int(k_gds) == eroded_count(gpins[kpin], kw, 480, 0, rules, gm2), (cell, pin)
    assert seen == {c for c, p in PAIRS.items() if p.single}
    assert "pitch 0.48, offset 0.00, `$KIT/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef`" in REPORT.read_text()


def test_eroded_count_agrees_with_the_judge_on_planted_pins(kit):
    """The two counting methods agree on shapes near the limits (a pin one landing long, one grid
    shorter, an L shape, two pads closer than a via pitch)."""
    from itera_guard.views.pinaccess import M2_B, access_points, via1_rules
    rules = via1_rules()
    mine = _rules(kit)
    assert rules == {k: v for k, v in mine.items() if k != "Mn_b"} and mine["Mn_b"] == M2_B
    # pins around the track x = 240 (a landing is 210 x 290 or 290 x 210): one landing exactly, one grid
    # short, two landings exactly 410 apart, an L, two pads one grid too close for two vias, and apart
    shapes = [[(135, 100, 345, 390)], [(135, 100, 345, 385)], [(135, 100, 345, 800)],
              [(100, 100, 900, 310), (95, 100, 385, 1200)], [(135, 100, 345, 390), (135, 505, 345, 795)],
              [(135, 100, 345, 390), (135, 510, 345, 800)]]
    # the cell's own Metal2: none; M2.b from the landing exactly, and 5 nm nearer; over the landing
    m2s = [None, [(555, 0, 755, 400)], [(550, 0, 755, 400)], [(200, 200, 300, 300)]]
    want = {}
    for k, rects in enumerate(shapes):
        for j, m2 in enumerate(m2s):
            for off in (240, 0):   # the same geometry moved onto the track x = 480 of the offset-0 grid
                dx = 480 - 240 if off == 0 else 0
                reg = _boxes([(a + dx, b, c + dx, d) for a, b, c, d in rects])
                obs = None if m2 is None else _boxes([(a + dx, b, c + dx, d) for a, b, c, d in m2])
                n = len(access_points(reg, 1440, 3780, rules, m2_obs=obs, tracks=(480, off)))
                assert n == eroded_count(reg, 1440, 480, off, mine, obs), (rects, m2, off)
                want[(k, j, off)] = n
    assert [want[(k, 0, 240)] for k in range(len(shapes))] == [1, 0, 2, 4, 1, 2]   # the L: tracks 240 and 720
    assert [want[(0, j, 240)] for j in range(len(m2s))] == [1, 1, 0, 0]
    assert all(want[(k, j, 240)] == want[(k, j, 0)] for k in range(len(shapes)) for j in range(len(m2s)))


def _boxes(rects) -> db.Region:
    reg = db.Region()
    for r in rects:
        reg.insert(db.Box(*r))
    return reg


def test_spice_bench_pins_are_mapped():
    """The kit bench drives the kit's pin names: sg13g2_xor2_1's output is X."""
    pair = PAIRS["XOR2_X1"]
    spec = kit_compare.kit_spec(pair)
    assert spec.name == "sg13g2_xor2_1" and list(spec.outputs) == ["X"] and spec.inputs == ("A", "B")
    assert kit_compare.kit_arc(pair, pair.arcs[0]) == kit_compare.Arc("A", "X", {"B": 0})
    with pytest.raises(spice.SpiceError, match="pin"):
        spice.CellNetlist(ROOT / "x.spice", "sg13g2_xor2_1", ("X", "A", "B", "VDD", "VSS")).instance(
            "u", {"A": "a", "B": "b", "Y": "y", "VDD": "vdd", "VSS": "vss"})


def test_build_refuses_our_schematic_when_extraction_required(tmp_path):
    """The build (require_extracted) compares extracted against extracted, never our schematic."""
    with pytest.raises(kit_compare.KitCompareError, match=r"pex/INV_X1/INV_X1\.pex\.spice: no extracted netlist of INV_X1"):
        kit_compare.our_netlist("INV_X1", tmp_path, require_extracted=True)
    assert kit_compare.our_netlist("INV_X1", tmp_path).path.suffix == ".spice"   # the CDL, converted
