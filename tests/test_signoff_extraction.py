"""The extraction gate (signoff.netcmp, tolerances in tech/extraction.yaml) and the second path
(signoff.kpex, klayout-pex 2.5D).

Every tolerance just inside and just past on each side, each term alone (the other limits opened in
a spec of the test's own); a coupling lost from a real Magic netlist; a circuit that differs;
resistors claimed but missing; empty, truncated and missing netlists; a garbled spec; nets that
connectivity cannot tell apart, in both orders. The build's own verdicts: every cell with devices
and every kit cell of the comparison passed."""
from __future__ import annotations

import json
import re
import shutil
from pathlib import Path

import pytest

from itera_guard import ROOT
from itera_guard.signoff import kpex, netcmp
from itera_guard.signoff.pex import PexError, cdl_pins

BUILD = ROOT / "build"
CELLS = ("INV_X1", "XOR2_X1", "FA_X1", "LS_DIODE_X1", "LS_DIODE_NOTD_X1")
OPEN = {"total_rel": 100.0, "total_abs_ff": 0.0, "pair_rel": 100.0, "pair_abs_ff": 0.0, "pair_floor_ff": 0.05}
CLAIM = "* itera_guard extraction: engine={e} couplings=all resistance=none\n"

# a small circuit: an inverter (A -> Y) and a device whose drain is the internal net `n`, and a
# second internal net `m` (a series node of a stack) that carries only a tiny capacitance
DEVICES = [("Y", "A", "VSS", "VSS", "sg13_lv_nmos", "0.74u"), ("Y", "A", "VDD", "VDD", "sg13_lv_pmos", "1.12u"),
           ("{n}", "Y", "{m}", "VSS", "sg13_lv_nmos", "0.5u"), ("{m}", "A", "VSS", "VSS", "sg13_lv_nmos", "0.5u")]
BASE = {("A", "Y"): 0.3, ("A", "VSS"): 0.7, ("Y", "VSS"): 0.5, ("{n}", "Y"): 0.2, ("{n}", "VSS"): 0.4,
        ("{m}", "VSS"): 0.005, ("VDD", "VSS"): 0.3}


def write(path: Path, caps: dict, names=("n1", "m1"), engine="magic-c", order=1) -> Path:
    n, m = names
    lines = [CLAIM.format(e=engine).rstrip(), ".subckt C A Y VDD VSS"]
    for i, (d, g, s, b, model, w) in enumerate(DEVICES[::order]):
        lines.append(f"X{i} {d.format(n=n, m=m)} {g} {s.format(n=n, m=m)} {b} {model} w={w} l=0.13u")
    for i, ((a, b), v) in enumerate(caps.items()):
        if v is not None:
            lines.append(f"C{i} {a.format(n=n, m=m)} {b.format(n=n, m=m)} {v:.9f}f")
    path.write_text("\n".join(lines + [".ends", ""]))
    return path


def gate(tmp_path, test_caps, spec, ref_caps=BASE):
    ref = write(tmp_path / "ref.spice", ref_caps)
    test = write(tmp_path / "test.spice", test_caps, names=("kn_7", "kn_3"), engine="kpex-2.5d", order=-1)
    return netcmp.compare(ref, test, "C", spec)


def test_same_circuit_passes_and_pairs_by_connectivity(tmp_path):
    r = gate(tmp_path, BASE, netcmp.load_spec())
    assert r["pass"], r["faults"]
    pairs = {n["net"]: n["test_net"] for n in r["nets"]}
    assert pairs["n1"] == "kn_7" and pairs["m1"] == "kn_3" and pairs["A"] == "A"


# ---------------------------------------------------------------- each tolerance, each side

@pytest.mark.parametrize("total,ok", [(0.551, True), (0.549, False), (1.449, True), (1.451, False)])
def test_total_rel(tmp_path, total, ok):
    """Net A: 1.0 fF in the reference (A-Y 0.3 + A-VSS 0.7); its ground part moved."""
    spec = dict(OPEN, total_rel=0.45, total_abs_ff=0.01)
    r = gate(tmp_path, {**BASE, ("A", "VSS"): total - 0.3}, spec)
    assert r["pass"] is ok, r["faults"]
    if not ok:
        assert len(r["faults"]) == 1 and "net A " in r["faults"][0]


@pytest.mark.parametrize("total,ok", [(0.0149, True), (0.0151, False)])
def test_total_abs_small_net(tmp_path, total, ok):
    """Net m1: 0.005 fF in the reference; the absolute limit decides (45 % of it is 0.00225 fF)."""
    spec = dict(OPEN, total_rel=0.45, total_abs_ff=0.01)
    r = gate(tmp_path, {**BASE, ("{m}", "VSS"): total}, spec)
    assert r["pass"] is ok, r["faults"]
    if not ok:
        assert len(r["faults"]) == 1 and "net m1 " in r["faults"][0]


@pytest.mark.parametrize("ref,ok", [(0.0201, False), (0.0199, True)])
def test_total_abs_downward(tmp_path, ref, ok):
    """Net m1 at `ref` fF in the reference and 0.01 fF in the test (the test below the reference):
    0.01 fF apart is the limit (45 % of 0.02 fF is 0.009 fF)."""
    spec = dict(OPEN, total_rel=0.45, total_abs_ff=0.01)
    r = gate(tmp_path, {**BASE, ("{m}", "VSS"): 0.01}, spec, ref_caps={**BASE, ("{m}", "VSS"): ref})
    assert r["pass"] is ok, r["faults"]


@pytest.mark.parametrize("value,ok", [(0.151, True), (0.149, False), (0.599, True), (0.601, False)])
def test_pair_rel(tmp_path, value, ok):
    """Coupling A-Y: 0.3 fF in the reference; 50 % of the larger value."""
    spec = dict(OPEN, pair_rel=0.5)
    r = gate(tmp_path, {**BASE, ("A", "Y"): value}, spec)
    assert r["pass"] is ok, r["faults"]
    if not ok:
        assert len(r["faults"]) == 1 and "coupling A-Y" in r["faults"][0]


@pytest.mark.parametrize("value,ok", [(0.3049, True), (0.3051, False), (0.2951, True), (0.2949, False)])
def test_pair_abs(tmp_path, value, ok):
    spec = dict(OPEN, pair_rel=0.0, pair_abs_ff=0.005)
    r = gate(tmp_path, {**BASE, ("A", "Y"): value}, spec)
    assert r["pass"] is ok, r["faults"]


@pytest.mark.parametrize("side", ["ref", "test"])
@pytest.mark.parametrize("value,ok", [(0.049, True), (0.051, False)])
def test_pair_floor_missing_coupling(tmp_path, side, value, ok):
    """A coupling Y-m1 present on one side only: below the floor it is not compared, at or above it
    is missing on the other side."""
    extra = {**BASE, ("Y", "{m}"): value}
    r = (gate(tmp_path, extra, OPEN) if side == "test" else gate(tmp_path, BASE, OPEN, ref_caps=extra))
    assert r["pass"] is ok, r["faults"]
    if not ok:
        assert len(r["faults"]) == 1 and "coupling Y-m1" in r["faults"][0] and "missing in" in r["faults"][0]


def test_a_circuit_that_differs_fails(tmp_path):
    ref = write(tmp_path / "ref.spice", BASE)
    test = write(tmp_path / "test.spice", BASE, names=("kn_7", "kn_3"))
    test.write_text(test.read_text().replace("w=0.5u", "w=0.52u", 1))
    r = netcmp.compare(ref, test, "C", netcmp.load_spec())
    assert not r["pass"] and "do not hold the same circuit" in r["faults"][0]
    test.write_text(ref.read_text().replace(".subckt C A Y VDD VSS", ".subckt C A Y VDD VSS B"))
    r = netcmp.compare(ref, test, "C", netcmp.load_spec())
    assert not r["pass"] and any("pins differ" in f for f in r["faults"])


@pytest.mark.parametrize("order", [1, -1])
def test_nets_connectivity_cannot_tell_apart(tmp_path, order):
    """Two internal nets in the same place of the circuit (two drains of identical devices): paired so
    that their totals agree best, whichever the test netlist names first."""
    dev = ".subckt C A Y VDD VSS\nX0 p A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\nX1 q A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n"
    ref = tmp_path / "ref.spice"
    ref.write_text(CLAIM.format(e="magic-c") + dev + "C0 p VSS 1.0f\nC1 q VSS 0.5f\n.ends\n")
    vals = [("u", 0.52), ("v", 0.98)][::order]
    test = tmp_path / "test.spice"
    test.write_text(CLAIM.format(e="kpex-2.5d") + dev.replace(" p ", " u ").replace(" q ", " v ")
                    + "".join(f"C{i} {n} VSS {v}f\n" for i, (n, v) in enumerate(vals)) + ".ends\n")
    r = netcmp.compare(ref, test, "C", netcmp.load_spec())
    pairs = {n["net"]: n["test_net"] for n in r["nets"]}
    assert (pairs["p"], pairs["q"]) == ("v", "u") and r["pass"] and r["ties"], r


# ---------------------------------------------------------------- real netlists, planted faults

def _built(cell):
    a, b = BUILD / "pex" / cell / f"{cell}.pex.spice", kpex.kpex_path(BUILD, cell)
    for f in (a, b):
        if not f.is_file():
            pytest.fail(f"{f} missing: run `make lib` (the signoff stage) first")
    return a, b


def test_the_build_passed_the_gate_on_every_cell():
    v = json.loads((BUILD / "signoff" / "verdicts.json").read_text())
    assert sorted(v["extraction"]) == sorted(CELLS)
    for c in CELLS:
        g = v["extraction"][c]
        assert g["pass"] and g["nets"] > 2 and g["pairs"] > 3, (c, g)
        assert v["pex"][c]["claim"] == {"engine": "magic-c", "couplings": "all", "resistance": "none"}
        assert v["kpex"][c]["claim"]["engine"] == "kpex-2.5d"
    from itera_guard.char.kit_compare import PAIRS
    want = sorted({c for p in PAIRS for c in p.kit_cells()})
    kit = sorted((BUILD / "kit" / "extraction").glob("*.json"))
    assert [f.stem for f in kit] == want
    assert all(json.loads(f.read_text())["pass"] for f in kit), [f.name for f in kit]


def test_one_internal_coupling_removed_fails(tmp_path):
    ref, test = _built("LS_DIODE_X1")
    n = netcmp.read(ref, "LS_DIODE_X1")
    k = max((k for k in n.caps if all(x.startswith("a_") for x in k)), key=lambda k: n.caps[k])
    a, b = sorted(k)
    lines = ref.read_text().splitlines()
    lines = [ln for ln in lines if not (ln.startswith("C") and set(ln.split()[1:3]) == {a, b})]
    cut = tmp_path / "LS_DIODE_X1.pex.spice"
    cut.write_text("\n".join(lines) + "\n")
    assert netcmp.compare(ref, test, "LS_DIODE_X1")["pass"]
    r = netcmp.compare(cut, test, "LS_DIODE_X1")
    assert not r["pass"] and any(f"coupling {a}-{b}" in f and "missing in LS_DIODE_X1.pex.spice" in f
                                 for f in r["faults"]), r["faults"]


def test_resistors_claimed_but_missing_fail(tmp_path):
    ref, test = _built("XOR2_X1")
    f = tmp_path / "XOR2_X1.kpex.spice"
    f.write_text(test.read_text().replace("resistance=none", "resistance=extracted", 1))
    r = netcmp.compare(ref, f, "XOR2_X1")
    assert not r["pass"] and "claims resistance=extracted but holds no resistor" in r["faults"][0]
    assert str(f) in r["faults"][0]


@pytest.mark.parametrize("damage", ["missing", "empty", "truncated", "garbled"])
def test_unreadable_netlist_fails_with_its_name(tmp_path, damage):
    ref, test = _built("XOR2_X1")
    f = tmp_path / "XOR2_X1.kpex.spice"
    text = test.read_text()
    if damage == "empty":
        f.write_text("")
    elif damage == "truncated":
        f.write_text(text[: text.index(".ENDS")])
    elif damage == "garbled":
        garbled = re.sub(r"^C(\w*) ", r"Q\1 ", text, count=1, flags=re.M)   # a capacitor line no reader knows
        assert garbled != text
        f.write_text(garbled)
    r = netcmp.compare(ref, f, "XOR2_X1")
    assert not r["pass"] and any(str(f) in x for x in r["faults"]), r["faults"]


@pytest.mark.parametrize("text,msg", [
    (None, "extraction tolerance spec not found"),
    ("tolerance: [\n", "not valid YAML"),
    ("other: 1\n", "no 'tolerance' mapping"),
    ("tolerance:\n  total_rel: {value: 0.4}\n", "total_rel needs a value and a reason"),
])
def test_bad_spec_is_named(tmp_path, text, msg):
    f = tmp_path / "extraction.yaml"
    if text is not None:
        f.write_text(text)
    with pytest.raises(netcmp.NetcmpError, match=msg) as e:
        netcmp.load_spec(f)
    assert str(f) in str(e.value)


def test_spec_values_are_the_files():
    s = netcmp.load_spec()
    assert s == {"total_rel": 0.45, "total_abs_ff": 0.01, "pair_rel": 0.5, "pair_abs_ff": 0.005,
                 "pair_floor_ff": 0.05}


# ---------------------------------------------------------------- the second path itself

def test_kpex_runs_and_states_what_it_holds(kit, real_gds, tmp_path):
    cdl = ROOT / "cells" / "INV_X1" / "INV_X1.cdl"
    r = kpex.extract_kpex(real_gds / "INV_X1.gds", "INV_X1", tmp_path / "k", cdl,
                          expected_pins=cdl_pins(cdl, "INV_X1"))
    text = r.path.read_text()
    assert text.splitlines()[0] == "* itera_guard extraction: engine=kpex-2.5d couplings=all resistance=none"
    assert "$" not in "".join(ln for ln in text.splitlines() if not ln.startswith("*"))
    assert r.counts["X"] == 2 and r.counts["C"] > 0 and r.counts["R"] == 0


def test_kpex_missing_is_named(kit, real_gds, tmp_path, monkeypatch):
    monkeypatch.setenv("KPEX", str(tmp_path / "nokpex"))
    with pytest.raises(PexError, match=r"nokpex: klayout-pex is not installed"):
        kpex.extract_kpex(real_gds / "INV_X1.gds", "INV_X1", tmp_path / "k", ROOT / "cells/INV_X1/INV_X1.cdl")
    shutil.rmtree(tmp_path / "k", ignore_errors=True)


def test_pairing_that_does_not_settle_is_a_fault(tmp_path, monkeypatch):
    """A refinement cut short (one round for a circuit that needs more) is a fault, never a pass."""
    monkeypatch.setattr(netcmp, "ROUNDS", 1)
    r = gate(tmp_path, BASE, netcmp.load_spec())
    assert not r["pass"] and "did not settle in 1 rounds" in r["faults"][0], r["faults"]


def test_kpex_internal_nets_numbered_in_one_order(tmp_path):
    """kpex numbers the same internal nets differently from run to run: the same circuit under two
    numberings gives one text; a changed connection gives another."""
    from itera_guard.signoff.kpex import canonical_nets
    body = (".subckt C A Y VDD VSS\nXk0 kn_{p} A VDD VDD sg13_lv_pmos w=1e-06 l=1.3e-07\n"
            "Xk1 kn_{p} A VSS VSS sg13_lv_nmos w=5e-07 l=1.3e-07\nXk2 Y kn_{p} VDD VDD sg13_lv_pmos w=1e-06 l=1.3e-07\n"
            "Xk3 Y kn_{p} kn_{q} VSS sg13_lv_nmos w=5e-07 l=1.3e-07\nXk4 kn_{q} A VSS VSS sg13_lv_nmos w=5e-07 l=1.3e-07\n"
            "C0 kn_{p} Y 2e-16\nC1 kn_{q} VSS 1e-16\n.ends\n")
    texts = []
    for p, q in ((3, 5), (5, 3)):
        f = tmp_path / f"n{p}.spice"
        f.write_text(body.format(p=p, q=q))
        texts.append(canonical_nets(f.read_text(), f, "C"))
    assert texts[0] == texts[1] and "kn_3" not in texts[0] and "kn_5" not in texts[0]
    f = tmp_path / "other.spice"
    f.write_text(body.format(p=3, q=5).replace("Xk4 kn_5 A VSS", "Xk4 kn_5 Y VSS"))
    assert canonical_nets(f.read_text(), f, "C") != texts[0]
