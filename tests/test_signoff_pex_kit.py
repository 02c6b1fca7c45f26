"""The same Magic flow (C only, every coupling, no R) extracts a named kit cell out of the kit's library GDS (read in place).
Judged by its output file: the pins and the device count of the kit's CDL entry, its claim line.
Planted: a wrong cell name, a wrong GDS or CDL path, a run folder inside the kit, a schematic with
one device more or one fewer (the device-count gate just past its limit on each side)."""
from __future__ import annotations

import re
import shutil

import klayout.db as db
import pytest

from itera_guard import ROOT
from itera_guard.char import kit_compare
from itera_guard.signoff.lvs import cdl_devices
from itera_guard.signoff.pex import PexError, cdl_pins, extract, extract_cell

CELLS = {"sg13g2_inv_1": 2, "sg13g2_xor2_1": 10, "sg13g2_a22oi_1": 8}


@pytest.fixture(scope="module")
def kit_files(kit):
    return kit / kit_compare.KIT_GDS, kit / kit_compare.KIT_CDL


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_kit_cell_extracts_like_ours(kit_files, tmp_path, cell):
    gds, cdl = kit_files
    r = extract_cell(gds, cell, tmp_path / cell, cdl)
    assert r.path == tmp_path / cell / f"{cell}.pex.spice" and r.path.is_file()
    assert sorted(r.pins) == sorted(cdl_pins(cdl, cell))
    assert r.counts["X"] == CELLS[cell] == cdl_devices(cdl, cell)
    assert r.claim["resistance"] == "none" and r.counts["R"] == 0 and r.counts["C"] > 0
    # the devices are the kit's (widths from its schematic), as Magic writes them
    want = sorted(float(w) for w in re.findall(r"w=([0-9.]+)[nu]", _subckt(cdl, cell)))
    want = sorted(w / 1000 if w > 10 else w for w in want)   # 740.00n -> 0.74 (um)
    got = sorted(float(w) for w in re.findall(r" w=([0-9.]+)u", r.path.read_text()))
    assert got == pytest.approx(want)
    # Magic saw only this cell: its run copy holds one top cell, the named one
    ly = db.Layout()
    ly.read(str(tmp_path / cell / f"{cell}.magic.gds"))
    assert [c.name for c in ly.top_cells()] == [cell]


def _subckt(cdl, cell):
    return re.search(rf"^\.SUBCKT {cell} .*?^\.ENDS", cdl.read_text(), re.M | re.S).group(0)


def test_wrong_cell_or_path_is_named(kit_files, tmp_path):
    gds, cdl = kit_files
    with pytest.raises(PexError, match=r"sg13g2_stdcell.cdl: no .SUBCKT sg13g2_xor2_9"):
        extract_cell(gds, "sg13g2_xor2_9", tmp_path / "x", cdl)
    with pytest.raises(PexError, match=r"nope.gds: layout file not found"):
        extract_cell(gds.with_name("nope.gds"), "sg13g2_inv_1", tmp_path / "x", cdl)
    with pytest.raises(PexError, match=r"nope.cdl: schematic \(CDL\) not found"):
        extract_cell(gds, "sg13g2_inv_1", tmp_path / "x", cdl.with_name("nope.cdl"))
    # in the schematic but not in the layout: Magic would extract an empty new cell and exit 0
    only_cdl = tmp_path / "extra.cdl"
    only_cdl.write_text(_subckt(cdl, "sg13g2_inv_1").replace("sg13g2_inv_1", "sg13g2_inv_77") + "\n")
    with pytest.raises(PexError, match=r"sg13g2_stdcell.gds: no cell 'sg13g2_inv_77'"):
        extract_cell(gds, "sg13g2_inv_77", tmp_path / "x", only_cdl)


def test_run_folder_inside_the_kit_is_refused(kit_files, kit):
    gds, cdl = kit_files
    with pytest.raises(PexError, match="use a folder under build/"):
        extract_cell(gds, "sg13g2_inv_1", kit / "libs.ref" / "pex_here", cdl)
    assert not (kit / "libs.ref" / "pex_here").exists()


@pytest.mark.parametrize("delta,ok", [(0, True), (1, False), (-1, False)])
def test_device_count_gate(kit_files, tmp_path, delta, ok):
    """The extraction must hold exactly the schematic's device count: one more or one fewer fails."""
    gds, cdl = kit_files
    lines = _subckt(cdl, "sg13g2_xor2_1").splitlines()
    dev = [ln for ln in lines if ln.startswith("M")]
    if delta > 0:
        lines.insert(-1, dev[0].replace("MN0 ", "MN9 ", 1))
    elif delta < 0:
        lines.remove(dev[-1])
    mine = tmp_path / "xor2.cdl"
    mine.write_text("\n".join(lines) + "\n")
    assert cdl_devices(mine, "sg13g2_xor2_1") == 10 + delta
    if ok:
        assert extract_cell(gds, "sg13g2_xor2_1", tmp_path / "x", mine).counts["X"] == 10
    else:
        with pytest.raises(PexError, match=rf"10 devices extracted, the schematic has {10 + delta}"):
            extract_cell(gds, "sg13g2_xor2_1", tmp_path / "x", mine)


def test_our_cells_unchanged_by_the_library_mode(kit, tmp_path):
    """For our cell GDS (one top cell) both modes give the same netlist (the same elements: Magic
    numbers and orders its coupling capacitors differently from run to run)."""
    src = ROOT / "build" / "gds" / "INV_X1.gds"
    if not src.is_file():
        pytest.fail(f"{src} missing: run `make lib` (the layout stage) first")
    shutil.copy(src, tmp_path / "INV_X1.gds")
    a = extract(tmp_path / "INV_X1.gds", "INV_X1", tmp_path / "a")
    b = extract(tmp_path / "INV_X1.gds", "INV_X1", tmp_path / "b", only_cell=True, expected_devices=2)
    def elements(path):
        return sorted(" ".join(ln.split()[1:]) for ln in path.read_text().splitlines() if ln and ln[0] in "XRC")
    assert elements(a.path) == elements(b.path) and len(elements(a.path)) == sum(a.counts.values())
