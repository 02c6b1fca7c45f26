"""Item 5: an independent bench (hand-written .meas decks) re-simulates INV_X1 and judges every
Liberty entry type of the committed lib; mutated Liberty texts (planted faults) must fail."""
from __future__ import annotations

import re
from pathlib import Path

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
MUTATIONS = {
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


def test_committed_liberty_agrees_with_independent_bench(sims):
    assert check.judge(LIB, CELL, sims) == []


def test_independent_bench_agrees_closely(sims):
    """The two code paths agree far inside the limits (so the limits test the Liberty, not noise)."""
    arc = read_liberty(LIB)[CELL]["arcs"][("A", "Y")]
    for (s, l), sim in sims["arcs"][("A", "Y")].items():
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
    sim = sims["arcs"][("A", "Y")][(s, l)][table]
    lim = max(rel * abs(sim), ab)
    i, j = nldm.SLEWS.index(s), nldm.LOADS.index(l)
    text = LIB.read_text()
    for k, ok in ((0.98, True), (1.02, False)):
        p = tmp_path / f"{k}.lib"
        p.write_text(set_entry(text, table, i, j, sim + side * k * lim))
        assert (check.judge(p, CELL, sims) == []) == ok, (table, side, k)


@pytest.mark.parametrize("attr,kind", (("rise_capacitance", "capacitance"),
                                       ("fall_capacitance", "capacitance"), ("capacitance", "capacitance")))
@pytest.mark.parametrize("side", (+1, -1))
def test_capacitance_at_the_limit(attr, kind, side, sims, tmp_path):
    rel, ab = check.TOL[kind]
    at = sims["arcs"][("A", "Y")][check.CAP_POINT]
    sim = at[attr] if attr != "capacitance" else (at["rise_capacitance"] + at["fall_capacitance"]) / 2
    lim = max(rel * sim, ab)
    text = LIB.read_text()
    for k, ok in ((0.98, True), (1.02, False)):
        p = tmp_path / f"{k}.lib"
        p.write_text(re.sub(rf"(\b{attr} : )([-0-9.eE]+);", lambda m: f"{m.group(1)}{sim + side * k * lim:.7g};",
                            text, count=1))
        assert (check.judge(p, CELL, sims) == []) == ok, (attr, side, k)


@pytest.mark.parametrize("when", ("!A", "A"))
@pytest.mark.parametrize("side", (+1, -1))
def test_leakage_at_the_limit(when, side, sims, tmp_path):
    rel, ab = check.TOL["leakage"]
    sim = sims["leakage"][when]
    lim = max(rel * sim, ab)
    text = LIB.read_text()
    for k, ok in ((0.98, True), (1.02, False)):
        p = tmp_path / f"{k}.lib"
        txt = re.sub(rf'(when : "{re.escape(when)}";\n\s*value : )([-0-9.eE]+);',
                     lambda m: f"{m.group(1)}{sim + side * k * lim:.7g};", text)
        # keep the cell mean consistent, so only the state's own figure is judged
        vals = dict(re.findall(r'when : "(!?A)";\n\s*value : ([-0-9.eE]+);', txt))
        txt = re.sub(r"(cell_leakage_power : )([-0-9.eE]+);",
                     lambda m: f"{m.group(1)}{sum(map(float, vals.values())) / len(vals):.7g};", txt, count=1)
        p.write_text(txt)
        assert (check.judge(p, CELL, sims) == []) == ok, (when, side, k)
