"""Magic extraction: the netlist lands at <run_dir>/<cell>.pex.spice with parasitic C (and R
where extresist holds), its pins parsed from the .subckt line and checked against the CDL.
Planted: a pin label moved off its shape, missing/empty/truncated netlists, unknown cell."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from itera_guard import ROOT
from itera_guard.signoff import faults
from itera_guard.signoff.pex import PexError, cdl_pins, extract, read_netlist

CELLS = ("INV_X1", "TAP")
CDL = {c: ROOT / "cells" / c / f"{c}.cdl" for c in CELLS}


def test_inv_rc_extraction(kit, real_gds, tmp_path):
    pins = cdl_pins(CDL["INV_X1"], "INV_X1")
    r = extract(real_gds / "INV_X1.gds", "INV_X1", tmp_path / "pex", True, pins)
    assert r.path == tmp_path / "pex" / "INV_X1.pex.spice" and Path(r).is_file()
    assert sorted(r.pins) == sorted(pins) == ["A", "VDD", "VSS", "Y"]
    assert r.counts["X"] == 2 and r.counts["C"] > 0
    assert r.resistance and r.counts["R"] > 0, r.r_note
    text = r.path.read_text()
    assert "sg13_lv_nmos" in text and "w=0.74u" in text and "w=1.12u" in text


def test_inv_c_only(kit, real_gds, tmp_path):
    r = extract(real_gds / "INV_X1.gds", "INV_X1", tmp_path / "pex", False,
                cdl_pins(CDL["INV_X1"], "INV_X1"))
    assert not r.resistance and r.counts["R"] == 0 and r.counts["C"] > 0


def test_tap_extracts_without_devices(kit, real_gds, tmp_path):
    r = extract(real_gds / "TAP.gds", "TAP", tmp_path / "pex", True, cdl_pins(CDL["TAP"], "TAP"))
    assert sorted(r.pins) == ["VDD", "VSS"] and r.counts["X"] == 0


def test_label_off_pin_is_caught(kit, real_gds, tmp_path):
    faults.move_label(real_gds / "INV_X1.gds", "INV_X1", tmp_path / "INV_X1.gds", "Y", 0, 3.0)
    with pytest.raises(PexError, match=r"INV_X1.pex.spice: pins .*missing \['Y'\]"):
        extract(tmp_path / "INV_X1.gds", "INV_X1", tmp_path / "pex", False,
                cdl_pins(CDL["INV_X1"], "INV_X1"))


def test_unknown_cell_is_named(kit, real_gds, tmp_path):
    with pytest.raises(PexError, match=r"INV_X1.gds: no cell 'NAND2_X1'"):
        extract(real_gds / "INV_X1.gds", "NAND2_X1", tmp_path / "pex", False)
    with pytest.raises(PexError, match=r"none.gds: layout file not found"):
        extract(tmp_path / "none.gds", "INV_X1", tmp_path / "pex", False)


@pytest.mark.parametrize("text,msg", [
    (None, "missing or empty"),
    ("", "missing or empty"),
    ("* only a comment\n", r"no '.subckt INV_X1' line"),
    (".subckt INV_X1 A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n", "no '.ends'"),
    (".subckt INV_X1\n.ends\n", "has no pins"),
])
def test_bad_netlists_are_named(tmp_path, text, msg):
    f = tmp_path / "INV_X1.pex.spice"
    if text is not None:
        f.write_text(text)
    with pytest.raises(PexError, match=msg) as e:
        read_netlist(f, "INV_X1")
    assert str(f) in str(e.value)


def test_continuation_lines_are_joined(tmp_path):
    f = tmp_path / "x.spice"
    f.write_text(".subckt INV_X1 VSS VDD\n+ Y A\nC0 Y VSS 1f\nR0 Y Y.t0 2\n.ends\n")
    pins, counts = read_netlist(f, "INV_X1")
    assert pins == ["VSS", "VDD", "Y", "A"] and counts == {"X": 0, "R": 1, "C": 1}
