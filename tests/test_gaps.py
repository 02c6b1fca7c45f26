"""GAPS.md against the library's specification (library.yaml) and the build: its "Not built yet" table
holds exactly the items itera_guard.libspec finds unbuilt, each with a reason; a built item listed, an
unbuilt one missing, a row twice, a row without its reason, a lost section or a garbled
specification are each caught."""
from __future__ import annotations

import shutil

import pytest
import yaml

from itera_guard import ROOT, libspec

BUILD = ROOT / "build"


@pytest.fixture(scope="module")
def spec():
    return libspec.load()


def test_gaps_lists_exactly_what_is_not_built(spec):
    missing = libspec.unbuilt(spec, build=BUILD)
    assert libspec.gaps_faults(libspec.gaps_rows(ROOT / "GAPS.md"), missing) == []


def test_central_cells_built_today_are_not_listed(spec):
    """INV_X1, XOR2_X1, FA_X1, TAP and LS_DIODE_X1 are built with every view: no row names them."""
    missing = libspec.unbuilt(spec, build=BUILD)
    for c in ("INV_X1", "XOR2_X1", "FA_X1", "TAP", "LS_DIODE_X1"):
        assert not [m for m in missing if m.endswith(f" {c}") or f" of {c}" in m], (c, missing)
    assert "cell COMP42_X1" in missing


def test_a_built_item_listed_fails_and_an_unbuilt_one_missing_fails(spec):
    missing = libspec.unbuilt(spec, build=BUILD)
    rows = libspec.gaps_rows(ROOT / "GAPS.md")
    f = libspec.gaps_faults(rows + ["cell INV_X1"], missing)
    assert f == ["GAPS.md: 'cell INV_X1' is listed but is built or not an item of library.yaml"]
    f = libspec.gaps_faults([r for r in rows if r != "cell COMP42_X1"], missing)
    assert f == ["GAPS.md: 'cell COMP42_X1' is not built and has no row"]
    f = libspec.gaps_faults(rows + [rows[0]], missing)
    assert f == [f"GAPS.md: '{rows[0]}' listed 2 times"]


def test_an_item_built_by_a_copy_leaves_the_list(spec, tmp_path):
    """A copy of the project where one analysis' file exists and one cell is gone: the analysis is
    no longer unbuilt, the cell is."""
    root = tmp_path / "proj"
    (root / "lib").mkdir(parents=True)
    for f in (ROOT / "lib").iterdir():
        shutil.copy(f, root / "lib")
    shutil.copytree(ROOT / "cells", root / "cells")
    shutil.rmtree(root / "cells" / "XOR2_X1")
    (root / "reports").mkdir()
    (root / "reports" / "qcrit.md").write_text("| node | Qcrit (fC) |\n")
    got = libspec.unbuilt(spec, root=root)
    assert "cell XOR2_X1" in got and "analysis critical charge per node" not in got
    assert "cell FA_X1" not in got


def test_a_built_cell_without_a_view_is_listed(spec, tmp_path):
    root = tmp_path / "proj"
    shutil.copytree(ROOT / "lib", root / "lib")
    shutil.copytree(ROOT / "cells", root / "cells")
    lef = root / "lib" / "ig13.lef"
    lef.write_text(lef.read_text().replace("MACRO XOR2_X1\n", "MACRO XOR2_X9\n"))
    got = libspec.unbuilt(spec, root=root)
    assert "view lef of XOR2_X1" in got and "view lef of FA_X1" not in got
    shifter_libs = sorted((root / "lib").glob("ig13_ls_*.lib"))
    for f in shifter_libs:
        f.write_text(f.read_text().replace("cell (LS_DIODE_X1)", "cell (LS_DIODE_X9)"))
    assert "view liberty of LS_DIODE_X1" in libspec.unbuilt(spec, root=root)


def test_a_cell_the_build_did_not_sign_off_is_listed(spec, tmp_path):
    b = tmp_path / "build"
    (b / "signoff").mkdir(parents=True)
    shutil.copytree(BUILD / "gds", b / "gds")
    (b / "signoff" / "verdicts.json").write_text('{"cells": ["INV_X1", "TAP", "FA_X1", "LS_DIODE_X1", '
                                                  '"LS_DIODE_NOTD_X1"]}')
    got = libspec.unbuilt(spec, build=b)
    assert "cell XOR2_X1" in got and "cell INV_X1" not in got
    (b / "signoff" / "verdicts.json").write_text("{")
    with pytest.raises(libspec.LibSpecError, match="verdicts.json"):
        libspec.unbuilt(spec, build=b)


def test_gaps_without_its_section_or_a_reason_fails(tmp_path):
    g = tmp_path / "GAPS.md"
    g.write_text((ROOT / "GAPS.md").read_text().replace(libspec.GAPS_HEAD, "## Something else"))
    with pytest.raises(libspec.LibSpecError, match="no '## Not built yet"):
        libspec.gaps_rows(g)
    g.write_text((ROOT / "GAPS.md").read_text().replace("| cell COMP42_X1 | issue 17", "| cell COMP42_X1 |  | x"))
    with pytest.raises(libspec.LibSpecError, match="cell COMP42_X1' gives no reason"):
        libspec.gaps_rows(g)


@pytest.mark.parametrize("edit, word", [
    (lambda r: r.pop("cells"), "no 'cells'"),
    (lambda r: r["cells"]["INV_X1"].update(kind="gate"), "cell INV_X1: kind"),
    (lambda r: r["views"].append("gdsii"), "views ['gdsii'] unknown"),
    (lambda r: r["analyses"]["critical charge per node"].pop("holds"), "analyses 'critical charge per node'"),
])
def test_bad_specification_is_refused_naming_the_file(tmp_path, edit, word):
    raw = yaml.safe_load(libspec.SPEC_FILE.read_text())
    edit(raw)
    p = tmp_path / "library.yaml"
    p.write_text(yaml.safe_dump(raw))
    with pytest.raises(libspec.LibSpecError) as e:
        libspec.load(p)
    assert str(p) in str(e.value) and word in str(e.value)
    p.write_text("cells: [")
    with pytest.raises(libspec.LibSpecError, match="cannot read"):
        libspec.load(p)


def test_goals_in_code_read_the_specification(spec):
    """The shifter goals (shifters/sweep.py), the width targets (tests/test_row_layout.py,
    bench/gen_seconds.py) take their numbers from library.yaml."""
    from itera_guard.shifters import sweep
    g = spec["goals"]["shifter"]
    assert sweep.GOAL_CELL == g["cell"]
    targets = {k: t for k, _l, t, _c in sweep.GOALS}
    assert targets["floor_tt"] == f"<= {g['floor_tt_mv']:g} mV" and targets["delay_300"] == f"<= {g['delay_300_ns']:g} ns"
    import test_row_layout
    assert test_row_layout.WIDTH_SITES == spec["goals"]["width_sites"]
