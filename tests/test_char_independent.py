"""Item 5: an independent bench (hand-written .meas decks) re-simulates INV_X1 and judges every
Liberty entry type of the committed lib; mutated Liberty texts (planted faults) must fail.
Issue 6: one arc pair of XOR2_X1 (A->Y) and two of FA_X1 (A->S, A->CO) in every sensitising state,
the other inputs set from each arc's `when`; a wrong `when`, a halved delay, swapped rise/fall and
min written for max must fail. Every mutation edits only the cell under test."""
from __future__ import annotations

import re

import numpy as np
import pytest

from itera_guard import ROOT
from itera_guard.char import check
from itera_guard.char.library import default_netlists, netlist_for
from itera_guard.char.logic import load_cell
from itera_guard.views.liberty import lookup, read_liberty

LIB = ROOT / "lib" / "ig13_typ_1p20V_25C.lib"
CELL = "INV_X1"
pytestmark = pytest.mark.xdist_group("char_independent")  # one worker: the simulations run once


@pytest.fixture(scope="module")
def sims(kit, worker_dir):
    net = netlist_for(CELL, default_netlists(ROOT / "build")[CELL], worker_dir)
    return check.simulate_all(net, load_cell(CELL), worker_dir / "independent")


# ------------------------------------------------------------ Liberty text mutations

def cell_span(text, cell):
    a = text.index(f"  cell ({cell}) {{")
    return a, text.index("\n  }\n", a) + 5


def in_cell(cell, fn):
    """A mutation of the whole text that edits only the group of `cell`."""
    def mutate(text):
        a, b = cell_span(text, cell)
        return text[:a] + fn(text[a:b]) + text[b:]
    return mutate


def _block(text, name, which=0):
    ms = list(re.finditer(rf"^(\s*){name} \(\w+\) \{{\n.*?^\1\}}", text, re.M | re.S))
    return ms[which]


def edit_values(text, name, fn):
    m = _block(text, name)
    blk = m.group(0)
    vm = re.search(r"values \( \\\n(.*?)\n(\s*)\);", blk, re.S)
    arr = np.array([[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', vm.group(1))])
    arr = fn(arr.copy())
    ind = re.match(r"\s*", vm.group(1)).group(0)
    rows = [ind + '"' + ", ".join(f"{x:.6g}" for x in r) + '"' for r in arr]
    new_vals = ", \\\n".join(rows) + " \\"
    blk2 = blk[:vm.start(1)] + new_vals + blk[vm.end(1):]
    return text[:m.start()] + blk2 + text[m.end():]


def set_entry(text, name, i, j, value):
    def f(a):
        a[i, j] = value
        return a
    return edit_values(text, name, f)


def swap_names(text, a, b):
    return re.sub(rf"\b({a}|{b}) \(", lambda m: (b if m.group(1) == a else a) + " (", text)


def reverse_index(text, name, idx):
    m = _block(text, name)
    blk = m.group(0)
    im = re.search(rf'{idx} \("([^"]*)"\)', blk)
    rev = ", ".join(reversed([x.strip() for x in im.group(1).split(",")]))
    blk2 = blk[:im.start(1)] + rev + blk[im.end(1):]
    return text[:m.start()] + blk2 + text[m.end():]


def min_for_max(a):
    lo, hi = np.unravel_index(a.argmin(), a.shape), np.unravel_index(a.argmax(), a.shape)
    a[lo], a[hi] = a[hi], a[lo]
    return a


def scale_attr(text, attr, k):
    return re.sub(rf"(\b{attr} : )([-0-9.eE]+);", lambda m: f"{m.group(1)}{float(m.group(2)) * k:.6g};",
                  text, count=1)


def leak_value(text, when, k):
    return re.sub(rf'(when : "{re.escape(when)}";\n\s*value : )([-0-9.eE]+);',
                  lambda m: f"{m.group(1)}{float(m.group(2)) * k:.6g};", text)


def swap_leak_states(text):
    return re.sub(r'when : "(!?A)";', lambda m: 'when : "%s";' % ("A" if m.group(1) == "!A" else "!A"), text)


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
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
    assert check.judge(LIB, CELL, sims) == []


def test_independent_bench_agrees_closely(sims):
    """The two code paths agree far inside the limits (so the limits test the Liberty, not noise)."""
    arc = read_liberty(LIB)[CELL]["arcs"][("A", "Y")]
    for (s, l), sim in sims["arcs"][("A", "Y")][()].items():
        if (s, l) in sims["points"]:
            for t in TABLES:
                assert abs(lookup(arc[t], s, l) / sim[t] - 1) < 0.01, (t, s, l)


@pytest.mark.parametrize("name", sorted(MUTATIONS))
def test_mutated_liberty_fails(name, sims, tmp_path):
    text = LIB.read_text()
    bad = MUTATIONS[name](text)
    assert bad != text, f"mutation '{name}' changed nothing"
    p = tmp_path / "mutated.lib"
    p.write_text(bad)
    assert check.judge(p, CELL, sims), f"planted fault '{name}' passed the independent check"


@pytest.mark.parametrize("table", TABLES)
@pytest.mark.parametrize("side", (+1, -1))
def test_table_entry_at_the_limit(table, side, sims, tmp_path):
    """Just inside the limit passes, just past fails, at a re-simulated table point."""
    from itera_guard.char import nldm
    kind = check.KIND[table]
    rel, ab = check.TOL[kind]
    (s, l) = (1.0, 0.002)
    sim = sims["arcs"][("A", "Y")][()][(s, l)][table]
    lim = max(rel * abs(sim), ab)
    i, j = nldm.SLEWS.index(s), nldm.LOADS.index(l)
    text = LIB.read_text()
    for k, ok in ((0.98, True), (1.02, False)):
        p = tmp_path / f"{k}.lib"
        p.write_text(in_cell(CELL, lambda t: set_entry(t, table, i, j, sim + side * k * lim))(text))
        assert (check.judge(p, CELL, sims) == []) == ok, (table, side, k)


@pytest.mark.parametrize("attr,kind", (("rise_capacitance", "capacitance"),
                                       ("fall_capacitance", "capacitance"), ("capacitance", "capacitance")))
@pytest.mark.parametrize("side", (+1, -1))
def test_capacitance_at_the_limit(attr, kind, side, sims, tmp_path):
    rel, ab = check.TOL[kind]
    at = sims["arcs"][("A", "Y")][()][check.CAP_POINT]
    sim = at[attr] if attr != "capacitance" else (at["rise_capacitance"] + at["fall_capacitance"]) / 2
    lim = max(rel * sim, ab)
    text = LIB.read_text()
    for k, ok in ((0.98, True), (1.02, False)):
        p = tmp_path / f"{k}.lib"
        p.write_text(in_cell(CELL, lambda t: re.sub(rf"(\b{attr} : )([-0-9.eE]+);",
                                                    lambda m: f"{m.group(1)}{sim + side * k * lim:.7g};",
                                                    t, count=1))(text))
        assert (check.judge(p, CELL, sims) == []) == ok, (attr, side, k)


@pytest.mark.parametrize("when", ("!A", "A"))
@pytest.mark.parametrize("side", (+1, -1))
def test_leakage_at_the_limit(when, side, sims, tmp_path):
    rel, ab = check.TOL["leakage"]
    sim = sims["leakage"][check.state_key({"A": int(when == "A")})]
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
        assert (check.judge(p, CELL, sims) == []) == ok, (when, side, k)


# ------------------------------------------------------------ XOR2_X1 and FA_X1: conditional arcs

S, L = check.nldm.SLEWS, check.nldm.LOADS
# the corners and the centre of the grid (and the capacitance point): a value moved from one end of
# an index to the other, or from one state to another, lands on one of them
GRID3 = tuple((S[i], L[j]) for i in (0, 2, 6) for j in (0, 2, 6))
BENCH = {"XOR2_X1": [("A", "Y")], "FA_X1": [("A", "S"), ("A", "CO")]}


@pytest.fixture(scope="module")
def msims(kit, worker_dir):
    """Bench simulations of the pairs of BENCH, every sensitising state, at GRID3."""
    res = {}
    for cell, pairs in BENCH.items():
        net = netlist_for(cell, default_netlists(ROOT / "build")[cell], worker_dir)
        res[cell] = check.simulate_all(net, load_cell(cell), worker_dir / "independent" / cell, GRID3, pairs)
    return res


def group_span(text, related, when=None, kind="timing", out=None):
    """(start, end) of the `kind` group of `related` (with `when`, or unconditional) in a cell's text."""
    for m in re.finditer(rf"^      {kind} \(\) \{{\n(.*?)^      \}}\n", text, re.M | re.S):
        body = m.group(1)
        if f'related_pin : "{related}";' not in body:
            continue
        w = re.search(r'when : "([^"]*)";', body)
        if (w.group(1) if w else None) != when:
            continue
        pin = re.match(r"    pin \((\w+)\)", text[text.rfind("    pin (", 0, m.start()):]).group(1)
        if out and pin != out:
            continue
        return m.start(), m.end()
    raise AssertionError(f"no {kind} group {related} when {when} (out {out})")


def in_group(related, when, fn, kind="timing", out=None):
    def mutate(text):
        a, b = group_span(text, related, when, kind, out)
        return text[:a] + fn(text[a:b]) + text[b:]
    return mutate


def both_groups(related, when, fn, out=None):
    """The same edit in the arc's timing and internal_power groups."""
    def mutate(text):
        for kind in ("timing", "internal_power"):
            text = in_group(related, when, fn, kind, out)(text)
        return text
    return mutate


def swap_conditions(related, w1, w2, out=None):
    """The `when` and `sdf_cond` of two conditional arcs exchanged (tables stay where they are): the
    other input(s) inverted in each."""
    def mutate(text):
        for kind in ("timing", "internal_power"):
            a1, b1 = group_span(text, related, w1, kind, out)
            a2, b2 = group_span(text, related, w2, kind, out)
            g1, g2 = text[a1:b1], text[a2:b2]
            c1 = re.search(r'        when : ".*?";\n        sdf_cond : ".*?";\n', g1).group(0)
            c2 = re.search(r'        when : ".*?";\n        sdf_cond : ".*?";\n', g2).group(0)
            g1, g2 = g1.replace(c1, c2), g2.replace(c2, c1)
            (a1, b1, g1), (a2, b2, g2) = sorted(((a1, b1, g1), (a2, b2, g2)))
            text = text[:a1] + g1 + text[b1:a2] + g2 + text[b2:]
        return text
    return mutate


def invert_condition(related, when, name, out=None):
    """One arc's `when` and `sdf_cond` with the other input `name` inverted (a duplicate state)."""
    def flip(g):
        g = re.sub(rf'(when : "[^"]*?)(!?)\b{name}\b', lambda m: m.group(1) + ("" if m.group(2) else "!") + name, g)
        return re.sub(rf"\b{name} == 1'b([01])", lambda m: f"{name} == 1'b{1 - int(m.group(1))}", g)
    return both_groups(related, when, flip, out)


def table_values(text, name):
    got = []
    edit_values(text, name, lambda a: got.append(a.copy()) or a)
    return got[0]


def row_min_slew_at_max(a):
    a[-1, :] = a[0, :]
    return a


def worst_to_least(related, whens, out):
    """The unconditional arc's tables replaced by the least of its states (min written for max)."""
    def mutate(text):
        for t in TABLES:
            kind = "timing" if t in TABLES[:4] else "internal_power"
            least = np.min([table_values(text[slice(*group_span(text, related, w, kind, out))], t)
                            for w in whens], axis=0)
            text = in_group(related, None, lambda g, t=t, v=least: edit_values(g, t, lambda _a: v.copy()), kind, out)(text)
        return text
    return mutate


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
    assert check.judge(LIB, cell, msims[cell]) == []


@pytest.mark.parametrize("cell", sorted(BENCH))
def test_conditional_arcs_agree_closely(msims, cell):
    """Each state's arc and the worst-case arc against the bench: far inside 5 % / 2 ps."""
    agree = check.agreement(LIB, cell, msims[cell])
    for kind, (rel, ab) in agree.items():
        lim_rel, lim_abs = check.TOL[kind]
        assert rel < lim_rel / 2 or ab < lim_abs / 2, (kind, rel, ab)


@pytest.mark.parametrize("cell,name", MULTI_CASES)
def test_mutated_conditional_arcs_fail(msims, cell, name, tmp_path):
    text = LIB.read_text()
    bad = in_cell(cell, MULTI[cell][name])(text)
    assert bad != text, f"mutation '{name}' changed nothing"
    p = tmp_path / "mutated.lib"
    p.write_text(bad)
    assert check.judge(p, cell, msims[cell]), f"planted fault '{name}' passed the independent check"


@pytest.mark.parametrize("when", (None, "B"))
@pytest.mark.parametrize("side", (+1, -1))
def test_conditional_entry_at_the_limit(msims, when, side, tmp_path):
    """XOR2 A->Y cell_fall at (2 ns, 0.15 pF): just inside the limit passes, just past fails, for the
    arc of state B (its own simulation) and the unconditional one (the worse state's)."""
    by_state = msims["XOR2_X1"]["arcs"][("A", "Y")]
    pt = (S[-1], L[-1])
    sim = (by_state[(("B", 1),)][pt] if when else check.worst_of_states(by_state)[pt])["cell_fall"]
    rel, ab = check.TOL["delay"]
    lim = max(rel * sim, ab)
    for k, ok in ((0.98, True), (1.02, False)):
        p = tmp_path / f"{k}.lib"
        p.write_text(in_cell("XOR2_X1", in_group("A", when, lambda g: set_entry(
            g, "cell_fall", len(S) - 1, len(L) - 1, sim + side * k * lim)))(LIB.read_text()))
        assert (check.judge(p, "XOR2_X1", msims["XOR2_X1"]) == []) == ok, (when, side, k)
