"""No kit cell in our library: Activ/GatPoly/Metal1 XOR against every kit standard cell,
aligned at prBoundary, N and FN. Planted: renamed kit cells (moved, mirrored) in a scratch
library under tmp (never committed) must be caught."""
from __future__ import annotations


import klayout.db as db
import pytest

from itera_guard import ROOT
import damage as faults
from itera_guard.signoff.nokitcopy import KIT_GDS, NoKitCopyError, check_no_kit_copy

LIB = ROOT / "build" / "gds" / "ig13.gds"


def test_our_library_has_no_kit_cell(kit):
    if not LIB.is_file():
        pytest.fail(f"{LIB} missing: run `make lib` first")
    from itera_guard.layout.build import cell_names
    cells = cell_names()
    assert {"LS_DIODE_X1", "LS_DIODE_NOTD_X1", "INV_X1", "TAP"} <= set(cells)
    v = check_no_kit_copy(LIB, cells)
    assert v.ok, v.copies
    assert v.compared >= len(cells) * 2 * 80   # cells x ~84 kit cells x (N, FN)
    assert all(best[2] > 0 for best in v.closest.values())


@pytest.mark.parametrize("kit_cell,mirror,offset,orient", [
    ("sg13g2_inv_1", False, (5.0, 3.0), "N"),
    ("sg13g2_nand2_1", True, (-2.0, 7.0), "FN"),
    ("sg13g2_dfrbp_1", False, (0.0, 0.0), "N"),
])
def test_renamed_kit_cell_is_caught(kit, tmp_path, kit_cell, mirror, offset, orient):
    scratch = tmp_path / "scratch_lib.gds"
    faults.copy_kit_cell(kit / KIT_GDS, kit_cell, "INV_X1", scratch, mirror, offset)
    v = check_no_kit_copy(scratch)
    assert not v.ok and ("INV_X1", kit_cell, orient) in v.copies, v.copies


def test_cell_without_boundary_is_named(kit, tmp_path):
    ly = db.Layout()
    ly.dbu = 0.001
    ly.create_cell("NOBND").shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 100, 100))
    ly.write(str(tmp_path / "nob.gds"))
    with pytest.raises(NoKitCopyError, match="nob.gds: cell 'NOBND' has no prBoundary"):
        check_no_kit_copy(tmp_path / "nob.gds")
    with pytest.raises(NoKitCopyError, match="none.gds: library GDS not found"):
        check_no_kit_copy(tmp_path / "none.gds")
