"""Issue 14, item 4: the Liberty gate of the build (itera_guard.verify.gate, the `verify` stage).

The build's own result is read, never re-simulated: build/verify/liberty.json must pass, and each
source's record (liberty_magic.json: the generator's netlist, the checks' own limits; liberty_kpex.json:
the second extraction, the limits of tech/extraction.yaml) must cover every arc of every row cell
(every `when` state and the unconditional arc) of the Liberty it judged at both corners of each table
and inside it, every input's capacitance and every leakage state, and the 0.40 V level-shifter file's
arc. Planted faults on arcs other than A->Y are judged on damaged copies of that Liberty with the
build's simulations of the Magic netlist (build/verify/liberty_sims_magic.json): a halved entry,
swapped rise/fall, a wrong `when` and min written for max, each caught by a fault naming its arc and
figure. A missing or garbled Liberty, an unparsed value, a missing netlist and a failing simulation
are faults naming their file."""
from __future__ import annotations

import json
import re

import pytest

from itera_guard import ROOT
from itera_guard.verify import gate, resim
from itera_guard.verify.netlists import second_netlist
from itera_guard.views.liberty import read_liberty
from liberty_edits import TABLES, cell_span, edit_values, in_cell, in_group, swap_conditions, swap_names, worst_to_least

BUILD = ROOT / "build"
RESULT = BUILD / "verify" / "liberty.json"
SOURCE = {src: BUILD / "verify" / f"liberty_{src}.json" for src in ("magic", "kpex")}
SIMS = BUILD / "verify" / "liberty_sims_magic.json"
ROW_CELLS = ("INV_X1", "XOR2_X1", "FA_X1")


def _load(p):
    if not p.is_file():
        pytest.fail(f"{p} missing: run `make lib` (its verify stage) first")
    return json.loads(p.read_text())


@pytest.fixture(scope="module")
def built() -> dict:
    """The Magic-netlist record (the tight limits): the planted faults are judged against it."""
    return _load(SOURCE["magic"])


@pytest.fixture(scope="module", params=sorted(SOURCE))
def each(request) -> dict:
    return _load(SOURCE[request.param])


@pytest.fixture(scope="module")
def stored(built) -> dict:
    try:
        return gate.load_sims(SIMS)
    except FileNotFoundError as e:
        pytest.fail(str(e))


def judge_copy(text: str, d, stored: dict) -> list[str]:
    """The gate on a copy of the judged Liberty holding `text`, with the build's simulations; the
    faults with the copy's path written LIB."""
    d.mkdir(parents=True, exist_ok=True)
    p = d / "damaged.lib"
    p.write_text(text)
    r = gate.run_source(BUILD, p, out_dir=d / "verify", sims=stored, ls=False, source="magic")
    assert r["pass"] == (r["faults"] == [])
    return [f.replace(str(p), "LIB") for f in r["faults"]]


@pytest.fixture(scope="module")
def original(built) -> str:
    return (ROOT / built["liberty"]).read_text()


@pytest.fixture(scope="module")
def baseline(original, stored, tmp_path_factory) -> list[str]:
    return judge_copy(original, tmp_path_factory.mktemp("baseline"), stored)


# ---------------------------------------------------------------- the build's verdict

def test_gate_passed():
    top = _load(RESULT)
    assert top["faults"] == [] and top["pass"], "\n".join(top["faults"])
    assert sorted(top["sources"]) == ["kpex", "magic"]
    for src, v in top["sources"].items():
        assert v["pass"] and _load(SOURCE[src])["pass"] and _load(SOURCE[src])["source"] == src


def test_kpex_record_simulated_the_second_extraction():
    d = _load(SOURCE["kpex"])
    for c, v in d["cells"].items():
        assert v["netlist"].endswith(f"kpex/{c}/{c}.kpex.spice"), (c, v["netlist"])
    d = _load(SOURCE["magic"])
    for c, v in d["cells"].items():
        assert v["netlist"].endswith(f"pex/{c}/{c}.pex.spice"), (c, v["netlist"])


def test_gate_covers_every_arc(each):
    built = each
    """Every arc of every row cell and of the level shifter, every table, at both corners of its index
    and at least one point inside; every input's three capacitances; every leakage state and the cell
    leakage."""
    assert set(ROW_CELLS) | {"LS_DIODE_X1"} <= set(built["cells"])
    for name, c in built["cells"].items():
        lib = read_liberty(ROOT / c["liberty"])[name]
        got: dict = {}
        for r in c["records"]:
            got.setdefault((r["arc"], r["figure"]), set()).add(tuple(r["point"] or ()))
        arcs = gate.arc_names(lib)
        assert arcs, name
        for arc, (pin, out) in arcs.items():
            key = (pin, out) if " when " not in arc else (pin, out, arc.split('"')[1])
            tables = (lib["arcs"] if " when " not in arc else lib["cond_arcs"])[key]
            assert (arc, "timing_sense") in got, (name, arc)
            for t in TABLES:
                i1, i2 = list(tables[t]["index_1"]), list(tables[t]["index_2"])
                pts = got.get((arc, t), set())
                assert (i1[0], i2[0]) in pts and (i1[-1], i2[-1]) in pts, (name, arc, t, pts)
                assert any(i1[0] < s < i1[-1] and i2[0] < l < i2[-1] for s, l in pts), (name, arc, t, pts)
                assert len(pts) >= 3
        for pin in lib["pins"]:
            for f in ("rise_capacitance", "fall_capacitance", "capacitance"):
                assert (f"pin {pin}", f) in got, (name, pin, f)
        for when in lib["leakage"]:
            assert ("leakage", f"leakage when {when}") in got, (name, when)
        assert ("leakage", "cell_leakage_power") in got, name


def test_records_agree_with_the_limits(each):
    """Each record's pass is the limit applied to its own numbers; a failing record is a fault."""
    built = each
    n = 0
    for c in built["cells"].values():
        for r in c["records"]:
            if r["limit"] is None:
                continue
            n += 1
            assert r["pass"] == resim.within(r["sim"], r["lib"], *r["limit"]), r
            assert r["rel_error"] is None or r["rel_error"] == pytest.approx(abs(r["lib"] - r["sim"]) / abs(r["sim"]))
    assert n > 1000
    assert built["pass"] == (not built["faults"])
    assert built["pass"] is False or all(r["pass"] is not False for c in built["cells"].values() for r in c["records"])
    # a record without a limit is reported, not judged: only kinds the limits say so of
    for c in built["cells"].values():
        for r in c["records"]:
            if r["limit"] is None and r["figure"] != "timing_sense":
                assert r["pass"] is None and built["source"] == "kpex", r


def test_stored_simulations_give_the_build_verdict(built, baseline):
    """The build's simulations judge an undamaged copy with the build's own row-cell faults."""
    lib = str(built["liberty"])
    own = [f.replace(lib, "LIB") for f in built["faults"] if f.startswith(lib)]
    assert baseline == own


# ---------------------------------------------------------------- planted faults (not on A->Y)

def halve_entry(a):
    a[0, 0] /= 2
    return a


PLANTED = {
    # name: (cell, edit of the cell's text, text a new fault must hold: the arc and the figure)
    "halved entry FA_X1 CI->CO when A&!B cell_fall": (
        "FA_X1", in_group("CI", "A&!B", lambda g: edit_values(g, "cell_fall", halve_entry), out="CO"),
        'FA_X1 cell_fall CI->CO when "A&!B" at (0.01 ns, 0.0005 pF)'),
    "swapped rise/fall XOR2_X1 B->Y when A": (
        "XOR2_X1", in_group("B", "A", lambda g: swap_names(g, "cell_rise", "cell_fall")),
        re.compile(r'XOR2_X1 cell_(rise|fall) B->Y when "A" at ')),
    "wrong when FA_X1 B->S (!A&!CI and A&!CI exchanged)": (
        "FA_X1", swap_conditions("B", "!A&!CI", "A&!CI", out="S"),
        'FA_X1 B->S when "!A&!CI" timing_sense'),
    "min for max in the unconditional XOR2_X1 B->Y": (   # by the re-simulation and by the table check
        "XOR2_X1", worst_to_least("B", ("!A", "A"), "Y"),
        (re.compile(r"XOR2_X1 (cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power) "
                    r"B->Y at "),
         re.compile(r"XOR2_X1 (cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power) "
                    r"B->Y entry \[\d,\d\]: unconditional "))),
}


@pytest.mark.parametrize("name", sorted(PLANTED))
def test_planted_fault_is_named(name, original, stored, baseline, tmp_path):
    cell, edit, want = PLANTED[name]
    bad = in_cell(cell, edit)(original)
    assert bad != original, f"planted fault '{name}' changed nothing"
    new = [f for f in judge_copy(bad, tmp_path, stored) if f not in baseline]
    for w in (want if isinstance(want, tuple) else (want,)):
        hit = [f for f in new if (w.search(f) if isinstance(w, re.Pattern) else w in f)]
        assert hit, f"planted fault '{name}' not named ({w}); new faults: {new}"


def test_missing_arc_is_a_fault(original, stored, baseline, tmp_path):
    """XOR2_X1 B->Y when A dropped (timing and internal_power): the state has no arc."""
    drop = in_group("B", "A", lambda g: "", "internal_power")
    bad = in_cell("XOR2_X1", lambda t: drop(in_group("B", "A", lambda g: "")(t)))(original)
    new = [f for f in judge_copy(bad, tmp_path, stored) if f not in baseline]
    assert any("XOR2_X1 B->Y has no conditional arc for {'A': 1}" in f for f in new), new


# ---------------------------------------------------------------- files that are not there or not right

def test_missing_liberty_is_named(tmp_path):
    p = tmp_path / "none.lib"
    r = gate.run(BUILD, p, out_dir=tmp_path / "v", sims={s: {"cells": {}, "ls": {}} for s in SOURCE}, ls=False)
    assert not r["pass"] and r["faults"] == [f"[{s}] {p}: Liberty file not found" for s in ("magic", "kpex")]
    assert json.loads((tmp_path / "v" / "liberty.json").read_text())["pass"] is False
    assert json.loads((tmp_path / "v" / "liberty_kpex.json").read_text())["pass"] is False


def test_garbled_liberty_is_named(original, tmp_path):
    p = tmp_path / "garbled.lib"
    p.write_text(original[: len(original) // 2])
    r = gate.run_source(BUILD, p, out_dir=tmp_path / "v", sims={"cells": {}, "ls": {}}, ls=False, source="magic")
    assert not r["pass"] and len(r["faults"]) == 1 and r["faults"][0].startswith(f"{p}: "), r["faults"]


def test_unparsed_value_is_named(original, stored, tmp_path):
    a, _b = cell_span(original, "XOR2_X1")
    m = re.compile(r'values \( \\\n\s*"([0-9.e-]+)').search(original, a)
    p = tmp_path / "unparsed.lib"
    p.write_text(original[:m.start(1)] + "x" + original[m.start(1):])
    r = gate.run_source(BUILD, p, out_dir=tmp_path / "v", sims=stored, ls=False, source="magic")
    assert not r["pass"] and any(f.startswith(f"{p}: ") for f in r["faults"]), r["faults"]


@pytest.mark.parametrize("source,rel", [("kpex", "kpex/{c}/{c}.kpex.spice"), ("magic", "pex/{c}/{c}.pex.spice")])
def test_missing_netlist_is_named(built, tmp_path, source, rel):
    """No build/kpex (build/pex): every row cell is a fault naming its netlist (nothing is simulated)."""
    r = gate.run_source(tmp_path, ROOT / built["liberty"], out_dir=tmp_path / "v", ls=False, source=source)
    assert not r["pass"] and r["runs"] == 0
    for c in ROW_CELLS:
        p = tmp_path / rel.format(c=c)
        assert any(f.startswith(f"{c}: {p}: ") for f in r["faults"]), r["faults"]


def test_failing_simulation_is_a_fault(built, tmp_path):
    """An INV_X1 netlist whose transistors name no model: every run of the cell fails, and is a fault."""
    src = second_netlist(BUILD, "INV_X1").path
    d = tmp_path / "kpex" / "INV_X1"
    d.mkdir(parents=True)
    (d / "INV_X1.kpex.spice").write_text(re.sub(r"sg13_lv_(n|p)mos", "no_such_model", src.read_text()))
    r = gate.run_source(tmp_path, ROOT / built["liberty"], out_dir=tmp_path / "v", ls=False, source="kpex")
    assert not r["pass"]
    assert any(f.startswith("INV_X1: simulation failed: ") for f in r["faults"]), r["faults"]
    assert not json.loads((tmp_path / "v" / "liberty_kpex.json").read_text())["cells"]["INV_X1"]["records"]


def test_missing_level_shifter_file_is_named(built, stored, tmp_path):
    p = tmp_path / "none_ls.lib"
    r = gate.run_source(BUILD, ROOT / built["liberty"], p, tmp_path / "v", sims=stored, source="magic")
    assert f"{p}: Liberty file not found" in r["faults"]


def test_no_copy_left_in_char():
    """The checks live in itera_guard.verify; char/ and shifters/ keep only the generators."""
    for old in ("char/check.py", "char/ls_check.py", "char/regress.py", "char/sta_check.py",
                "char/functional.py", "char/decks", "shifters/indep.py"):
        assert not (ROOT / "src" / "itera_guard" / old).exists(), old


# ---------------------------------------------------------------- the limits of each source

def test_each_source_is_judged_within_its_own_limits():
    """Magic records within resim.TOL; klayout-pex records within figures of tech/extraction.yaml."""
    from itera_guard.verify.netlists import spread_tol
    spread = spread_tol()
    for src, lim in (("magic", resim.TOL), ("kpex", spread)):
        d = _load(SOURCE[src])
        for name, c in d["cells"].items():
            mine = lim if src == "magic" or not name.startswith("LS_") else \
                dict(lim, delay=lim["ls_delay"], transition=lim["ls_transition"], power=lim["ls_power"])
            for r in c["records"]:
                if r["figure"] == "timing_sense":
                    continue
                kind = resim.KIND.get(r["figure"], "leakage")
                want = mine[kind]
                assert (r["limit"] is None and want is None) or tuple(r["limit"]) == tuple(want), (src, r)


def test_spread_limits_are_the_spec_files():
    from itera_guard.verify.netlists import spread_tol
    assert spread_tol() == {"delay": (0.12, 0.002), "transition": (0.12, 0.002), "power": (0.12, 2e-5),
                            "capacitance": (0.12, 2e-5), "leakage": (0.02, 0.5), "ls_delay": None,
                            "ls_transition": None, "ls_power": None, "sweep_delay": None, "sweep_energy": None,
                            "sweep_static": (0.05, 0.0)}


@pytest.mark.parametrize("text,msg", [
    (None, "extraction spec not found"),
    ("figures: [\n", "not valid YAML"),
    ("tolerance: {}\n", "no 'figures' mapping"),
    ("figures:\n  delay: {rel: 0.4, abs: 0.002}\n", "figures.delay needs rel, abs and a reason"),
    ("figures:\n" + "".join(f"  {k}: {{rel: x, abs: 0, reason: r}}\n" for k in
                            ("delay", "transition", "power", "capacitance", "leakage", "ls_delay", "ls_transition",
                             "ls_power", "sweep_delay", "sweep_energy", "sweep_static")),
     "figures.delay: rel and abs must be numbers"),
    ("figures:\n  delay: {judged: false}\n", "figures.delay needs rel, abs and a reason"),
])
def test_bad_spread_spec_is_named(tmp_path, text, msg):
    from itera_guard.verify.netlists import spread_tol
    f = tmp_path / "extraction.yaml"
    if text is not None:
        f.write_text(text)
    with pytest.raises(ValueError, match=msg) as e:
        spread_tol(f)
    assert str(f) in str(e.value)


@pytest.mark.parametrize("k,ok", [(1.119, True), (1.121, False), (0.881, True), (0.879, False)])
def test_spread_limit_edges(k, ok):
    """A delay of 1 ns simulated: the Liberty's value just inside and just past 12 % on each side."""
    from itera_guard.verify.netlists import spread_tol
    rel, ab = spread_tol()["delay"]
    assert resim.within(1.0, k, rel, ab) is ok


def test_liberty_from_netlists_without_couplings_fails_on_kpex(tmp_path):
    """The Liberty made from the R+C netlists that lost the internal couplings (tests/cases, commit
    968f51e) against the build's klayout-pex simulations: delays, internal energy and pin capacitance
    each fail the limits of tech/extraction.yaml (the fault this issue is about, caught)."""
    try:
        sims = gate.load_sims(BUILD / "verify" / "liberty_sims_kpex.json")
    except FileNotFoundError as e:
        pytest.fail(str(e))
    old = ROOT / "tests" / "cases" / "ig13_rc_968f51e.lib"
    r = gate.run_source(BUILD, old, out_dir=tmp_path / "v", sims=sims, ls=False, source="kpex")
    assert not r["pass"]
    for kind in ("cell_rise|cell_fall", "rise_power|fall_power", "capacitance"):
        assert any(re.search(rf"\b({kind})\b.*limit 12%", f) for f in r["faults"]), (kind, r["faults"][:10])


def test_figures_not_judged_are_a_gaps_row():
    """A kind of figure that tech/extraction.yaml reports but does not judge on the second extraction
    is a check not met: GAPS.md holds its row exactly while any kind says judged: false."""
    from itera_guard.verify.netlists import spread_tol
    rows = [ln for ln in (ROOT / "GAPS.md").read_text().splitlines()
            if ln.startswith("| ") and "against the second extraction (klayout-pex)" in ln]
    not_judged = [k for k, v in spread_tol().items() if v is None]
    assert len(rows) == (1 if not_judged else 0), (not_judged, rows)
    if not_judged:
        assert "reported, not judged" in rows[0]


def test_a_missing_cell_leakage_power_is_named_not_read_as_zero(original, stored, tmp_path):
    """XOR2_X1's cell_leakage_power removed (the other cells keep theirs): the Liberty reader gives
    None, the gate names the missing value, the regeneration compare names it too."""
    from itera_guard.verify.regen import compare_libs
    from itera_guard.views.liberty import read_liberty
    a = original.index("cell (XOR2_X1)")
    b = original.index("cell_leakage_power", a)
    end = original.index("\n", b) + 1
    text = original[:original.rindex("\n", 0, b) + 1] + original[end:]
    p = tmp_path / "x.lib"
    p.write_text(text)
    lib = read_liberty(p)
    assert lib["XOR2_X1"]["cell_leakage"] is None and lib["FA_X1"]["cell_leakage"] is not None
    faults = judge_copy(text, tmp_path / "gate", stored)
    assert "LIB: XOR2_X1 has no cell_leakage_power" in faults, faults
    assert not [f for f in faults if "cell_leakage_power" in f and "XOR2_X1" not in f]
    committed = tmp_path / "committed.lib"
    committed.write_text(original)
    f = compare_libs(committed, p)
    assert any("XOR2_X1 cell_leakage_power" in x and "one is missing" in x for x in f), f
