"""The shifters' conversion gate on their Magic RC-extracted netlists (shifters/accept.py, bench.py).

Just inside: every acceptance point of LS_DIODE_X1 (tt 0.40 V, tt at the claimed floor, ss 0.40 V hot
and cold; 1 MHz; the first edges after a 10 us hold in each state) converts in the right sense.
Just past: one grid step (50 mV) below the claimed floor fails; a shifter whose output is inverted
(swapped sense) and one whose output is stuck fail. The bench's delays and energy agree with an
independent deck (a plain PULSE source, .meas straight on Y, a separately supplied load)."""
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
    assert {k: accept.CORNERS[k] for k in ("tt", "ss", "ss_cold")} == {
        "tt": ("mos_tt", 1.20, 25.0), "ss": ("mos_ss", 1.08, 125.0), "ss_cold": ("mos_ss", 1.20, 25.0)}
    assert {c for c, v in accept.GOALS if v == 0.25} == {"tt", "ff", "ss_cold", "sf", "fs"}
    assert ("tt", 0.10) in accept.GOALS
    assert accept.points("LS_DIODE_NOTD_X1") == []


@pytest.mark.parametrize("name, corner, vddl", accept.points(LS))
def test_acceptance_point_converts(net, tmp_path, name, corner, vddl):
    r = accept.run_point(net, corner, vddl, tmp_path)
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
    inv = spice.cdl_to_spice(ROOT / "cells" / "INV_X1" / "INV_X1.cdl", tmp_path / "inv.spice")
    f = tmp_path / "wrap.spice"
    f.write_text(f".include {PEX}\n.include {inv}\n.subckt LS_WRAP A Y VddL VddH VSS\n{body}\n.ends\n")
    return spice.read_subckt(f, "LS_WRAP")


def test_swapped_sense_is_caught(net, tmp_path):
    pins = " ".join({"A": "A", "Y": "yi", "VddL": "VddL", "VddH": "VddH", "VSS": "VSS"}[p] for p in net.pins)
    w = _wrapped(tmp_path, f"Xls {pins} {LS}\nXinv yi Y VddH VSS INV_X1")
    r = bench.convert(w, tmp_path / "run")
    assert not r.converts and "swapped sense" in r.faults[0], r.faults


def test_stuck_output_is_caught(net, tmp_path):
    pins = " ".join({"A": "A", "Y": "yi", "VddL": "VddL", "VddH": "VddH", "VSS": "VSS"}[p] for p in net.pins)
    w = _wrapped(tmp_path, f"Xls {pins} {LS}\nRstuck Y VSS 1")
    r = bench.convert(w, tmp_path / "run")
    assert not r.converts
    assert any("stuck low" in f for f in r.faults) and "swapped" not in r.faults[0], r.faults


def _independent(net, tmp_path, vddl=0.4, vddh=1.2) -> dict:
    """A deck of its own: A held low for 10 us (static VddH power over its last 2 us), then a PULSE
    (1 MHz, 1 ns edges); delays measured straight on Y at the third edges, VddH charge over the third
    period; the load on a supply of its own."""
    load = spice.cdl_to_spice(ROOT / "cells" / "INV_X1" / "INV_X1.cdl", tmp_path / "ld.spice")
    conn = {"A": "a", "Y": "y", "VddL": "vl", "VddH": "vh", "VSS": "0"}
    deck = [f"* independent check of {LS}", spice.model_line("mos_tt"), f".include {net.path}",
            f".include {load}", ".temp 25", f"VH vh 0 {vddh}", f"VHL vhl 0 {vddh}", f"VL vl 0 {vddl}",
            f"VA a 0 PULSE(0 {vddl} 10u 1n 1n 0.499u 1u)",
            "X1 " + " ".join(conn[p] for p in net.pins) + f" {LS}", "X2 y yb vhl 0 INV_X1",
            ".tran 0.25n 14u",
            f".meas tran tr TRIG v(a) VAL={vddl / 2} RISE=3 TARG v(y) VAL={vddh / 2} RISE=3",
            f".meas tran tf TRIG v(a) VAL={vddl / 2} FALL=3 TARG v(y) VAL={vddh / 2} FALL=3",
            ".meas tran q INTEG i(VH) FROM=11.75u TO=12.75u",
            ".meas tran ist AVG i(VH) FROM=8u TO=9.99u", ".end", ""]
    log = spice.run("\n".join(deck), tmp_path / "indep", "indep")
    val = {k: float(re.search(rf"^\s*{k}\s*=\s*([-+0-9.eE]+)", log, re.M).group(1))
           for k in ("tr", "tf", "q", "ist")}
    return {"rise": val["tr"] * 1e9, "fall": val["tf"] * 1e9, "e_vddh": -val["q"] * vddh * 1e15 / 2,
            "static_a0_vddh": -val["ist"] * vddh * 1e9}


def test_bench_agrees_with_an_independent_deck(net, tmp_path):
    r = accept.run_point(net, "tt", 0.40, tmp_path / "bench")
    ind = _independent(net, tmp_path)
    assert r.delays["rise_periodic"] == pytest.approx(ind["rise"], rel=0.05)
    assert r.delays["fall_periodic"] == pytest.approx(ind["fall"], rel=0.05)
    assert r.energy["VddH"] == pytest.approx(ind["e_vddh"], rel=0.10)
    assert r.static["A=0"]["VddH"] == pytest.approx(ind["static_a0_vddh"], rel=0.25)
    # the two edges differ by more than the tolerance: a swapped edge would be seen
    assert abs(ind["rise"] - ind["fall"]) > 0.2 * min(ind["rise"], ind["fall"])


def test_verdict_and_report_of_the_build():
    v = json.loads((ROOT / "build" / "shifters" / "verdict.json").read_text())
    assert v["pass"] is True
    x, notd = v["cells"][LS], v["cells"]["LS_DIODE_NOTD_X1"]
    assert x["floor_tt"] == pytest.approx(accept.claims(LS)["vddl_min_tt"])
    assert notd["floor_tt"] is None or notd["floor_tt"] > x["floor_tt"]   # the top diodes pay off
    rep = (ROOT / "build" / "reports" / "shifters.md").read_text()
    assert f"| {LS} | {x['floor_tt']:.2f} V |" in rep


def test_a_claim_below_the_measured_floor_fails(net, tmp_path, monkeypatch):
    claim = accept.claims(LS)["vddl_min_tt"]
    monkeypatch.setattr(accept, "FLOOR_GRID", (0.40, round(claim, 2), round(claim - 0.05, 2)))
    monkeypatch.setattr(accept, "claims", lambda c: {"accept": True, "vddl_min_tt": round(claim - 0.05, 2)})
    monkeypatch.setattr(accept, "points", lambda c: [])
    out = accept.accept_cell(LS, PEX, tmp_path)
    assert out["floor_tt"] == pytest.approx(claim) and not out["pass"] and "claims" in out["claim_fault"]
