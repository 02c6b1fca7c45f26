"""The committed views in lib/ are the ones the build regenerates (build/lib, written by `make lib`).
LEF: tests/test_lef_views.py (byte-equal to the GDS); Liberty: tests/test_char_regen.py (1 % / 0.5 ps)."""
from __future__ import annotations

import pytest

from itera_guard import ROOT
from itera_guard.views.cdl import write_cdl


def test_committed_cdl_is_the_cell_schematics(tmp_path):
    fresh = write_cdl(tmp_path / "ig13.cdl")
    assert (ROOT / "lib" / "ig13.cdl").read_text() == fresh.read_text()


@pytest.mark.parametrize("name", ["lib/ig13.v", "lib/ig13.lef", "lib/ig13.cdl",
                                  "reports/cells_vs_kit.md", "reports/block.md", "reports/ls_diode.md",
                                  "reports/extraction.md"])
def test_committed_view_equals_build(name):
    built = ROOT / "build" / name
    if not built.is_file():
        pytest.fail(f"{built} missing: run `make lib` first")
    assert (ROOT / name).read_text() == built.read_text(), \
        f"{name} differs from the regenerated build/{name}: run `make views` and commit"
