"""Item 6: every figure of the committed Liberty lies within 1 % (or 0.5 ps for times) of a fresh
regeneration from the same netlists (build/lib, written by the build's char stage, which `make test`
runs first); planted faults (a halved delay, figures just past, a changed condition) fail."""
from __future__ import annotations

import re

import pytest

from itera_guard import ROOT
from itera_guard.verify import regen
from itera_guard.char.library import LIB_FILE

LIB = ROOT / "lib" / LIB_FILE
FRESH = ROOT / "build" / "lib" / LIB_FILE


@pytest.fixture(scope="module")
def fresh():
    """The build's regeneration (the char stage of `make lib`, on the extracted netlists)."""
    if not FRESH.is_file():
        pytest.fail(f"{FRESH} missing: run `make lib` (the char stage) first")
    return FRESH, None


def _table_entry(text, table, i, j, fn, cell="INV_X1"):
    """The text with entry [i, j] of the first `table` of `cell` changed by fn."""
    c0 = text.index(f"  cell ({cell}) {{")
    m = re.compile(rf"^(\s*){table} \(\w+\) \{{\n.*?^\1\}}", re.M | re.S).search(text, c0)
    blk = m.group(0)
    rows = re.findall(r'"([^"]*)"', blk.split("values", 1)[1])
    vals = [x.strip() for x in rows[i].split(",")]
    vals[j] = f"{fn(float(vals[j])):.9g}"
    new_row = ", ".join(vals)
    pos = blk.index("values")
    blk2 = blk[:pos] + blk[pos:].replace(f'"{rows[i]}"', f'"{new_row}"', 1)
    return text[:m.start()] + blk2 + text[m.end():]


def test_committed_liberty_matches_regeneration(fresh):
    lib, _res = fresh
    assert regen.compare_libs(LIB, lib) == []


def test_halved_delay_fails(fresh, tmp_path):
    lib, _ = fresh
    p = tmp_path / "halved.lib"
    p.write_text(_table_entry(LIB.read_text(), "cell_rise", 3, 3, lambda v: v / 2))
    faults = regen.compare_libs(p, lib)
    assert len(faults) == 1 and "cell_rise[3,3]" in faults[0]


@pytest.mark.parametrize("table", ("cell_rise", "fall_transition", "rise_power"))
@pytest.mark.parametrize("side", (+1, -1))
def test_relative_limit_edges(fresh, tmp_path, table, side):
    """An entry 0.99 % off passes, 1.01 % off fails (an entry large enough that 1 % > 0.5 ps)."""
    lib, _ = fresh
    base = lib.read_text()
    for k, ok in ((0.0099, True), (0.0101, False)):
        p = tmp_path / f"{k}.lib"
        p.write_text(_table_entry(base, table, 6, 6, lambda v: v * (1 + side * k)))
        assert (regen.compare_libs(p, lib) == []) == ok, (table, side, k)


@pytest.mark.parametrize("table", ("cell_fall", "rise_transition"))
@pytest.mark.parametrize("side", (+1, -1))
def test_absolute_time_limit_edges(fresh, tmp_path, table, side):
    """A small time entry (1 % < 0.5 ps) 0.49 ps off passes, 0.51 ps off fails."""
    lib, _ = fresh
    base = lib.read_text()
    for d, ok in ((0.00049, True), (0.00051, False)):
        p = tmp_path / f"{d}.lib"
        p.write_text(_table_entry(base, table, 0, 0, lambda v: v + side * d))
        assert (regen.compare_libs(p, lib) == []) == ok, (table, side, d)


def test_other_figures_are_compared(fresh, tmp_path):
    lib, _ = fresh
    base = lib.read_text()
    for pat, rep in ((r"(\brise_capacitance : )([0-9.e-]+)", 1.02), (r"(\bcell_leakage_power : )([0-9.e-]+)", 0.97),
                     (r"(\barea : )([0-9.e-]+)", 1.5)):
        p = tmp_path / "x.lib"
        p.write_text(re.sub(pat, lambda m: f"{m.group(1)}{float(m.group(2)) * rep:.6g}", base, count=1))
        assert regen.compare_libs(p, lib), pat
    p.write_text(base.replace("negative_unate", "positive_unate"))
    assert any("timing_sense" in f for f in regen.compare_libs(p, lib))


def test_a_changed_condition_fails(fresh, tmp_path):
    """The sdf_cond of a conditional arc, or the sense of one, differing from the regeneration fails."""
    lib, _ = fresh
    base = lib.read_text()
    p = tmp_path / "x.lib"
    p.write_text(base.replace("sdf_cond : \"B == 1'b1\";", "sdf_cond : \"(B == 1'b1)\";", 2))
    assert any("sdf_cond" in f for f in regen.compare_libs(p, lib))
    p.write_text(base.replace('when : "B&!CI";', 'when : "!B&CI";', 2))
    assert regen.compare_libs(p, lib)


def test_conditional_tables_are_compared(fresh, tmp_path):
    lib, _ = fresh
    base = lib.read_text()
    a = base.index('when : "!B&CI";', base.index("  cell (FA_X1) {"))
    p = tmp_path / "x.lib"
    p.write_text(base[:a] + _cond_entry(base[a:], lambda v: v * 1.0101))
    faults = regen.compare_libs(p, lib)
    assert len(faults) == 1 and "when !B&CI cell_rise[6,6]" in faults[0], faults


def _cond_entry(text, fn):
    """Entry [6, 6] of the first cell_rise table in `text` changed by fn."""
    m = re.search(r"cell_rise \(\w+\) \{\n.*?values \( \\\n(.*?)\);", text, re.S)
    rows = re.findall(r'"([^"]*)"', m.group(1))
    vals = [x.strip() for x in rows[6].split(",")]
    vals[6] = f"{fn(float(vals[6])):.9g}"
    start = m.start(1) + m.group(1).index(f'"{rows[6]}"')
    return text[:start] + '"' + ", ".join(vals) + '"' + text[start + len(rows[6]) + 2:]
