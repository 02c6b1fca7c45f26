"""Kit DRC and LVS of the double-height shifters, judged from the tools' result files.

Just inside: each shifter in every context of arrays.ls_top (between TAP columns; abutted by INV_X1
and by TAP in both its rows, in N, FN, S, FS; under and over a row of row cells; two side by side
N|FN, FN|N, N|N) has zero violations; each matches its CDL with VddL and VddH distinct; a second
sizing of LS_DIODE_X1 (tests/cases) is clean; a Metal1 box exactly M1.b from the VSS rail passes.
Just past: the split output-inverter gates tied together (LVS); VddL joined to VddH (LVS); the same
Metal1 box 5 nm closer (DRC)."""
from __future__ import annotations

import pytest

from itera_guard import ROOT
from itera_guard.layout.build import write_cell
import damage as faults
from itera_guard.signoff.arrays import ls_top, ls_top_name
from itera_guard.signoff.drc import run_drc
from itera_guard.signoff.lvs import run_lvs

pytestmark = pytest.mark.slow
SHIFTERS = ("LS_DIODE_X1", "LS_DIODE_NOTD_X1")
CDL = {c: ROOT / "cells" / c / f"{c}.cdl" for c in SHIFTERS}


@pytest.mark.parametrize("cell", SHIFTERS)
def test_shifter_clean_in_every_context(kit, real_gds, tmp_path, cell):
    top = ls_top(real_gds, tmp_path / "ctx.gds", cell)
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(top))
    insts = [ly.cell(i.cell_index).name for i in ly.cell(ls_top_name(cell)).each_inst()]
    assert insts.count(cell) == 1 + 8 + 1 + 6          # every context named in the docstring
    assert insts.count("INV_X1") >= 8 and insts.count("TAP") >= 12
    r = run_drc(top, ls_top_name(cell), tmp_path / "drc")
    assert r.clean, r.summary()


@pytest.mark.parametrize("cell", SHIFTERS)
def test_shifter_matches_its_schematic(kit, real_gds, tmp_path, cell):
    r = run_lvs(real_gds / f"{cell}.gds", CDL[cell], cell, tmp_path / "run")
    assert r.match, r.summary()
    log = r.log.read_text()
    assert "VddL" in (tmp_path / "run" / f"{cell}_extracted.cir").read_text()
    assert "Netlists match" in log


def _flagged_by_both(res):
    xref = [r for r in res.reasons if "Netlists match" not in r]
    log = [r for r in res.reasons if "Netlists match" in r]
    assert xref and log, res.reasons


def test_output_gates_tied_together_fails(kit, tmp_path):
    """A layout whose output NMOS and PMOS share one gate net (n2) against the split-gate CDL."""
    tied = tmp_path / "tied.cdl"
    faults.rewrite_cdl(CDL["LS_DIODE_X1"], tied, "MM10 Y n4 VddH", "MM10 Y n2 VddH")
    gds = write_cell("LS_DIODE_X1", tmp_path, tied)
    assert run_lvs(gds, tied, "LS_DIODE_X1", tmp_path / "self").match   # drawn as described
    res = run_lvs(gds, CDL["LS_DIODE_X1"], "LS_DIODE_X1", tmp_path / "run")
    assert not res.match
    _flagged_by_both(res)


@pytest.mark.parametrize("cell", SHIFTERS)
def test_vddl_joined_to_vddh_fails(kit, real_gds, tmp_path, cell):
    out = tmp_path / f"{cell}.gds"
    what = faults.join_vddl_to_vddh(real_gds / f"{cell}.gds", cell, out)
    res = run_lvs(out, CDL[cell], cell, tmp_path / "run")
    assert not res.match, f"{what}: not caught"
    _flagged_by_both(res)


@pytest.mark.parametrize("space, ok", [(0.180, True), (0.175, False)])
def test_metal1_spacing_inside_the_shifter(kit, real_gds, tmp_path, space, ok):
    out = tmp_path / "m1.gds"
    faults.add_metal1_above_rail(real_gds / "LS_DIODE_X1.gds", "LS_DIODE_X1", out, space)
    r = run_drc(out, "LS_DIODE_X1", tmp_path / "drc")
    assert r.clean is ok, r.summary()
    if not ok:
        assert set(r.per_rule) == {"M1.b"}, r.per_rule


def test_second_sizing_is_clean(kit, tmp_path):
    """A changed W, L or finger count in the CDL rebuilds a DRC- and LVS-clean cell."""
    cdl = ROOT / "tests" / "cases" / "LS_DIODE_X1_sizing2.cdl"
    gds = write_cell("LS_DIODE_X1", tmp_path, cdl)
    assert gds.read_bytes() != (ROOT / "build" / "gds" / "LS_DIODE_X1.gds").read_bytes()
    assert run_lvs(gds, cdl, "LS_DIODE_X1", tmp_path / "lvs").match
    r = run_drc(gds, "LS_DIODE_X1", tmp_path / "drc")
    assert r.clean, r.summary()
    wrong = run_lvs(gds, CDL["LS_DIODE_X1"], "LS_DIODE_X1", tmp_path / "lvs_wrong")
    assert not wrong.match                      # the sizes really differ
