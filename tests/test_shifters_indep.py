"""Issue 7, item 2: the independent check of the level-shifter sweep (itera_guard.verify.ls_sweep).

(a) The comparison on synthetic rows (tests/cases/ls_sweep_rows.csv: a sweep as this bench measured
    it, tt 27 C): a factor of 2 in any figure, tplh and tphl swapped, a lowest working VddL moved one
    step either way and a works flag that differs all fail; every figure just inside TOL passes and
    just past it fails (the rows are read by sweep.read_csv, whose refusals test_shifters_sweep.py proves).
(b) Slow: the bench on the klayout-pex LS_DIODE_X1 (build/kpex): 0.30 V works, 0.20 V does not; a
    shifter with an inverter on Y fails as a swapped sense and one with a stuck output as stuck.
"""
from __future__ import annotations

import copy
import json
import shutil

import pytest

from itera_guard import ROOT
from itera_guard.char import spice
from itera_guard.shifters import sweep
from itera_guard.verify import ls_sweep
from itera_guard.verify.netlists import kpex_path

pytestmark = pytest.mark.xdist_group("shifters_indep")   # one worker: its module fixture runs once

CASE = ROOT / "tests" / "cases" / "ls_sweep_rows.csv"
LS, NOTD = "LS_DIODE_X1", "LS_DIODE_NOTD_X1"
BUILD = ROOT / "build"


@pytest.fixture
def rows():
    return sweep.read_csv(CASE)


def results_from(rows, pts=None):
    """Independent results that agree exactly with the rows at the re-simulated points."""
    out = []
    for r in rows:
        if r["corner"] == "tt" and r["vddl_mv"] in (pts or ls_sweep.points(rows, r["cell"])):
            out.append({**{k: r[k] for k in ls_sweep.COLUMNS}, "works": int(r["works"]), "faults": []})
    return out


def row(rows, cell, mv):
    return next(r for r in rows if r["cell"] == cell and r["vddl_mv"] == mv)


# ------------------------------------------------------------ (a) the comparison

def test_case_and_points(rows):
    assert ls_sweep.TOL == 0.05
    assert ls_sweep.lowest_working(rows, LS) == 250
    assert ls_sweep.points(rows, LS) == [200, 250, 300, 400]
    assert ls_sweep.lowest_working(rows, NOTD) is None
    assert ls_sweep.points(rows, NOTD) == [300, 400]
    # tplh and tphl far apart at 300 mV, so a swap is visible
    r = row(rows, LS, 300)
    assert ls_sweep.rel(r["tplh_ns"], r["tphl_ns"]) > 3 * ls_sweep.TOL


def test_points_edges(rows):
    low50 = copy.deepcopy(rows)
    for r in low50:
        if r["cell"] == LS:
            r.update(works=True, tplh_ns=1.0, tphl_ns=1.0, e_ls_fj=1.0, e_total_fj=1.0)
    assert ls_sweep.points(low50, LS) == [50, 300, 400]      # nothing below 50 mV
    with pytest.raises(ls_sweep.IndepError, match="no tt row for INV_X1"):
        ls_sweep.points(rows, "INV_X1")


def test_agreeing_results_pass(rows):
    assert ls_sweep.compare(rows, results_from(rows)) == []


@pytest.mark.parametrize("fig", ls_sweep.FIGURES)
@pytest.mark.parametrize("mv", [250, 300])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_two_fails(rows, fig, mv, factor):
    res = results_from(rows)
    row(rows, LS, mv)[fig] *= factor
    faults = ls_sweep.compare(rows, res)
    assert any(f.startswith(f"{LS} tt {mv} mV: {fig}") for f in faults), faults


def test_factor_two_in_independent_result_fails(rows):
    res = results_from(rows)
    for fig in ls_sweep.FIGURES:
        r = copy.deepcopy(res)
        next(x for x in r if x["cell"] == LS and x["vddl_mv"] == 300)[fig] *= 2
        assert any(fig in f for f in ls_sweep.compare(rows, r)), fig


def test_tplh_tphl_swapped_fails(rows):
    res = results_from(rows)
    r = row(rows, LS, 300)
    r["tplh_ns"], r["tphl_ns"] = r["tphl_ns"], r["tplh_ns"]
    faults = ls_sweep.compare(rows, res)
    assert any("tplh_ns" in f for f in faults) and any("tphl_ns" in f for f in faults), faults


def test_lowest_moved_up_fails(rows):
    """The sweep claims 300 mV (250 mV made to fail): 250 mV works here."""
    res = results_from(rows)                       # 200, 250, 300 as measured
    r = row(rows, LS, 250)
    r.update(works=False, tplh_ns=None, tphl_ns=None, e_ls_fj=None, e_total_fj=None)
    assert ls_sweep.lowest_working(rows, LS) == 300
    faults = ls_sweep.compare(rows, res)
    assert any("250 mV: the sweep says fails, the independent bench says works" in f for f in faults), faults
    assert any("too high" in f for f in faults), faults


def test_lowest_moved_down_fails(rows):
    """The sweep claims 200 mV (200 mV made to work): 200 mV fails here."""
    res = results_from(rows)
    res.append({"cell": LS, "corner": "tt", "vddl_mv": 150, "works": 0, "faults": ["stuck"],
                **{f: None for f in ls_sweep.FIGURES}, "pstat_nw": row(rows, LS, 150)["pstat_nw"]})
    good = row(rows, LS, 250)
    row(rows, LS, 200).update(works=True, **{f: good[f] for f in ls_sweep.FIGURES[:4]})
    assert ls_sweep.lowest_working(rows, LS) == 200
    faults = ls_sweep.compare(rows, res)
    assert any("200 mV: the sweep says works, the independent bench says fails" in f for f in faults), faults
    assert any("too low" in f for f in faults), faults


def test_lowest_moved_down_without_the_new_point_fails(rows):
    """Independent results only for the old points: the new step below has none, a fault too."""
    res = results_from(rows)
    good = row(rows, LS, 250)
    row(rows, LS, 200).update(works=True, **{f: good[f] for f in ls_sweep.FIGURES[:4]})
    faults = ls_sweep.compare(rows, res)
    assert any("150 mV: no independent result" in f for f in faults), faults


@pytest.mark.parametrize("cell, mv", [(LS, 300), (LS, 200), (NOTD, 300)])
def test_works_flag_differs_fails(rows, cell, mv):
    res = results_from(rows)
    x = next(x for x in res if x["cell"] == cell and x["vddl_mv"] == mv)
    x["works"] = 1 - x["works"]
    faults = ls_sweep.compare(rows, res)
    assert any(f.startswith(f"{cell} tt {mv} mV: the sweep says") for f in faults), faults


@pytest.mark.parametrize("fig", ls_sweep.FIGURES)
@pytest.mark.parametrize("factor, ok", [(1.049, True), (0.951, True), (1.051, False), (0.949, False)])
def test_tolerance_edge(rows, fig, factor, ok):
    res = results_from(rows)
    row(rows, LS, 300)[fig] = next(x for x in res if x["cell"] == LS and x["vddl_mv"] == 300)[fig] * factor
    faults = ls_sweep.compare(rows, res)
    assert (faults == []) is ok, faults
    if not ok:
        assert all(f.startswith(f"{LS} tt 300 mV: {fig}") for f in faults), faults


def test_kpex_limits_are_the_spec_files():
    """On the klayout-pex netlist: tech/extraction.yaml figures.sweep_* (delays and energy reported,
    not judged; static power 5 %) and sweep_margin_mv."""
    assert ls_sweep.tol_of("kpex") == {"tplh_ns": None, "tphl_ns": None, "e_ls_fj": None, "e_total_fj": None,
                                       "pstat_nw": 0.05}
    assert ls_sweep.margin_of("kpex") == 100 and ls_sweep.margin_of("magic") == 0
    assert ls_sweep.tol_of("magic") == {f: ls_sweep.TOL for f in ls_sweep.FIGURES}


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("over,ok", [(0.99, True), (1.01, False)])
def test_kpex_static_edge(rows, side, over, ok):
    """400 mV is 150 mV above LS_DIODE_X1's floor (250 mV in the case rows): static power is judged
    there, just inside and just past 5 % on each side."""
    res = results_from(rows)
    ind = next(x for x in res if x["cell"] == LS and x["vddl_mv"] == 400)
    row(rows, LS, 400)["pstat_nw"] = ind["pstat_nw"] * (1 + side * 0.05 * over)
    faults = ls_sweep.compare(rows, res, tol=ls_sweep.tol_of("kpex"), margin_mv=100)
    assert (faults == []) is ok, faults
    if not ok:
        assert len(faults) == 1 and faults[0].startswith(f"{LS} tt 400 mV: pstat_nw"), faults


@pytest.mark.parametrize("fig", ["tplh_ns", "tphl_ns", "e_ls_fj", "e_total_fj"])
def test_kpex_dynamic_figures_are_not_judged(rows, fig):
    """A dynamic figure 2x off at 400 mV: reported, not judged on klayout-pex; judged on Magic."""
    res = results_from(rows)
    row(rows, LS, 400)[fig] *= 2
    assert ls_sweep.compare(rows, res, tol=ls_sweep.tol_of("kpex"), margin_mv=100) == []
    assert any(f"400 mV: {fig}" in f for f in ls_sweep.compare(rows, res))


def test_kpex_margin_edge(rows):
    """LS_DIODE_X1's floor is 250 mV in the case rows: works/fails differing at 200 mV (50 mV below it)
    is judged with a margin of 50 mV, not with 51; at 400 mV (150 mV above) with 100, not with 151;
    static power 2x off at 300 mV (50 mV above) with 50, not with 51."""
    res = results_from(rows)
    row(rows, LS, 300)["pstat_nw"] *= 2
    assert ls_sweep.compare(rows, res, tol=ls_sweep.tol_of("kpex"), margin_mv=51) == []
    f = ls_sweep.compare(rows, res, tol=ls_sweep.tol_of("kpex"), margin_mv=50)
    assert len(f) == 1 and f[0].startswith(f"{LS} tt 300 mV: pstat_nw"), f
    rows = sweep.read_csv(CASE)
    for mv, margin, judged in ((200, 51, False), (200, 50, True), (400, 100, True), (400, 151, False)):
        r2 = copy.deepcopy(res)
        x = next(x for x in r2 if x["cell"] == LS and x["vddl_mv"] == mv)
        x.update(works=1 - x["works"], **{f: (1.0 if not x["works"] else None) for f in ls_sweep.FIGURES})
        f = ls_sweep.compare(rows, r2, tol=ls_sweep.tol_of("kpex"), margin_mv=margin)
        assert any(f"{mv} mV: the sweep says" in y for y in f) is judged, (mv, margin, f)


def test_row_shape_faults(rows):
    res = results_from(rows)
    r = row(rows, LS, 200)
    r["tplh_ns"] = 12.0                              # a figure where the point does not work
    row(rows, NOTD, 300)["pstat_nw"] = 825.5         # a static power where the point does not work
    row(rows, LS, 300)["e_ls_fj"] = None             # a figure missing where it works
    faults = ls_sweep.compare(rows, res)
    assert any("200 mV: the sweep row does not work but gives tplh_ns" in f for f in faults), faults
    assert any(f"{NOTD} tt 300 mV: the sweep row does not work but gives pstat_nw" in f for f in faults), faults
    assert any("300 mV: the sweep gives no e_ls_fj" in f for f in faults), faults


def test_missing_and_failed_results(rows):
    res = [x for x in results_from(rows) if x["vddl_mv"] != 250]
    res.append({"cell": LS, "corner": "tt", "vddl_mv": 250, "works": None, "error": "x.sp: ngspice failed"})
    faults = ls_sweep.compare(rows, res)
    assert any("250 mV: no independent result (x.sp: ngspice failed)" in f for f in faults), faults
    assert any(f"{NOTD}" in f for f in ls_sweep.compare(rows, [x for x in res if x["cell"] != NOTD]))


def test_report_lines(rows):
    res = results_from(rows)
    row(rows, LS, 300)["e_ls_fj"] *= 1.1
    sweep = [r for r in rows if (r["cell"], r["vddl_mv"]) in {(x["cell"], x["vddl_mv"]) for x in res}]
    faults = ls_sweep.compare(rows, res)
    one = {"tol": ls_sweep.tol_of("magic"), "results": res, "faults": faults, "pass": not faults}
    text = "\n".join(ls_sweep.report_lines({"sources": {"magic": one}, "sweep": sweep, "faults": faults,
                                            "pass": not faults}))
    assert "FAIL" in text and "| LS_DIODE_X1 | 300 | works | yes | yes |  |" in text
    assert "| | | e_ls_fj | 23.22 | 21.11 | +10.00 % |" in text


def test_timeline():
    """Holds exactly 10 us, edges 10 ns, period 1 us at 50 %, >= 3 periods; windows in place."""
    ev = ls_sweep._edges()
    assert ev[0] == (10e-6, 1) and ev[1][1] == 0 and ev[1][0] - (ev[0][0] + ls_sweep.TE) == pytest.approx(10e-6)
    per = ev[2:]
    assert len(per) >= 6 and [e[1] for e in per] == [1, 0] * (len(per) // 2)
    starts = [ev[1][0]] + [e[0] for e in per]
    assert all(b - a == pytest.approx(0.5e-6) for a, b in zip(starts, starts[1:]))
    assert ls_sweep.TE == 10e-9 and ls_sweep.PER == 1e-6 and ls_sweep.HOLD == 10e-6
    pwl = ls_sweep._pwl(0.3).split()
    assert pwl[:4] == ["0.0000n", "0", "10000.0000n", "0"] and pwl[4:6] == ["10010.0000n", "0.3"]
    w0 = ls_sweep.T_RISE[-2] + ls_sweep.TE / 2 - ls_sweep.PER / 4
    inside = [t for t, _ in ev if w0 < t < w0 + 2 * ls_sweep.PER]
    assert len(inside) == 4 and w0 + 2 * ls_sweep.PER < ls_sweep.T_STOP
    assert ls_sweep.T_RISE0 - ls_sweep.STATIC_WIN >= 0 and ls_sweep.T_FALL0 - ls_sweep.STATIC_WIN > ls_sweep.T_RISE0 + ls_sweep.TE
    cps = ls_sweep.checkpoints()
    assert cps[0][:2] == (10e-6, 0) and cps[1][:2] == (pytest.approx(10.5e-6), 1)
    assert cps[2][:2] == (pytest.approx(20.01e-6), 1) and cps[3][:2] == (pytest.approx(20.51e-6), 0)
    assert cps[-1][:2] == (ls_sweep.T_STOP, 0)
    assert len(cps) == 4 + 2 * ls_sweep.NPER


def test_bad_raw_is_named(tmp_path):
    p = tmp_path / "junk.raw"
    p.write_text("Title: x\n")
    with pytest.raises(ls_sweep.IndepError, match=rf"{p}: not a binary ngspice raw file"):
        ls_sweep.read_raw(p)
    with pytest.raises(ls_sweep.IndepError, match="raw file not written"):
        ls_sweep.read_raw(tmp_path / "none.raw")


# ------------------------------------------------------------ (b) the bench on the extracted netlist

def _kpex_copy(build, cells):
    """build/kpex/<c>/<c>.kpex.spice of each cell copied into the build folder `build`."""
    for c in cells:
        f = kpex_path(BUILD, c)
        if not f.is_file():
            pytest.fail(f"{f} missing: run `make lib` first")
        kpex_path(build, c).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(f, kpex_path(build, c))
    return build


@pytest.fixture(scope="module")
def ran(tmp_path_factory):
    """run() on the case rows for LS_DIODE_X1: 200, 250 and 300 mV, each in its own folder."""
    build = tmp_path_factory.mktemp("build")
    _kpex_copy(build, [LS, "INV_X1"])
    rows = [r for r in sweep.read_csv(CASE) if r["cell"] == LS]
    out = ls_sweep.run(build, rows, [LS], sources=("kpex",))
    return build, out


def _res(out, mv):
    return next(r for r in out["sources"]["kpex"]["results"] if r["vddl_mv"] == mv)


@pytest.mark.slow
def test_run_writes_json(ran):
    build, out = ran
    saved = json.loads((build / "shifters" / "indep.json").read_text())
    assert saved["pass"] == out["pass"] == (out["faults"] == [])
    assert [r["vddl_mv"] for r in saved["sources"]["kpex"]["results"]] == [200, 250, 300, 400]
    for mv in (200, 250, 300, 400):
        assert (build / "shifters" / "indep" / "kpex" / LS / f"{mv}mV" / "indep.raw").is_file()
    assert "| LS_DIODE_X1 | 300 | works |" in "\n".join(ls_sweep.report_lines(out))


@pytest.mark.slow
def test_real_030_works(ran):
    r = _res(ran[1], 300)
    assert r["works"] == 1 and r["faults"] == [], r["faults"]
    assert 0 < r["tplh_ns"] < 500 and 0 < r["tphl_ns"] < 500
    assert 0 < r["e_ls_fj"] < r["e_total_fj"] and r["pstat_nw"] > 0
    d = r["detail"]   # steady state: the last two periodic cycles agree
    assert d["tplh_cycles_ns"][-1] == pytest.approx(d["tplh_cycles_ns"][-2], rel=1e-3)
    assert d["e_ls_cycles_fj"][-1] == pytest.approx(d["e_ls_cycles_fj"][-2], rel=1e-3)


@pytest.mark.slow
def test_real_020_fails(ran):
    r = _res(ran[1], 200)
    assert r["works"] == 0 and r["tplh_ns"] is None and r["e_ls_fj"] is None and r["pstat_nw"] is None
    assert r["detail"]["pstat_a0_nw"] > 0 and r["detail"]["pstat_a1_nw"] > 0
    assert any("after the first rising edge after the A=0 hold" in f for f in r["faults"]), r["faults"]


def _wrapped(tmp_path, name, body):
    """A build folder whose kpex/ holds INV_X1 and a subckt `name` (the shifter's pins) around the
    extracted shifter."""
    build = _kpex_copy(tmp_path / "build", [LS, "INV_X1"])
    net = spice.read_subckt(kpex_path(build, LS), LS)
    kpex_path(build, name).parent.mkdir()
    kpex_path(build, name).write_text("\n".join([
        f".include {net.path}", f".subckt {name} VSS VddH A Y VddL", body(net), ".ends", ""]))
    return build


@pytest.mark.slow
def test_swapped_sense_fails(tmp_path):
    build = _wrapped(tmp_path, "LS_INVERTED", lambda n: "\n".join([
        n.instance("S", {"A": "A", "Y": "n", "VddL": "VddL", "VddH": "VddH", "VSS": "VSS"}),
        "XP Y n VddH VddH sg13_lv_pmos w=1.12u l=0.13u",
        "XN Y n VSS VSS sg13_lv_nmos w=0.74u l=0.13u"]))
    r = ls_sweep.simulate("LS_INVERTED", 0.30, tmp_path / "run", build)
    assert r["works"] == 0 and r["faults"][0].startswith("wrong sense"), r["faults"]


@pytest.mark.slow
def test_stuck_output_fails(tmp_path):
    build = _wrapped(tmp_path, "LS_STUCK", lambda n: n.instance(
        "S", {"A": "VSS", "Y": "Y", "VddL": "VddL", "VddH": "VddH", "VSS": "VSS"}))
    r = ls_sweep.simulate("LS_STUCK", 0.30, tmp_path / "run", build)
    assert r["works"] == 0 and r["faults"][0].startswith("Y stuck at VSS"), r["faults"]
