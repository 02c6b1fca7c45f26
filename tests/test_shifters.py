"""The shifters' conversion gate on their extracted netlists (Magic C-only, every coupling, no R;
shifters/accept.py, bench.py).

Just inside: every acceptance point of LS_DIODE_X1 (tt 0.40 V, tt at the claimed floor, ss 0.40 V hot
and cold; 1 MHz; the first edges after a 10 us hold in each state) converts in the right sense, but
those GAPS.md lists as not met (a miss of the cell's target, kept as a case): each of those must not
convert, and GAPS.md lists exactly the build's misses.
Just past: one grid step (50 mV) below the claimed floor fails; a shifter whose output is inverted
(swapped sense) and one whose output is stuck fail; a claim below the sweep's lowest working VddL fails.
The sweep itself: tests/test_shifters_sweep.py; its independent re-simulation: test_shifters_indep.py."""
from __future__ import annotations

import json
import re

import pytest

from itera_guard import ROOT
from itera_guard.char import spice
from itera_guard.shifters import accept, bench

pytestmark = pytest.mark.slow
LS = "LS_DIODE_X1"
PEX = ROOT / "build" / "pex" / LS / f"{LS}.pex.spice"


@pytest.fixture(scope="module")
def net():
    if not PEX.is_file():
        pytest.fail(f"{PEX} missing: run `make lib` first")
    return spice.read_subckt(PEX, LS)


def test_claims_are_the_gate():
    c = accept.claims(LS)
    assert c["accept"] and c["vddl_min_tt"] <= 0.40
    names = [p[0] for p in accept.points(LS)]
    assert names == ["tt_0.40", f"tt_claim_{c['vddl_min_tt']:.2f}", "ss_0.40", "ss_cold_0.40"]
    assert accept.CORNERS == {
        "tt": ("mos_tt", 1.20, 25.0), "ss": ("mos_ss", 1.08, 125.0), "ss_cold": ("mos_ss", 1.20, 25.0)}
    assert accept.points("LS_DIODE_NOTD_X1") == []


def gaps_rows() -> list[str]:
    return [ln for ln in (ROOT / "GAPS.md").read_text().splitlines() if ln.startswith("| ")]


def listed(name: str) -> bool:
    rows = [ln for ln in gaps_rows() if accept.miss_label(LS, name) in ln]
    assert len(rows) <= 1, rows
    return bool(rows)


@pytest.mark.parametrize("name, corner, vddl", accept.points(LS))
def test_acceptance_point_converts(net, tmp_path, name, corner, vddl):
    r = accept.run_point(net, corner, vddl, tmp_path)
    if listed(name):
        assert not r.converts, f"{name} converts: GAPS.md still lists it as a miss"
        return
    assert r.converts, r.faults
    assert set(r.delays) == {"rise_hold", "fall_hold", "rise_periodic", "fall_periodic"}
    assert all(0 < v < 500 for v in r.delays.values()), r.delays
    assert r.energy["total"] > 0 and r.energy["VddH"] > r.energy["VddL"] > 0


def test_one_step_below_the_claim_fails(net, tmp_path):
    claim = accept.claims(LS)["vddl_min_tt"]
    r = accept.run_point(net, "tt", round(claim - 0.05, 2), tmp_path)
    assert not r.converts
    assert any("expected" in f or "crossing" in f for f in r.faults), r.faults


def _wrapped(tmp_path, body: str) -> spice.CellNetlist:
    """A subckt LS_WRAP (pins as the shifter's) holding the extracted shifter and `body`."""
    inv = ROOT / "build" / "pex" / "INV_X1" / "INV_X1.pex.spice"
    f = tmp_path / "wrap.spice"
    f.write_text(f".include {PEX}\n.include {inv}\n.subckt LS_WRAP A Y VddL VddH VSS\n{body}\n.ends\n")
    return spice.read_subckt(f, "LS_WRAP")


def test_swapped_sense_is_caught(net, tmp_path):
    pins = " ".join({"A": "A", "Y": "yi", "VddL": "VddL", "VddH": "VddH", "VSS": "VSS"}[p] for p in net.pins)
    inv = spice.read_subckt(ROOT / "build" / "pex" / "INV_X1" / "INV_X1.pex.spice", "INV_X1")
    w = _wrapped(tmp_path, f"Xls {pins} {LS}\n" + inv.instance("inv", {"A": "yi", "Y": "Y", "VDD": "VddH",
                                                                        "VSS": "VSS"}))
    r = bench.convert(w, tmp_path / "run")
    assert not r.converts and "swapped sense" in r.faults[0], r.faults


def test_stuck_output_is_caught(net, tmp_path):
    pins = " ".join({"A": "A", "Y": "yi", "VddL": "VddL", "VddH": "VddH", "VSS": "VSS"}[p] for p in net.pins)
    w = _wrapped(tmp_path, f"Xls {pins} {LS}\nRstuck Y VSS 1")
    r = bench.convert(w, tmp_path / "run")
    assert not r.converts
    assert any("stuck low" in f for f in r.faults) and "swapped" not in r.faults[0], r.faults


def test_verdict_of_the_build():
    """The build's acceptance: no claim fault; GAPS.md lists exactly the points that do not convert."""
    v = json.loads((ROOT / "build" / "shifters" / "verdict.json").read_text())
    assert not any(x.get("claim_fault") for x in v["cells"].values())
    assert v["cells"]["LS_DIODE_NOTD_X1"]["points"] == {}
    assert set(v["cells"][LS]["points"]) == {p[0] for p in accept.points(LS)}
    misses = accept.misses(v)
    assert v["pass"] == (not misses)
    for name in v["cells"][LS]["points"]:
        assert listed(name) == (accept.miss_label(LS, name) in misses), name


def test_misses_list_each_point_that_does_not_convert():
    """One point fails while the others convert: exactly that point is a miss (and in both orders of
    two cells)."""
    pt = lambda ok: {"converts": ok}   # noqa: E731
    v = {"cells": {"B": {"points": {"p1": pt(True), "p2": pt(False)}}, "A": {"points": {"q": pt(True)}}}}
    assert accept.misses(v) == [accept.miss_label("B", "p2")]
    v["cells"]["A"]["points"]["q"] = pt(False)
    assert accept.misses(v) == [accept.miss_label("A", "q"), accept.miss_label("B", "p2")]
    v["cells"]["B"]["points"]["p2"] = pt(True)
    assert accept.misses(v) == [accept.miss_label("A", "q")]


def _rows(floor_mv):
    return [dict(cell=LS, corner="tt", vddl_mv=mv, works=int(mv >= floor_mv)) for mv in range(50, 601, 50)]


def test_a_claim_below_the_sweep_floor_fails():
    claim = round(accept.claims(LS)["vddl_min_tt"] * 1000)
    assert accept.claim_fault(LS, _rows(claim)) is None
    assert accept.claim_fault(LS, _rows(claim - 50)) is None       # a conservative claim stands
    f = accept.claim_fault(LS, _rows(claim + 50))
    assert f and "claims" in f and f"{claim + 50} mV" in f
    assert "None" in accept.claim_fault(LS, _rows(10_000))


def test_report_gives_no_delay_for_a_point_that_does_not_convert():
    pt = {"converts": False, "delays_ns": {"rise_hold": 75.2, "rise_periodic": -5.0}, "energy_fJ": {}}
    ok = {"converts": True, "delays_ns": {"rise_hold": 20.3, "rise_periodic": 19.7, "fall_hold": 134.0,
                                           "fall_periodic": 122.1}, "energy_fJ": {"total": 33.4}}
    L = accept.report_lines({"cells": {LS: {"points": {"a": pt, "b": ok}}}})
    assert f"| {LS} | a | NO | - / - | - / - | - |" in L
    assert f"| {LS} | b | yes | 20.3 / 19.7 | 134.0 / 122.1 | 33.4 |" in L
