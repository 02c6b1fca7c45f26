"""Item 8: reports/inv_x1_vs_kit.md is current: its Liberty columns are the committed and kit
Liberty values at the stated points, and its bench column for the kit netlist reproduces."""
from __future__ import annotations

import re

import pytest

from itera_guard import ROOT
from itera_guard.char import kit_compare, spice
from itera_guard.views.liberty import lookup, read_liberty

REPORT = ROOT / "reports" / "inv_x1_vs_kit.md"
LIB = ROOT / "lib" / "ig13_typ_1p20V_25C.lib"


def _rows():
    rows = re.findall(r"^\| ([0-9.]+) \| ([0-9.]+) \| (cell_rise|cell_fall) \| ([0-9.]+) \| ([0-9.]+) \| "
                      r"([0-9.]+) \| ([0-9.]+) \|$", REPORT.read_text(), re.M)
    assert len(rows) == 2 * len(kit_compare.POINTS)
    return [(float(s), float(c), t, *map(float, v)) for s, c, t, *v in rows]


def test_report_liberty_columns_are_current(kit, worker_dir):
    ours = read_liberty(LIB)["INV_X1"]["arcs"][("A", "Y")]
    theirs = kit_compare.kit_cell_tables(run_dir=worker_dir / "kitlib")["arcs"][("A", "Y")]
    for s, c, t, lo, lk, _bo, _bk in _rows():
        assert lo == pytest.approx(lookup(ours[t], s, c) * 1e3, abs=0.006), (s, c, t)
        assert lk == pytest.approx(lookup(theirs[t], s, c) * 1e3, abs=0.006), (s, c, t)
    assert "| INV_X1 (ours) | %.4f |" % read_liberty(LIB)["INV_X1"]["area"] in REPORT.read_text()


def test_report_kit_bench_column_reproduces(kit, worker_dir):
    net = spice.read_subckt(kit / kit_compare.KIT_SPICE, kit_compare.KIT_CELL)
    s, c = kit_compare.POINTS[0]
    got = kit_compare.bench(net, s, c, worker_dir / "kitbench")
    for s_, c_, t, _lo, _lk, _bo, bk in _rows():
        if (s_, c_) == (s, c):
            assert bk == pytest.approx(got[t] * 1e3, abs=0.006), t
