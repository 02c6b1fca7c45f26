"""signoff_all(): every verdict of the build in build/signoff/verdicts.json."""
from __future__ import annotations

import json
import shutil

import pytest

from itera_guard import ROOT
from itera_guard.signoff import signoff_all
from itera_guard.signoff.arrays import ABUT_TOP, ROW_TOP, ls_top_name

pytestmark = pytest.mark.slow


def test_signoff_all_on_our_build(kit, tmp_path):
    (tmp_path / "gds").mkdir()
    from itera_guard.layout.build import cell_names
    for f in [f"{c}.gds" for c in cell_names()] + ["ig13.gds"]:
        src = ROOT / "build" / "gds" / f
        if not src.is_file():
            pytest.fail(f"{src} missing: run `make lib` first")
        shutil.copy(src, tmp_path / "gds")
    v = signoff_all(tmp_path)
    on_disk = json.loads((tmp_path / "signoff" / "verdicts.json").read_text())
    assert on_disk["pass"] == v["pass"]
    shifters = ["LS_DIODE_NOTD_X1", "LS_DIODE_X1"]
    assert set(v["drc"]) == {ROW_TOP, ABUT_TOP} | {ls_top_name(c) for c in shifters}
    assert set(v["lvs"]) == {"INV_X1", "XOR2_X1", "FA_X1", "TAP", *shifters}
    assert v["lvs"]["TAP"]["in_context"] == ROW_TOP
    assert set(v["template"]) == set(v["lvs"]) and not any(v["template"].values())
    assert all(v["pex"][c]["claim"]["resistance"] == "none"
               and set(v["pex"][c]["pins"]) == {"A", "Y", "VddL", "VddH", "VSS"} for c in shifters)
    assert set(v["extraction"]) == set(v["lvs"]) - {"TAP"} and all(g["pass"] for g in v["extraction"].values())
    assert v["pex"]["INV_X1"]["path"] == str(tmp_path / "pex" / "INV_X1" / "INV_X1.pex.spice")
    assert v["pass"], json.dumps(v, indent=1)[:3000]


def test_signoff_all_without_layout_fails_named(tmp_path):
    v = signoff_all(tmp_path)
    assert not v["pass"] and "INV_X1.gds" in v["error"]
    assert json.loads((tmp_path / "signoff" / "verdicts.json").read_text())["pass"] is False
