"""Item 5: the re-simulation check (itera_guard.verify.resim: .meas decks of its own, on the
generator's netlist build/pex within resim.TOL; its run on the second extraction build/kpex within
tech/extraction.yaml is the build's verify gate, tests/test_verify_liberty.py) re-simulates INV_X1 at
every point of its tables and judges every Liberty entry type of the committed lib; mutated Liberty
texts (planted faults) must fail.
Issue 6: XOR2_X1 A->Y and FA_X1 A->S, A->CO in every sensitising state, the other inputs set from
each arc's `when`, judged with the simulations of the build's verify stage
(build/verify/liberty_sims_magic.json: every arc at the corners, middle and capacitance point of the
tables); a wrong `when`, a halved delay, swapped rise/fall and min written for max must fail. Every
mutation edits only the cell under test."""
from __future__ import annotations

import re

import pytest

from itera_guard import ROOT
from itera_guard.char.logic import load_cell
from itera_guard.verify import gate, resim
from itera_guard.verify.netlists import netlist
from itera_guard.views.liberty import lookup, read_liberty
from liberty_edits import (TABLES, both_groups, cell_span, edit_values, in_cell, in_group, invert_condition,
                           leak_value, min_for_max, reverse_index, row_min_slew_at_max, scale_attr, set_entry,
                           swap_conditions, swap_leak_states, swap_names, worst_to_least)

LIB = ROOT / "lib" / "ig13_typ_1p20V_25C.lib"
BUILD = ROOT / "build"
CELL = "INV_X1"
pytestmark = pytest.mark.xdist_group("char_independent")  # one worker: the simulations run once


@pytest.fixture(scope="module")
def sims(kit, worker_dir):
    spec = load_cell(CELL)
    try:
        net = netlist(BUILD, CELL, "magic", [*spec.inputs, *spec.outputs, "VDD", "VSS"])
    except resim.SpiceError as e:
        pytest.fail(f"{e}: run `make lib` first")
    return resim.simulate_all(net, spec, worker_dir / "independent")

INV_MUTATIONS = {
    **{f"{t} halved": (lambda s, t=t: edit_values(s, t, lambda a: a / 2)) for t in TABLES},
    **{f"{t} doubled": (lambda s, t=t: edit_values(s, t, lambda a: a * 2)) for t in TABLES},
    **{f"{t} min for max": (lambda s, t=t: edit_values(s, t, min_for_max)) for t in TABLES},
    **{f"{t} values transposed": (lambda s, t=t: edit_values(s, t, lambda a: a.T.copy())) for t in TABLES},
    **{f"{t} index_1 order reversed": (lambda s, t=t: reverse_index(s, t, "index_1")) for t in TABLES},
    **{f"{t} index_2 order reversed": (lambda s, t=t: reverse_index(s, t, "index_2")) for t in TABLES},
    "cell_rise/cell_fall swapped": lambda s: swap_names(s, "cell_rise", "cell_fall"),
    "rise/fall_transition swapped": lambda s: swap_names(s, "rise_transition", "fall_transition"),
    "rise/fall_power swapped": lambda s: swap_names(s, "rise_power", "fall_power"),
    "positive_unate written": lambda s: s.replace("timing_sense : negative_unate", "timing_sense : positive_unate"),
    "rise_capacitance halved": lambda s: scale_attr(s, "rise_capacitance", 0.5),
    "fall_capacitance doubled": lambda s: scale_attr(s, "fall_capacitance", 2),
    "rise/fall_capacitance swapped": lambda s: s.replace("rise_capacitance :", "R_C :")
                                                .replace("fall_capacitance :", "rise_capacitance :")
                                                .replace("R_C :", "fall_capacitance :"),
    "leakage !A halved": lambda s: leak_value(s, "!A", 0.5),
    "leakage A doubled": lambda s: leak_value(s, "A", 2),
    "leakage states swapped": swap_leak_states,
    "cell_leakage_power halved": lambda s: scale_attr(s, "cell_leakage_power", 0.5),
    "cell_leakage_power = smallest state (min for mean)": lambda s: re.sub(
        r"(\bcell_leakage_power : )([-0-9.eE]+);",
        lambda m: m.group(1) + min(re.findall(r'when : "!?A";\n\s*value : ([-0-9.eE]+);', s), key=float) + ";",
        s, count=1),
    "capacitance (mean) halved": lambda s: scale_attr(s, "capacitance", 0.5),
}
MUTATIONS = {k: in_cell(CELL, f) for k, f in INV_MUTATIONS.items()}


def test_committed_liberty_agrees_with_independent_bench(sims):
    assert resim.judge(LIB, CELL, sims) == []


def test_independent_bench_agrees_closely(sims):
    """The two code paths agree far inside the limits (so the limits test the Liberty, not noise)."""
    arc = read_liberty(LIB)[CELL]["arcs"][("A", "Y")]
    for (s, l), sim in sims["arcs"][("A", "Y")][()].items():
        if (s, l) in sims["points"]:
            for t in TABLES:
                assert abs(lookup(arc[t], s, l) / sim[t] - 1) < 0.01, (t, s, l)


def assert_named(name: str, faults: list[str]) -> None:
    """The faults name what the mutation touched: its arc (A->Y, A->S ...) where the mutation's name
    gives one, else the attribute its name starts with (cell_fall, leakage, rise_capacitance ...)."""
    import re
    arcs = re.findall(r"\b[A-Z]+->[A-Z]+\b", name)
    word = arcs[0] if arcs else name.split()[0].split("/")[0]
    if word == "rise" and "/" in name.split()[0]:          # rise/fall_x swapped: the table's name
        word = "rise_" + name.split()[0].split("_", 1)[1]
    assert any(word in f for f in faults), (name, word, faults[:3])


@pytest.mark.parametrize("name", sorted(MUTATIONS))
def test_mutated_liberty_fails(name, sims, tmp_path):
    text = LIB.read_text()
    bad = MUTATIONS[name](text)
    assert bad != text, f"mutation '{name}' changed nothing"
    p = tmp_path / "mutated.lib"
    p.write_text(bad)
    faults = resim.judge(p, CELL, sims)
    assert faults, f"planted fault '{name}' passed the independent check"
    assert_named(name, faults)


@pytest.mark.parametrize("table", TABLES)
@pytest.mark.parametrize("side", (+1, -1))
def test_table_entry_at_the_limit(table, side, sims, tmp_path):
    """Just inside the limit passes, just past fails, at a re-simulated table point."""
    from itera_guard.char import nldm
    kind = resim.KIND[table]
    rel, ab = resim.TOL[kind]
    (s, l) = (1.0, 0.002)
    sim = sims["arcs"][("A", "Y")][()][(s, l)][table]
    lim = max(rel * abs(sim), ab)
    i, j = nldm.SLEWS.index(s), nldm.LOADS.index(l)
    text = LIB.read_text()
    for k, ok in ((0.98, True), (1.02, False)):
        p = tmp_path / f"{k}.lib"
        p.write_text(in_cell(CELL, lambda t: set_entry(t, table, i, j, sim + side * k * lim))(text))
        assert (resim.judge(p, CELL, sims) == []) == ok, (table, side, k)


@pytest.mark.parametrize("attr,kind", (("rise_capacitance", "capacitance"),
                                       ("fall_capacitance", "capacitance"), ("capacitance", "capacitance")))
@pytest.mark.parametrize("side", (+1, -1))
def test_capacitance_at_the_limit(attr, kind, side, sims, tmp_path):
    rel, ab = resim.TOL[kind]
    at = sims["arcs"][("A", "Y")][()][resim.CAP_POINT]
    sim = at[attr] if attr != "capacitance" else (at["rise_capacitance"] + at["fall_capacitance"]) / 2
    lim = max(rel * sim, ab)
    text = LIB.read_text()
    for k, ok in ((0.98, True), (1.02, False)):
        p = tmp_path / f"{k}.lib"
        p.write_text(in_cell(CELL, lambda t: re.sub(rf"(\b{attr} : )([-0-9.eE]+);",
                                                    lambda m: f"{m.group(1)}{sim + side * k * lim:.7g};",
                                                    t, count=1))(text))
        assert (resim.judge(p, CELL, sims) == []) == ok, (attr, side, k)


@pytest.mark.parametrize("when", ("!A", "A"))
@pytest.mark.parametrize("side", (+1, -1))
def test_leakage_at_the_limit(when, side, sims, tmp_path):
    rel, ab = resim.TOL["leakage"]
    sim = sims["leakage"][resim.state_key({"A": int(when == "A")})]
    lim = max(rel * sim, ab)
    a, b = cell_span(LIB.read_text(), CELL)
    text = LIB.read_text()[a:b]
    for k, ok in ((0.98, True), (1.02, False)):
        p = tmp_path / f"{k}.lib"
        txt = re.sub(rf'(when : "{re.escape(when)}";\n\s*value : )([-0-9.eE]+);',
                     lambda m: f"{m.group(1)}{sim + side * k * lim:.7g};", text)
        # keep the cell mean consistent, so only the state's own figure is judged
        vals = dict(re.findall(r'when : "(!?A)";\n\s*value : ([-0-9.eE]+);', txt))
        txt = re.sub(r"(cell_leakage_power : )([-0-9.eE]+);",
                     lambda m: f"{m.group(1)}{sum(map(float, vals.values())) / len(vals):.7g};", txt, count=1)
        p.write_text(LIB.read_text()[:a] + txt + LIB.read_text()[b:])
        assert (resim.judge(p, CELL, sims) == []) == ok, (when, side, k)


# ------------------------------------------------------------ XOR2_X1 and FA_X1: conditional arcs

S, L = resim.nldm.SLEWS, resim.nldm.LOADS
BENCH = {"XOR2_X1": [("A", "Y")], "FA_X1": [("A", "S"), ("A", "CO")]}
SIMS_JSON = BUILD / "verify" / "liberty_sims_magic.json"


@pytest.fixture(scope="module")
def msims():
    """The verify stage's simulations of the pairs of BENCH (every sensitising state, at the four
    corners, the middle and the capacitance point of the tables: a value moved from one end of an
    index to the other, or from one state to another, lands on one of them); the other pairs are
    judged by the gate itself and by test_verify_liberty.py."""
    try:
        stored = gate.load_sims(SIMS_JSON)["cells"]
    except FileNotFoundError as e:
        pytest.fail(f"{e} (`make lib`)")
    return {c: dict(s, arcs={k: v for k, v in s["arcs"].items() if k in BENCH[c]})
            for c, s in stored.items() if c in BENCH}



MULTI = {
    "XOR2_X1": {
        "when of A->Y inverted (!B written B)": invert_condition("A", "!B", "B"),
        "conditions of A->Y swapped (B inverted in both arcs)": swap_conditions("A", "!B", "B"),
        "sdf_cond of A->Y when B inverted": both_groups("A", "B", lambda g: g.replace("B == 1'b1", "B == 1'b0")),
        "cell_rise of A->Y when B halved": in_group("A", "B", lambda g: edit_values(g, "cell_rise", lambda a: a / 2)),
        "cell_fall of the unconditional A->Y halved": in_group("A", None, lambda g: edit_values(g, "cell_fall",
                                                                                              lambda a: a / 2)),
        "cell_rise/cell_fall of A->Y when B swapped": in_group("A", "B", lambda g: swap_names(g, "cell_rise",
                                                                                              "cell_fall")),
        "rise/fall_transition of A->Y when !B swapped": in_group("A", "!B", lambda g: swap_names(
            g, "rise_transition", "fall_transition")),
        "rise/fall_power of A->Y when B swapped": in_group("A", "B", lambda g: swap_names(
            g, "rise_power", "fall_power"), "internal_power"),
        "unconditional A->Y: the smaller state written (min for max)": worst_to_least("A", ("!B", "B"), "Y"),
        "cell_rise of A->Y when !B: min-slew row at the max-slew index": in_group(
            "A", "!B", lambda g: edit_values(g, "cell_rise", row_min_slew_at_max)),
        "unconditional A->Y written positive_unate": in_group("A", None, lambda g: g.replace(
            "timing_sense : non_unate", "timing_sense : positive_unate")),
        "conditional arcs of A->Y dropped": lambda t: in_group("A", "!B", lambda g: "", "internal_power")(
            in_group("A", "!B", lambda g: "")(in_group("A", "B", lambda g: "", "internal_power")(
                in_group("A", "B", lambda g: "")(t)))),
    },
    "FA_X1": {
        "when of A->S inverted (!B&!CI written B&!CI)": invert_condition("A", "!B&!CI", "B", "S"),
        "conditions of A->S swapped (B inverted)": swap_conditions("A", "!B&!CI", "B&!CI", "S"),
        "conditions of A->CO swapped (B and CI inverted)": swap_conditions("A", "!B&CI", "B&!CI", "CO"),
        "cell_rise of A->CO when B&!CI halved": in_group("A", "B&!CI", lambda g: edit_values(
            g, "cell_rise", lambda a: a / 2), out="CO"),
        "cell_fall of A->S when !B&CI halved": in_group("A", "!B&CI", lambda g: edit_values(
            g, "cell_fall", lambda a: a / 2), out="S"),
        "cell_rise/cell_fall of A->S when !B&CI swapped": in_group("A", "!B&CI", lambda g: swap_names(
            g, "cell_rise", "cell_fall"), out="S"),
        "cell_rise/cell_fall of the unconditional A->CO swapped": in_group("A", None, lambda g: swap_names(
            g, "cell_rise", "cell_fall"), out="CO"),
        "unconditional A->CO: the smaller state written (min for max)": worst_to_least(
            "A", ("!B&CI", "B&!CI"), "CO"),
        "unconditional A->S: the least of four states written": worst_to_least(
            "A", ("!B&!CI", "!B&CI", "B&!CI", "B&CI"), "S"),
        "cell_fall of A->CO when !B&CI: min-slew row at the max-slew index": in_group(
            "A", "!B&CI", lambda g: edit_values(g, "cell_fall", row_min_slew_at_max), out="CO"),
        "A->CO when B&!CI dropped": lambda t: in_group("A", "B&!CI", lambda g: "", "internal_power", "CO")(
            in_group("A", "B&!CI", lambda g: "", out="CO")(t)),
        "rise_capacitance of A halved": lambda t: re.sub(
            r"(    pin \(A\) \{\n(?:.*\n)*?      rise_capacitance : )([0-9.e-]+);",
            lambda m: f"{m.group(1)}{float(m.group(2)) / 2:.6g};", t, count=1),
        "leakage when A&B&!CI doubled": lambda t: leak_value(t, "A&B&!CI", 2),
    },
}
MULTI_CASES = [(cell, name) for cell, ms in MULTI.items() for name in ms]


@pytest.mark.parametrize("cell", sorted(BENCH))
def test_committed_conditional_arcs_agree_with_independent_bench(msims, cell):
    assert resim.judge(LIB, cell, msims[cell]) == []


@pytest.mark.parametrize("cell", sorted(BENCH))
def test_conditional_arcs_agree_closely(msims, cell):
    """Each state's arc and the worst-case arc against the bench: far inside 5 % / 2 ps."""
    agree = resim.agreement(LIB, cell, msims[cell])
    for kind, (rel, ab) in agree.items():
        lim_rel, lim_abs = resim.TOL[kind]
        assert rel < lim_rel / 2 or ab < lim_abs / 2, (kind, rel, ab)


@pytest.mark.parametrize("cell,name", MULTI_CASES)
def test_mutated_conditional_arcs_fail(msims, cell, name, tmp_path):
    text = LIB.read_text()
    bad = in_cell(cell, MULTI[cell][name])(text)
    assert bad != text, f"mutation '{name}' changed nothing"
    p = tmp_path / "mutated.lib"
    p.write_text(bad)
    faults = resim.judge(p, cell, msims[cell])
    assert faults, f"planted fault '{name}' passed the independent check"
    assert_named(name, faults)


@pytest.mark.parametrize("when", (None, "B"))
@pytest.mark.parametrize("side", (+1, -1))
def test_conditional_entry_at_the_limit(msims, when, side, tmp_path):
    """XOR2 A->Y cell_fall at (2 ns, 0.15 pF): just inside the limit passes, just past fails, for the
    arc of state B (its own simulation) and the unconditional one (the worse state's)."""
    by_state = msims["XOR2_X1"]["arcs"][("A", "Y")]
    pt = (S[-1], L[-1])
    sim = (by_state[(("B", 1),)][pt] if when else resim.worst_of_states(by_state)[pt])["cell_fall"]
    rel, ab = resim.TOL["delay"]
    lim = max(rel * sim, ab)
    for k, ok in ((0.98, True), (1.02, False)):
        p = tmp_path / f"{k}.lib"
        p.write_text(in_cell("XOR2_X1", in_group("A", when, lambda g: set_entry(
            g, "cell_fall", len(S) - 1, len(L) - 1, sim + side * k * lim)))(LIB.read_text()))
        assert (resim.judge(p, "XOR2_X1", msims["XOR2_X1"]) == []) == ok, (when, side, k)
