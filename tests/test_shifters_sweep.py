"""The level shifters' acceptance sweep (shifters/sweep.py, bench.py, recheck.py, report.py).

Fast: the table reader refuses bad input naming the file and line; the lowest working VddL is the
lowest point from which every higher point works; each goal passes just inside its limit and fails
just past it; GAPS.md holds a row for exactly the goals the committed sweep does not meet; the committed
table (`make sweep`) covers every point and holds its digests; the recheck's pieces: the fixed list,
the 1 % limit on each side of each figure, works flags, digest lines and stale items one at a time.
Slow (the build and real transients): a changed layout, netlist or load makes the committed table stale;
a committed figure 2 % off is caught by the re-simulation and an untouched one passes; the build
re-checked the fixed list; a one-point sweep writes a table whose digests read back; the bench's time
steps are converged (STEP_TOL); the bench's rail limit (10 %) passes just inside and fails just past on
each side; a run with fewer than three cycles is refused.
"""
from __future__ import annotations

import re

import pytest

from itera_guard import ROOT
from itera_guard.char import spice
from itera_guard.shifters import bench, recheck, report, sweep

CASES = ROOT / "tests" / "cases" / "shifters"
COMMITTED = ROOT / "reports" / "ls_sweep.csv"
LS = "LS_DIODE_X1"


def _grid(floor=50, floors=None, e=5.0, tplh=10.0, tphl=12.0, pstat=1.0):
    """Synthetic rows of GOAL_CELL: every corner works from its floor up; figures at every point."""
    rows = []
    for k in sweep.CORNERS:
        f = (floors or {}).get(k, floor)
        for mv in sweep.GRID_MV:
            ok = f is not None and mv >= f
            rows.append(dict(cell=sweep.GOAL_CELL, corner=k, vddl_mv=mv, works=int(ok),
                             pstat_nw=pstat if ok else None,
                             tplh_ns=tplh if ok else None, tphl_ns=tphl if ok else None,
                             e_ls_fj=e if ok else None, e_total_fj=3 * e if ok else None))
    return rows


# ------------------------------------------------------------------ the table

def test_small_case_reads():
    rows = sweep.read_csv(CASES / "ls_sweep_small.csv")
    assert len(rows) == 4 and rows[1]["works"] == 1 and rows[0]["tplh_ns"] is None
    assert rows[0]["pstat_nw"] is None and rows[1]["pstat_nw"] == pytest.approx(0.612)


@pytest.mark.parametrize("line, text, msg", [
    (0, "cell,corner,vddl_mv,works,tplh_ns,tphl_ns,e_ls_fj,e_total_fj", "columns"),
    (2, "LS_DIODE_X1,tt,250,1,237.62,256.76,32.19,131.73", "fields"),
    (2, "LS_DIODE_X1,tt,250,1,fast,256.76,32.19,131.73,0.612", "fast"),
    (2, "LS_DIODE_X1,tt,250,2,237.62,256.76,32.19,131.73,0.612", "works must be"),
    (2, "LS_DIODE_X1,typ,250,1,237.62,256.76,32.19,131.73,0.612", "unknown corner"),
    (2, "LS_DIODE_X1,tt,250,1,,256.76,32.19,131.73,0.612", "without ['tplh_ns']"),
    (2, "LS_DIODE_X1,tt,250,1,237.62,256.76,32.19,131.73,", "without ['pstat_nw']"),
    (1, "LS_DIODE_X1,tt,200,0,,,,,0.613", "does not work with figures ['pstat_nw']"),
    (1, "LS_DIODE_X1,tt,200,0,,12.0,,,", "does not work with figures ['tphl_ns']"),
    (2, "LS_DIODE_X1,tt,200,0,,,,,", "twice"),
])
def test_bad_table_is_refused_naming_file_and_line(tmp_path, line, text, msg):
    lines = (CASES / "ls_sweep_small.csv").read_text().splitlines()
    lines[line] = text
    bad = tmp_path / "bad.csv"
    bad.write_text("\n".join(lines) + "\n")
    with pytest.raises(sweep.SweepError, match=re.escape(msg)) as e:
        sweep.read_csv(bad)
    assert str(bad) in str(e.value)
    if msg != "twice":
        assert f"{bad}:{line + 1}" in str(e.value)


def test_missing_table_is_named(tmp_path):
    with pytest.raises(sweep.SweepError, match=re.escape(f"{tmp_path / 'none.csv'}: sweep table not found")):
        sweep.read_csv(tmp_path / "none.csv")


def test_csv_round_trip(tmp_path):
    rows = _grid(floor=250)
    back = sweep.read_csv(sweep.write_csv(rows, tmp_path / "t.csv"))
    assert [(r["corner"], r["vddl_mv"], r["works"], r["tplh_ns"]) for r in back] == \
           [(r["corner"], r["vddl_mv"], r["works"], r["tplh_ns"]) for r in rows]


def test_lowest_is_from_where_every_higher_point_works():
    rows = _grid(floor=150)
    assert sweep.lowest(rows, LS, "tt") == 150
    hole = [dict(r, works=0) if (r["corner"], r["vddl_mv"]) == ("tt", 300) else r for r in rows]
    assert sweep.lowest(hole, LS, "tt") == 350          # works at 150-250 does not count below a failure
    top = [dict(r, works=0) if (r["corner"], r["vddl_mv"]) == ("tt", sweep.GRID_MV[-1]) else r for r in rows]
    assert sweep.lowest(top, LS, "tt") is None
    with pytest.raises(sweep.SweepError, match="no sweep rows"):
        sweep.lowest(rows, "LS_NONE", "tt")


# ------------------------------------------------------------------ goals and GAPS.md

@pytest.mark.parametrize("key, inside, past", [
    ("floor_tt", dict(floors={"tt": 100}), dict(floors={"tt": 150})),
    ("floor_corners", dict(floors={"fs": 250}), dict(floors={"fs": 300})),
    ("floor_corners", dict(floors={"ss": 250}), dict(floors={"ss": None})),
    ("e_ls_300", dict(e=10.0), dict(e=10.01)),
    ("delay_300", dict(tplh=30.0), dict(tplh=30.01)),
    ("delay_300", dict(tphl=30.0), dict(tphl=30.01)),
    ("pstat_300", dict(pstat=6.5), dict(pstat=6.51)),
])
def test_each_goal_just_inside_passes_and_just_past_fails(key, inside, past):
    met = {g["key"]: g["met"] for g in sweep.goals(_grid(**inside))}
    assert met[key], (key, inside)
    met = {g["key"]: g["met"] for g in sweep.goals(_grid(**past))}
    assert not met[key], (key, past)


def test_a_goal_whose_point_does_not_work_is_not_met():
    met = {g["key"]: g["met"] for g in sweep.goals(_grid(floor=350))}
    assert not any(met[k] for k in ("e_ls_300", "delay_300", "pstat_300", "floor_tt"))


def _committed_rows():
    if not COMMITTED.is_file():
        pytest.fail(f"{COMMITTED} missing: run `make sweep` and commit")
    return sweep.read_csv(COMMITTED)


def test_gaps_holds_a_row_for_exactly_the_goals_not_met():
    gaps = [ln for ln in (ROOT / "GAPS.md").read_text().splitlines() if ln.startswith("| ")]
    for g in sweep.goals(_committed_rows()):
        rows = [ln for ln in gaps if g["label"] in ln]
        if g["met"]:
            assert not rows, f"GAPS.md still lists a goal the sweep meets: {g}"
        else:
            assert len(rows) == 1, f"GAPS.md needs one row for '{g['label']}' ({g['measured']})"
            assert g["measured"] in rows[0], f"GAPS.md row for '{g['label']}' should give {g['measured']}"


# ------------------------------------------------------------------ the committed sweep (`make sweep`)

def _shifters():
    from itera_guard.layout.build import cell_names, is_level_shifter
    return sorted(c for c in cell_names() if is_level_shifter(c))


def test_committed_table_covers_every_point_and_holds_digests():
    rows = _committed_rows()
    cells = _shifters()
    assert sweep.cells_of(rows) == cells and not recheck.coverage(rows, cells)
    assert sweep.GRID_MV[:10] == tuple(range(50, 501, 50)) and (sweep.VDDH, sweep.TEMP) == (1.20, 27.0)
    assert sweep.CORNERS == {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
    dig = recheck.read_digests(COMMITTED)
    assert set(dig) == {f"{c}.{x}" for c in cells for x in ("layout", "netlist")} | \
        {"load.INV_X1.netlist", "bench", "models"}
    assert sweep.lowest(rows, LS, "tt") is not None
    for r in rows:
        if r["works"]:
            assert 0 < r["tplh_ns"] < 500 and 0 < r["tphl_ns"] < 500 and 0 < r["e_ls_fj"] < r["e_total_fj"]


@pytest.mark.parametrize("drop, extra", [(True, False), (False, True)])
def test_coverage_names_a_missing_or_extra_point(drop, extra):
    rows = _grid(floor=250)
    if drop:
        rows = [r for r in rows if (r["corner"], r["vddl_mv"]) != ("ff", 450)]
    if extra:
        rows.append(dict(rows[0], vddl_mv=625))
    f = recheck.coverage(rows, [LS])
    assert len(f) == 1 and ("missing" in f[0]) is drop and ("not on the grid" in f[0]) is extra


def test_fixed_list_is_each_floor_and_the_step_below_and_tt_300():
    rows = _grid(floors={"tt": 250, "ss": None, "ff": 50, "sf": 600, "fs": 300})
    assert recheck.points(rows, [LS]) == [(LS, "tt", 250), (LS, "tt", 200), (LS, "ss", 600),
                                          (LS, "ff", 50), (LS, "sf", 600), (LS, "sf", 550),
                                          (LS, "fs", 300), (LS, "fs", 250), (LS, "tt", 300)]
    rows = _grid(floors={"tt": 300})      # tt 300 is the floor: listed once
    assert recheck.points(rows, [LS]).count((LS, "tt", 300)) == 1


def _row(**kw):
    r = dict(cell=LS, corner="tt", vddl_mv=300, works=1, tplh_ns=100.0, tphl_ns=200.0, e_ls_fj=40.0,
             e_total_fj=120.0, pstat_nw=1.0)
    r.update(kw)
    return r


@pytest.mark.parametrize("figure", sweep.FIGURES)
@pytest.mark.parametrize("factor, ok", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_recheck_limit_each_figure_each_side(figure, factor, ok):
    fresh = _row(**{figure: _row()[figure] * factor})
    f = recheck.compare(_row(), fresh)
    assert (not f) is ok, f
    if not ok:
        assert len(f) == 1 and figure in f[0]


def test_recheck_works_differs_or_figure_lost_fails():
    dead = _row(works=0, **{k: None for k in sweep.FIGURES})
    assert "works 0 re-simulated, 1 committed" in recheck.compare(_row(), dead)[0]
    assert "works 1 re-simulated, 0 committed" in recheck.compare(dead, _row())[0]
    assert recheck.compare(dead, dict(dead)) == []
    assert recheck.compare(_row(), _row(pstat_nw=None))


def test_digests_read_and_refuse_bad_lines(tmp_path):
    d = {"A.layout": "a" * 64, "bench": "b" * 64}
    f = sweep.write_csv(_grid(floor=250), tmp_path / "t.csv", digest=d)
    assert recheck.read_digests(f) == d and len(sweep.read_csv(f)) == len(_grid())
    lines = f.read_text().splitlines()
    for bad, msg in [(lines[1][:-1], "64 hex"), (lines[1][:-1] + "g", "64 hex"), (lines[1], "twice")]:
        g = tmp_path / "bad.csv"
        g.write_text("\n".join(lines[:2] + [bad] + lines[2:]) + "\n")
        with pytest.raises(sweep.SweepError, match=msg) as e:
            recheck.read_digests(g)
        assert f"{g}:3" in str(e.value)
    g = tmp_path / "none.csv"
    g.write_text("\n".join(lines[3:]) + "\n")
    with pytest.raises(sweep.SweepError, match="no digest lines"):
        recheck.read_digests(g)


def test_stale_names_each_changed_missing_or_extra_item():
    base = {"A.layout": "a" * 64, "A.netlist": "b" * 64, "bench": "c" * 64}
    assert recheck.stale(base, dict(base)) == []
    for k in base:   # one item changed, the rest equal
        f = recheck.stale(base, dict(base, **{k: "d" * 64}))
        assert len(f) == 1 and f"stale: {k} changed" in f[0] and "make sweep" in f[0]
    f = recheck.stale(base, {k: v for k, v in base.items() if k != "A.netlist"})
    assert len(f) == 1 and "A.netlist has nothing rebuilt" in f[0]
    f = recheck.stale(base, dict(base, **{"B.layout": "e" * 64}))
    assert len(f) == 1 and "no digest of B.layout" in f[0]


def test_netlist_digest_is_the_set_of_elements(tmp_path):
    """Magic writes the same elements in another order (so with other names, a capacitor's nodes either
    way round) from run to run: the digest does not move; a value, a node or a model that changes does."""
    a = tmp_path / "a.spice"
    a.write_text("* x\n.subckt C A Y VDD VSS\nX0 Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u\n"
                 "+ ad=0.1p\nC0 A Y 0.16f\nC1 Y VDD 0.14f\n.ends\n")
    b = tmp_path / "b.spice"
    b.write_text("* other comment\n.subckt C A Y VDD VSS\nC0 VDD Y 0.14f\nX7 Y A VDD VDD sg13_lv_pmos w=0.3u "
                 "l=0.13u ad=0.1p\nC1 A Y 0.16f\n.ends\n")
    assert recheck.netlist_sha(a) == recheck.netlist_sha(b)
    for old, new in (("0.16f", "0.161f"), ("Y A VDD", "Y VSS VDD"), ("sg13_lv_pmos", "sg13_lv_nmos"),
                     ("ad=0.1p", "ad=0.2p"), (".subckt C A Y", ".subckt C Y A")):
        c = tmp_path / "c.spice"
        c.write_text(a.read_text().replace(old, new, 1))
        assert recheck.netlist_sha(c) != recheck.netlist_sha(a), (old, new)


def _build_copy(tmp_path):
    import shutil
    b = tmp_path / "build"
    for c in _shifters() + ["INV_X1"]:
        src = ROOT / "build" / "pex" / c / f"{c}.pex.spice"
        if not src.is_file():
            pytest.fail(f"{src} missing: run `make lib` first")
        (b / "pex" / c).mkdir(parents=True)
        shutil.copy(src, b / "pex" / c)
        if c != "INV_X1":
            (b / "gds").mkdir(exist_ok=True)
            shutil.copy(ROOT / "build" / "gds" / f"{c}.gds", b / "gds")
    return b


@pytest.mark.slow
@pytest.mark.parametrize("item", ["layout", "netlist", "load"])
def test_a_changed_input_makes_the_committed_table_stale(tmp_path, item):
    """The committed digests match the build; one byte more in a shifter's layout, or one element more
    in its netlist or the load's, is a stale fault naming that item (and nothing is re-simulated)."""
    b = _build_copy(tmp_path)
    assert recheck.stale(recheck.read_digests(COMMITTED), recheck.digests(b, _shifters())) == [], \
        "reports/ls_sweep.csv is stale: run `make sweep` and commit"
    f = {"layout": b / "gds" / f"{LS}.gds", "netlist": b / "pex" / LS / f"{LS}.pex.spice",
         "load": b / "pex" / "INV_X1" / "INV_X1.pex.spice"}[item]
    if item == "layout":
        f.write_bytes(f.read_bytes() + b"\0")
    else:   # one coupling capacitor more
        f.write_text(f.read_text().replace(".ends", "Cplanted a_1 a_2 0.01f\n.ends", 1))
    out = recheck.run(b, _shifters(), workers=1)
    name = {"layout": f"{LS}.layout", "netlist": f"{LS}.netlist", "load": "load.INV_X1.netlist"}[item]
    assert len(out["faults"]) == 1 and f"stale: {name} changed" in out["faults"][0] and not out["resim"]


@pytest.mark.slow
@pytest.mark.parametrize("factor, ok", [(1.0, True), (1.02, False)])
def test_recheck_run_catches_a_committed_figure_off(tmp_path, monkeypatch, factor, ok):
    """One fixed-list row (LS_DIODE_X1 tt 300 mV) re-simulated against the committed table, and against a
    copy whose tpHL there is 2 % off."""
    rows = _committed_rows()
    t = tmp_path / "t.csv"
    rows = [dict(r, tphl_ns=r["tphl_ns"] * factor) if (r["cell"], r["corner"], r["vddl_mv"]) == (LS, "tt", 300)
            else r for r in rows]
    sweep.write_csv(rows, t, digest=recheck.read_digests(COMMITTED))
    monkeypatch.setattr(recheck, "points", lambda rows, cells: [(LS, "tt", 300)])
    out = recheck.run(ROOT / "build", _shifters(), workers=1, path=t, run_dir=tmp_path / "run")
    assert (not out["faults"]) is ok, out["faults"]
    if not ok:
        assert len(out["faults"]) == 1 and "tphl_ns" in out["faults"][0]


@pytest.mark.slow
def test_build_rechecked_the_fixed_list():
    import json
    f = ROOT / "build" / "shifters" / "recheck.json"
    if not f.is_file():
        pytest.fail(f"{f} missing: run `make lib` first")
    v = json.loads(f.read_text())
    assert [tuple(p) for p in v["points"]] == recheck.points(_committed_rows(), _shifters())
    assert v["faults"] == [] and len(v["resim"]) == len(v["points"])


@pytest.mark.slow
def test_sweep_writes_a_table_with_its_digests(tmp_path):
    """sweep.run on a one-point grid of a copy of the build, written as `make sweep` writes it."""
    b = _build_copy(tmp_path)
    rows = sweep.run(b, [LS], workers=1, corners=("ff",), grid=(600,))
    f = sweep.write_csv(rows, tmp_path / "t.csv", digest=recheck.digests(b, [LS]))
    assert recheck.read_digests(f) == recheck.digests(b, [LS])
    committed = {(r["cell"], r["corner"], r["vddl_mv"]): r for r in _committed_rows()}
    assert recheck.compare(committed[(LS, "ff", 600)], sweep.read_csv(f)[0]) == []


@pytest.mark.slow
@pytest.mark.parametrize("cell, corner, mv", [(LS, "tt", 400), ("LS_DIODE_NOTD_X1", "tt", 600)])
def test_bench_time_steps_converged(tmp_path, cell, corner, mv):
    """Every figure of the bench moves by less than STEP_TOL when its step limits are halved (largest
    step, trtol and chgtol); the two points are where bench/step_check.py saw the largest differences."""
    pex = ROOT / "build" / "pex" / cell / f"{cell}.pex.spice"
    net = spice.read_subckt(pex, cell)
    a = bench.convert(net, tmp_path / "a", sweep.CORNERS[corner], mv / 1000)
    b = bench.convert(net, tmp_path / "b", sweep.CORNERS[corner], mv / 1000, max_step=bench.MAX_STEP / 2,
                      step_options=".option chgtol=5e-19 trtol=0.25")
    assert a.converts and b.converts
    for k in ("rise_periodic", "fall_periodic"):
        assert a.delays[k] == pytest.approx(b.delays[k], rel=bench.STEP_TOL), k
    for k in ("total", "with_load", "VddL", "VddH"):
        assert a.energy[k] == pytest.approx(b.energy[k], rel=bench.STEP_TOL), k
    assert a.pstat == pytest.approx(b.pstat, rel=bench.STEP_TOL)


@pytest.mark.slow
def test_report_and_plot_of_the_build():
    md, png = ROOT / "build" / "reports" / "ls_diode.md", ROOT / "build" / "reports" / "ls_diode.png"
    assert md.is_file() and png.is_file(), "run `make lib` first"
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and png.stat().st_size < 300_000
    text = md.read_text()
    rows = _committed_rows()
    for g in sweep.goals(rows):
        assert f"| {g['label']} | {g['target']} | {g['measured']} |" in text
    for ref in report.REF.values():
        assert ref in text
    assert (ROOT / "reports" / "ls_diode.png").is_file(), "commit reports/ls_diode.png (`make views`)"


# ------------------------------------------------------------------ the bench's limits

def _wrapped(tmp_path, body: str) -> spice.CellNetlist:
    """A subckt LS_WRAP (pins as the shifter's) around the extracted shifter, its output yi."""
    pex = ROOT / "build" / "pex" / LS / f"{LS}.pex.spice"
    if not pex.is_file():
        pytest.fail(f"{pex} missing: run `make lib` first")
    net = spice.read_subckt(pex, LS)
    pins = " ".join({"A": "A", "Y": "yi", "VddL": "VddL", "VddH": "VddH", "VSS": "VSS"}[p] for p in net.pins)
    f = tmp_path / "wrap.spice"
    f.write_text(f".include {pex}\n.subckt LS_WRAP A Y VddL VddH VSS\nXls {pins} {LS}\n{body}\n.ends\n")
    return spice.read_subckt(f, "LS_WRAP")


@pytest.mark.slow
@pytest.mark.parametrize("body, works", [   # megohm dividers: the shifter's own output drop stays < 0.2 %
    ("R1 yi Y 1meg\nR2 Y VSS 9.53meg", True),     # high level 0.905 VddH: just inside
    ("R1 yi Y 1meg\nR2 Y VSS 8.52meg", False),    # high level 0.895 VddH: just past
    ("R1 yi Y 1meg\nR2 Y VddH 9.53meg", True),    # low level 0.095 VddH: just inside
    ("R1 yi Y 1meg\nR2 Y VddH 8.52meg", False),   # low level 0.105 VddH: just past
])
def test_rail_limit_of_works(tmp_path, body, works):
    r = bench.convert(_wrapped(tmp_path, body), tmp_path / "run", "mos_tt", 0.40)
    assert r.converts is works, r.faults
    if not works:
        assert all("not at a rail" in f for f in r.faults), r.faults


def test_fewer_than_three_cycles_is_refused(tmp_path):
    net = spice.CellNetlist(tmp_path / "x.spice", "X", ("A", "Y", "VddL", "VddH", "VSS"))
    with pytest.raises(spice.SpiceError, match="at least 3"):
        bench.convert(net, tmp_path, cycles=2, load=net)


@pytest.mark.slow
def test_an_output_faster_than_half_the_input_edge_is_timed(tmp_path):
    """At ff 600 mV Y crosses 50 % before A does (10 ns edges): the delay is read, not clamped
    to half the edge (4.5 ns measured; a bench that waits for the end of the edge read 5.01)."""
    pex = ROOT / "build" / "pex" / LS / f"{LS}.pex.spice"
    r = sweep.point(spice.read_subckt(pex, LS), "ff", 600, tmp_path)
    assert r["works"] and 1 < r["tplh_ns"] < 4.9, r


def _ideal_shifter(tmp_path, tau_ns: float) -> spice.CellNetlist:
    """An ideal shifter whose Y follows A (switching as A crosses VddL/2) through an RC of tau: Y
    reaches 90 % of its swing tau * ln 10 after A's 50 % point."""
    f = tmp_path / "ideal.spice"
    f.write_text(".subckt LS_IDEAL A Y VddL VddH VSS\n"
                 "Bx x VSS V = v(A) > v(VddL) / 2 ? v(VddH) : 0\n"
                 f"Rx x Y 1k\nCx Y VSS {tau_ns}p\n.ends\n")
    return spice.read_subckt(f, "LS_IDEAL")


@pytest.mark.slow
@pytest.mark.parametrize("tau_ns, works", [(193.0, True), (198.0, False)])
def test_half_period_limit_of_works(tmp_path, tau_ns, works):
    """Y is sampled 450 ns after A's 50 % point (inside the 500 ns half period): tau 193 ns reaches
    90.3 % of the swing there (just inside), 198 ns 89.7 % (just past), on both edges."""
    r = bench.convert(_ideal_shifter(tmp_path, tau_ns), tmp_path / "run", "mos_tt", 0.40)
    assert r.converts is works, r.faults
    if not works:
        late = [f for f in r.faults if "450 ns after the edge" in f]
        assert any("rise" in f for f in late) and any("fall" in f for f in late), r.faults
        assert not [f for f in r.faults if "just before the next edge" in f], r.faults
