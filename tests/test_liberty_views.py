"""Item 2 and 4: the committed Liberty is complete and readable, and OpenSTA links a netlist of
INV_X1 against it (unknown cells refused) and reports the arc the tables give.
Issue 6: XOR2_X1 and FA_X1 with every input-to-output arc, non-unate (and multi-state) arcs split
by `when`/`sdf_cond`, leakage per state; OpenSTA times the conditional arcs under case analysis;
max_capacitance / max_transition never past the characterised range."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pytest

from itera_guard import ROOT
from itera_guard.char import nldm
from itera_guard.verify import resim, sta
from itera_guard.char.logic import load_cell, parse_when
from itera_guard.template import load as load_template
from itera_guard.views.liberty import cell_width, lookup, read_liberty

LIB = ROOT / "lib" / "ig13_typ_1p20V_25C.lib"
CASES = Path(__file__).parent / "cases"


def test_library_header():
    text = LIB.read_text()
    for line in ("library (ig13_typ_1p20V_25C) {", 'time_unit : "1ns";', 'voltage_unit : "1V";',
                 'current_unit : "1uA";', 'leakage_power_unit : "1pW";', "capacitive_load_unit (1, pf);",
                 "nom_voltage : 1.2;", "nom_temperature : 25;", "voltage_map (VDD, 1.2);",
                 "voltage_map (VSS, 0);", "operating_conditions (ig13_typ_1p20V_25C) {",
                 "slew_lower_threshold_pct_rise : 20;", "slew_upper_threshold_pct_fall : 80;",
                 "input_threshold_pct_rise : 50;", "output_threshold_pct_fall : 50;"):
        assert line in text, line


def test_cells_pins_and_area():
    lib = read_liberty(LIB)
    assert sorted(lib) == ["FA_X1", "INV_X1", "TAP", "XOR2_X1"]
    h = load_template().height
    for name, c in lib.items():
        assert c["pg_pins"] == ["VDD", "VSS"], name
        w, _src = cell_width(name, ROOT / "build" / "gds")
        assert c["area"] == pytest.approx(w * h, abs=1e-6), name
    inv = lib["INV_X1"]
    assert inv["functions"] == {"Y": "!A"}
    assert inv["arcs"][("A", "Y")]["sense"] == "negative_unate"
    assert set(inv["leakage"]) == {"A", "!A"}
    assert inv["cell_leakage"] == pytest.approx(sum(inv["leakage"].values()) / 2, rel=1e-5)
    assert set(inv["pins"]["A"]) == {"capacitance", "rise_capacitance", "fall_capacitance", "max_transition"}
    assert inv["cond_arcs"] == {} and inv["outputs"] == {"Y": {"max_capacitance": nldm.LOADS[-1]}}
    for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
        tab = inv["arcs"][("A", "Y")][t]
        assert tab["values"].shape == (len(nldm.SLEWS), len(nldm.LOADS)), t
        assert list(tab["index_1"]) == list(nldm.SLEWS) and list(tab["index_2"]) == list(nldm.LOADS)
    for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        v = inv["arcs"][("A", "Y")][t]["values"]
        assert (v > 0).all() and (v[:, 1:] > v[:, :-1]).all(), f"{t} must grow with load"
    assert lib["TAP"]["pins"] == {} and lib["TAP"]["arcs"] == {}


def test_tap_is_physical_only():
    text = LIB.read_text()
    tap = text[text.index("cell (TAP)"):]
    for line in ("dont_use : true;", "dont_touch : true;", "is_filler_cell : true;", "pg_type : primary_power;"):
        assert line in tap


def _expect(slew, load):
    arc = read_liberty(LIB)["INV_X1"]["arcs"][("A", "Y")]
    return {"rise": lookup(arc["cell_rise"], slew, load), "fall": lookup(arc["cell_fall"], slew, load)}


@pytest.mark.parametrize("point", ((nldm.SLEWS[2], nldm.LOADS[2]), (0.3, 0.02)))
def test_opensta_reports_the_liberty_arc(tmp_path, point):
    s, l = point
    log = sta.run_sta(LIB, CASES / "sta_inv.v", "sta_inv", "a", "y", s, l, tmp_path)
    assert sta.judge(log, "INV_X1", _expect(s, l), str(tmp_path / "sta.log")) == []


def test_opensta_refuses_an_unknown_cell(tmp_path):
    s, l = nldm.SLEWS[2], nldm.LOADS[2]
    log = sta.run_sta(LIB, CASES / "sta_unknown.v", "sta_inv", "a", "y", s, l, tmp_path)
    faults = sta.judge(log, "INV_X1", _expect(s, l), str(tmp_path / "sta.log"))
    assert any("INV_X9" in f for f in faults) and any("no rise arc" in f for f in faults)


def test_opensta_catches_a_halved_delay(tmp_path):
    """The judge compares with the committed tables: a Liberty with cell_rise halved reports another
    delay than the committed one."""
    s, l = nldm.SLEWS[2], nldm.LOADS[2]
    bad = tmp_path / "halved.lib"
    text = LIB.read_text()
    v = text.index("values", text.index("cell_rise (", text.index("  cell (INV_X1) {")))
    j = text.index(");", v)
    halved = re.sub(r"[0-9.]+(e-?[0-9]+)?(?=[,\"])", lambda m: f"{float(m.group(0)) / 2:.6g}", text[v:j])
    bad.write_text(text[:v] + halved + text[j:])
    log = sta.run_sta(bad, CASES / "sta_inv.v", "sta_inv", "a", "y", s, l, tmp_path)
    faults = sta.judge(log, "INV_X1", _expect(s, l), "halved")
    assert len(faults) == 1 and "rise delay" in faults[0]


LOGIC = ("INV_X1", "XOR2_X1", "FA_X1")


@pytest.mark.parametrize("cell", LOGIC)
def test_every_input_to_every_output(cell):
    """Every pair (input, output) the function connects has its unconditional arc; a pair with
    several sensitising states has one conditional arc per state (when, sdf_cond), each with the
    sense of the function in that state; the unconditional arc holds the worst of them entry by
    entry and is non_unate exactly when the states disagree."""
    spec, c = load_cell(cell), read_liberty(LIB)[cell]
    assert c["functions"] == spec.outputs
    want_pairs = {(a.pin, a.out) for a in spec.arcs()}
    assert set(c["arcs"]) == want_pairs == {(p, o) for p in spec.inputs for o in spec.outputs}
    assert set(c["cond_arcs"]) == {(a.pin, a.out, a.when) for a in spec.arcs() if a.when}
    for pair in want_pairs:
        states = [a for a in spec.arcs() if (a.pin, a.out) == pair]
        default = c["arcs"][pair]
        senses = {a.sense for a in states}
        assert default["sense"] == (senses.pop() if len(senses) == 1 else "non_unate"), pair
        if len(states) == 1:
            continue
        for a in states:
            arc = c["cond_arcs"][(*pair, a.when)]
            assert arc["sense"] == a.sense and arc["sdf_cond"] == a.sdf_cond, a
            others = [i for i in spec.inputs if i != a.pin]
            assert parse_when(a.when, others) == parse_when(arc["sdf_cond"], others) == a.side
        for t in resim.TABLES:
            worst = np.max([c["cond_arcs"][(*pair, a.when)][t]["values"] for a in states], axis=0)
            assert np.allclose(default[t]["values"], worst, rtol=2e-6, atol=0), (pair, t)


def test_why_comments_before_conditional_arcs():
    text = LIB.read_text()
    assert ("/* A->Y is non-unate: split by its sensitising states (B = 0, 1) into conditional arcs, "
            "each unate; this unconditional arc holds the worst of them entry by entry. */") in text
    assert ("/* A->CO is positive_unate in each of its sensitising states (B,CI = 01, 10), but each "
            "state switches the output through other transistors (other delays): one conditional arc "
            "per state; this unconditional arc holds the worst of them entry by entry. */") in text


@pytest.mark.parametrize("cell", LOGIC)
def test_leakage_per_input_state(cell):
    spec, c = load_cell(cell), read_liberty(LIB)[cell]
    states = [parse_when(w, spec.inputs) for w in c["leakage"]]
    assert sorted(map(resim.state_key, states)) == sorted(map(resim.state_key, spec.vectors()))
    assert c["cell_leakage"] == pytest.approx(sum(c["leakage"].values()) / len(states), rel=1e-5)
    for p in spec.inputs:
        pin = c["pins"][p]
        assert pin["capacitance"] == pytest.approx((pin["rise_capacitance"] + pin["fall_capacitance"]) / 2,
                                                   rel=1e-5)


# ---------------------------------------------------------------- characterised range (item 4)

def _set_limit(text, cell, attr, pin, value):
    """The text with `attr` of pin `pin` of `cell` set to `value` (written as given)."""
    start = text.index(f"  cell ({cell}) {{")
    p = text.index(f"    pin ({pin}) {{", start)
    m = re.compile(rf"(\b{attr} : )([-0-9.eE]+);").search(text, p)
    return text[:m.start(2)] + value + text[m.end(2):]


def test_committed_limits_are_inside_the_range():
    assert resim.range_faults(LIB) == []


LIMITS = (("INV_X1", "Y", "max_capacitance"), ("XOR2_X1", "Y", "max_capacitance"), ("FA_X1", "S", "max_capacitance"),
          ("FA_X1", "CO", "max_capacitance"), ("INV_X1", "A", "max_transition"),
          ("XOR2_X1", "B", "max_transition"), ("FA_X1", "CI", "max_transition"))


@pytest.mark.parametrize("cell,pin,attr", LIMITS)
def test_pin_limit_at_and_past_the_characterised_range(cell, pin, attr, tmp_path):
    """max_capacitance at the largest characterised load (max_transition at the largest input
    transition) passes; just past it or just short of it (1e-5 relative), 10x and half fail, this pin
    alone named."""
    top = nldm.LOADS[-1] if attr == "max_capacitance" else nldm.SLEWS[-1]
    for value, ok in ((f"{top:.6g}", True), (f"{top * (1 + 1e-5):.7g}", False), (f"{top * 10:g}", False),
                      (f"{top * (1 - 1e-5):.7g}", False), (f"{top / 2:g}", False)):
        p = tmp_path / "x.lib"
        p.write_text(_set_limit(LIB.read_text(), cell, attr, pin, value))
        faults = resim.range_faults(p)
        assert (faults == []) == ok, (value, faults)
        assert ok or (len(faults) == 1 and f"{cell} pin {pin} {attr}" in faults[0]
                      and "the largest characterised" in faults[0])


def test_default_max_transition_past_the_range_fails(tmp_path):
    top = nldm.SLEWS[-1]
    for value, ok in ((f"{top:.6g}", True), (f"{top * (1 + 1e-5):.7g}", False), (f"{top * (1 - 1e-5):.7g}", False),
                      (f"{top / 2:g}", False)):
        p = tmp_path / "x.lib"
        p.write_text(re.sub(r"(default_max_transition : )([0-9.eE-]+);", rf"\g<1>{value};", LIB.read_text()))
        assert (resim.range_faults(p) == []) == ok, value
    p.write_text(re.sub(r"default_max_transition : [0-9.eE-]+;\n", "", LIB.read_text()))
    assert resim.range_faults(p) == [f"{p}: no default_max_transition"]


def test_missing_limit_is_a_fault(tmp_path):
    p = tmp_path / "x.lib"
    p.write_text(LIB.read_text().replace("max_capacitance : ", "min_capacitance : ", 1))
    assert any("has no max_capacitance" in f for f in resim.range_faults(p))


# ---------------------------------------------------------------- OpenSTA on the conditional arcs

STA_CASES = (  # (cell, instance input port, output port, case analysis, Liberty arc key)
    ("XOR2_X1", "a", "y", {"b": 1}, ("A", "Y", "B")),
    ("XOR2_X1", "a", "y", {"b": 0}, ("A", "Y", "!B")),
    ("XOR2_X1", "a", "y", {}, ("A", "Y")),
    ("FA_X1", "a", "s", {"b": 0, "ci": 1}, ("A", "S", "!B&CI")),
    ("FA_X1", "ci", "s", {}, ("CI", "S")),
    ("FA_X1", "a", "co", {"b": 1, "ci": 0}, ("A", "CO", "B&!CI")),
    ("FA_X1", "b", "co", {}, ("B", "CO")),
)


@pytest.mark.parametrize("cell,inp,out,case,key", STA_CASES)
def test_opensta_times_the_arc_of_the_state(tmp_path, cell, inp, out, case, key):
    """With the side inputs tied, OpenSTA takes the conditional arc whose `when` holds; untied, the
    unconditional (worst) arc. The reported delays are that arc's tables at the point."""
    s, l = nldm.SLEWS[2], nldm.LOADS[2]
    c = read_liberty(LIB)[cell]
    arc = c["cond_arcs"][key] if len(key) == 3 else c["arcs"][key]
    r, f = lookup(arc["cell_rise"], s, l), lookup(arc["cell_fall"], s, l)
    if arc["sense"] == "non_unate":      # each input edge reports its worse output edge
        expect = {"rise": r} if r >= f else {"fall": f}
    else:
        expect = {"rise": r, "fall": f}
    log = sta.run_sta(LIB, CASES / "sta_cells.v", "sta_cells", inp, out, s, l, tmp_path, case)
    assert sta.judge(log, cell, expect, str(tmp_path / "sta.log")) == []


def test_opensta_would_see_a_wrong_state(tmp_path):
    """The planted counterpart: B tied to 1 gives other delays than the !B arc (the judge fails)."""
    s, l = nldm.SLEWS[2], nldm.LOADS[2]
    arc = read_liberty(LIB)["XOR2_X1"]["cond_arcs"][("A", "Y", "!B")]
    expect = {"rise": lookup(arc["cell_rise"], s, l), "fall": lookup(arc["cell_fall"], s, l)}
    log = sta.run_sta(LIB, CASES / "sta_cells.v", "sta_cells", "a", "y", s, l, tmp_path, {"b": 1})
    assert sta.judge(log, "XOR2_X1", expect, "wrong state")


def test_area_without_its_layout_or_cell_yaml_is_refused(tmp_path):
    """No layout: the area is not taken from a table of widths, the missing file is named; a cell
    without cell.yaml has no known height (never read as one row)."""
    from itera_guard.views.liberty import LibertyError, cell_box, expected_height
    with pytest.raises(LibertyError, match=r"INV_X1.gds: layout missing"):
        cell_box("INV_X1", tmp_path)
    with pytest.raises(LibertyError, match=r"INV_X1: layout missing"):
        cell_box("INV_X1", None)
    with pytest.raises(LibertyError, match=r"NOPE_X1/cell.yaml: missing"):
        expected_height("NOPE_X1")


@pytest.mark.parametrize("which", ["cell_rise", "rise_transition"])
def test_range_top_is_the_least_end_over_the_tables(tmp_path, which):
    """INV_X1's tables into Y with unequal last loads (one table of the arc extended to 0.3 pF, the
    others at 0.15), the extended one first or second: the characterised range is what every table
    holds, 0.15 pF, so max_capacitance 0.15 passes and 0.3 fails (a max over the tables in place of
    the min would read it the other way round)."""
    text = LIB.read_text()
    a = text.index("cell (INV_X1)")
    t = text.index(f"{which} (delay_7x7)", a)
    old = '          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07, 0.15");'
    i = text.index(old, t)
    bad = text[:i] + old.replace("0.15\")", "0.3\")") + text[i + len(old):]
    p = tmp_path / "x.lib"
    p.write_text(bad)
    assert resim.range_faults(p) == []
    p.write_text(_set_limit(bad, "INV_X1", "max_capacitance", "Y", "0.3"))
    f = resim.range_faults(p)
    assert len(f) == 1 and "INV_X1 pin Y max_capacitance 0.3 pF is past the largest characterised load 0.15 pF" in f[0], f
