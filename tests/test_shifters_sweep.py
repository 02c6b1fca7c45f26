"""The level shifters' acceptance sweep (shifters/sweep.py, bench.py, report.py), issue 7 item 1 and 5.

Fast: the table reader refuses bad input naming the file and line; the lowest working VddL is the
lowest point from which every higher point works; each goal passes just inside its limit and fails
just past it; GAPS.md holds a row for exactly the goals the committed sweep does not meet.
Slow (the build's table and real transients): every (cell, corner, VddL) point is in the build's
table with the stated conditions; the committed table is the build's; the bench's rail limit (10 %)
passes just inside and fails just past on each side; a run with fewer than three cycles is refused.
"""
from __future__ import annotations

import re

import pytest

from itera_guard import ROOT
from itera_guard.char import spice
from itera_guard.shifters import bench, report, sweep

CASES = ROOT / "tests" / "cases" / "shifters"
BUILT = ROOT / "build" / "shifters" / "ls_sweep.csv"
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
        pytest.fail(f"{COMMITTED} missing: run `make views` and commit")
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


# ------------------------------------------------------------------ the build's sweep

@pytest.mark.slow
def test_build_table_covers_every_point():
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} missing: run `make lib` first")
    rows = sweep.read_csv(BUILT)
    from itera_guard.layout.build import cell_names, is_level_shifter
    cells = sorted(c for c in cell_names() if is_level_shifter(c))
    assert sweep.cells_of(rows) == cells
    assert sorted((r["cell"], r["corner"], r["vddl_mv"]) for r in rows) == sorted(
        (c, k, mv) for c in cells for k in sweep.CORNERS for mv in sweep.GRID_MV)
    assert sweep.GRID_MV[:10] == tuple(range(50, 501, 50)) and (sweep.VDDH, sweep.TEMP) == (1.20, 27.0)
    assert sweep.CORNERS == {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
    # LS_DIODE_X1 works at tt from some point, and its delays and energies are physical
    assert sweep.lowest(rows, LS, "tt") is not None
    for r in rows:
        if r["works"]:
            assert 0 < r["tplh_ns"] < 500 and 0 < r["tphl_ns"] < 500 and 0 < r["e_ls_fj"] < r["e_total_fj"]


@pytest.mark.slow
def test_committed_table_is_the_build(tmp_path):
    """Works flags equal; figures within 1 % (Magic's element order moves the last digits)."""
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} missing: run `make lib` first")
    built, ours = sweep.read_csv(BUILT), _committed_rows()
    key = lambda r: (r["cell"], r["corner"], r["vddl_mv"])   # noqa: E731
    assert sorted(map(key, built)) == sorted(map(key, ours)), "run `make views` and commit"
    b = {key(r): r for r in built}
    for r in ours:
        x = b[key(r)]
        assert r["works"] == x["works"], (key(r), "works differs: run `make views` and commit")
        for k in sweep.FIGURES:
            if x[k] is not None:
                assert r[k] == pytest.approx(x[k], rel=0.01), (key(r), k)


@pytest.mark.slow
def test_report_and_plot_of_the_build():
    md, png = ROOT / "build" / "reports" / "ls_diode.md", ROOT / "build" / "reports" / "ls_diode.png"
    assert md.is_file() and png.is_file(), "run `make lib` first"
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and png.stat().st_size < 300_000
    text = md.read_text()
    rows = sweep.read_csv(BUILT)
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
