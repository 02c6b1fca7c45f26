"""LVS judge (kit run_lvs.py, deep): match only when every cross-reference pair in the .lvsdb
is Match AND the log says the netlists match. Just inside: our untouched INV_X1 (and the
TAP|INV_X1|TAP row, where the device-less TAP is judged). Just past: planted faults built
from our own INV_X1/TAP by tests/damage.py, a 2.7 % wrong W in the schematic, and W and L at the LVS setup's tolerance."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from itera_guard import ROOT
import damage as faults
from itera_guard.signoff.arrays import ROW_TOP, row_top
from itera_guard.signoff.lvs import (MATCH_LINE, LvsInputError, cdl_has_devices, judge_files, judge_lvsdb,
                                     run_lvs, run_row_lvs)

CELLS = ("INV_X1", "TAP")
CDL = {c: ROOT / "cells" / c / f"{c}.cdl" for c in CELLS}
ROW = ["TAP", "INV_X1", "TAP"]
pytestmark = pytest.mark.slow


def _both_halves_flag(res):
    """The planted fault is seen by the xref judge and by the log judge, each on its own."""
    xref = [r for r in res.reasons if "Netlists match" not in r]
    log = [r for r in res.reasons if "Netlists match" in r]
    assert xref and log, res.reasons


def test_inv_matches(kit, real_gds, tmp_path):
    res = run_lvs(real_gds / "INV_X1.gds", CDL["INV_X1"], "INV_X1", tmp_path / "run")
    assert res.match, res.summary()
    assert res.lvsdb.is_file() and not res.reasons


def test_each_verdict_term_alone_fails(kit, real_gds, tmp_path):
    """A clean run's files, then one term damaged at a time: the log without its match line (the
    .lvsdb untouched), the .lvsdb's top pair marked as no match (the log untouched). Each alone fails,
    and names its file."""
    res = run_lvs(real_gds / "INV_X1.gds", CDL["INV_X1"], "INV_X1", tmp_path / "run")
    assert res.match and judge_files(res.lvsdb, res.log, "INV_X1") == []
    log = tmp_path / "nomatch.log"
    log.write_text(res.log.read_text().replace(MATCH_LINE, "Netlists don't match."))
    assert judge_files(res.lvsdb, log, "INV_X1") == [f"{log}: no '{MATCH_LINE}' line"]
    # the cross-reference's status of the top pair (1: match) and of one device pair set to 0 (mismatch)
    text = res.lvsdb.read_text()
    db_bad = tmp_path / "nomatch.lvsdb"
    bad = text.replace(" X(INV_X1 INV_X1 1\n", " X(INV_X1 INV_X1 0\n", 1).replace("   D(1 1 1)\n", "   D(1 1 0)\n", 1)
    assert bad.count("\n") == text.count("\n") and bad != text, "the .lvsdb is not as this test expects"
    db_bad.write_text(bad)
    assert judge_files(db_bad, res.log, "INV_X1") == ["circuit INV_X1/INV_X1: Mismatch",
                                                     "INV_X1/INV_X1 device layout $1 <-> schematic N0: Mismatch"]


def test_output_contact_removed_fails(kit, real_gds, tmp_path):
    what = faults.remove_output_contacts(real_gds / "INV_X1.gds", "INV_X1", tmp_path / "INV_X1.gds")
    res = run_lvs(tmp_path / "INV_X1.gds", CDL["INV_X1"], "INV_X1", tmp_path / "run")
    assert not res.match, f"{what}: not caught"
    _both_halves_flag(res)


def test_output_metal_cut_fails(kit, real_gds, tmp_path):
    what = faults.cut_output_metal(real_gds / "INV_X1.gds", "INV_X1", tmp_path / "INV_X1.gds")
    res = run_lvs(tmp_path / "INV_X1.gds", CDL["INV_X1"], "INV_X1", tmp_path / "run")
    assert not res.match, f"{what}: not caught"
    _both_halves_flag(res)


def test_wrong_width_in_schematic_fails(kit, real_gds, tmp_path):
    faults.rewrite_cdl_width(CDL["INV_X1"], tmp_path / "INV_X1.cdl", "W=0.74u", "W=0.72u")
    res = run_lvs(real_gds / "INV_X1.gds", tmp_path / "INV_X1.cdl", "INV_X1", tmp_path / "run")
    assert not res.match
    _both_halves_flag(res)


# The kit LVS setup's tolerance on a MOS device's W and L: its deck (sg13g2.lvs and rule_decks/) sets
# tolerances only for inductors (5 % on w, s, d) and diodes (1 % on A, P), so KLayout's default holds
# for sg13_lv_nmos / sg13_lv_pmos: a relative difference of 1e-6. Found by running the kit LVS on
# INV_X1 with W 0.74 and 1.12 um and L 0.13 um moved by +-0.95e-6 (match) and +-1.05e-6 (no match)
# relative; these cases keep it so.
LVS_REL_TOL = 1e-6


@pytest.mark.parametrize("dev, par, val", [("MN0", "W", 0.74), ("MP0", "L", 0.13)])
@pytest.mark.parametrize("step, ok", [(1.05, False), (-1.05, False), (0.95, True)])
def test_one_device_size_at_the_lvs_tolerance(kit, real_gds, tmp_path, dev, par, val, step, ok):
    """One device's W or L in the schematic moved by 1.05x the LVS setup's tolerance either way fails
    LVS (each of its two judges on its own); 0.95x of it passes. Nothing but LVS looks at this
    schematic, so LVS alone must catch it."""
    text = CDL["INV_X1"].read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith(dev + " "))
    new = f"{val * (1 + step * LVS_REL_TOL):.12g}"
    assert f"{par}={val}u" in line and new != f"{val}"
    (tmp_path / "INV_X1.cdl").write_text(text.replace(line, line.replace(f"{par}={val}u", f"{par}={new}u")))
    res = run_lvs(real_gds / "INV_X1.gds", tmp_path / "INV_X1.cdl", "INV_X1", tmp_path / "run")
    assert res.match is ok, (new, res.reasons)
    if not ok:
        _both_halves_flag(res)


def test_missing_lvsdb_is_a_failure(kit, real_gds, tmp_path):
    shutil.copy(CDL["INV_X1"], tmp_path / "x.cdl")
    (tmp_path / "x.cdl").write_text(CDL["INV_X1"].read_text() + "\n.SUBCKT NOPE A\n.ENDS\n")
    res = run_lvs(real_gds / "INV_X1.gds", tmp_path / "x.cdl", "NOPE", tmp_path / "run")
    assert not res.match
    assert any("LVS database missing" in r for r in res.reasons), res.reasons


def test_row_with_tap_matches(kit, real_gds, tmp_path):
    assert not cdl_has_devices(CDL["TAP"], "TAP") and cdl_has_devices(CDL["INV_X1"], "INV_X1")
    gds = row_top(real_gds, tmp_path / "row.gds")
    res = run_row_lvs(gds, ROW_TOP, ROW, CDL, tmp_path / "lvs")
    assert res.match, res.summary()


def test_row_with_shorting_tap_fails(kit, real_gds, tmp_path):
    d = tmp_path / "gds"
    shutil.copytree(real_gds, d)
    what = faults.short_rails(real_gds / "TAP.gds", "TAP", d / "TAP.gds")
    gds = row_top(d, tmp_path / "row.gds")
    res = run_row_lvs(gds, ROW_TOP, ROW, CDL, tmp_path / "lvs")
    assert not res.match, f"{what}: not caught"
    _both_halves_flag(res)


def test_bad_inputs_are_named(kit, real_gds, tmp_path):
    with pytest.raises(LvsInputError, match="none.cdl: schematic netlist file not found"):
        run_lvs(real_gds / "INV_X1.gds", tmp_path / "none.cdl", "INV_X1", tmp_path / "run")
    with pytest.raises(LvsInputError, match="none.gds: layout file not found"):
        run_lvs(tmp_path / "none.gds", CDL["INV_X1"], "INV_X1", tmp_path / "run")
    with pytest.raises(LvsInputError, match=r"TAP.cdl: no .SUBCKT INV_X1"):
        run_lvs(real_gds / "INV_X1.gds", CDL["TAP"], "INV_X1", tmp_path / "run")


def test_judge_reads_garbage_lvsdb_as_failure(tmp_path):
    f = tmp_path / "x.lvsdb"
    f.write_text("garbage")
    reasons = judge_lvsdb(f, "INV_X1")
    assert reasons and "x.lvsdb" in reasons[0]
    assert "LVS database missing" in judge_lvsdb(tmp_path / "none.lvsdb", "INV_X1")[0]
