"""signoff_all(): every verdict of the build in build/signoff/verdicts.json.

The build's run (`make lib`, stage signoff) is read, not repeated: its verdicts are judged here; the
tools run again only on damaged copies (test_signoff_drc.py, test_signoff_lvs.py, test_signoff_pex.py,
test_ls_signoff.py) and here on an empty folder."""
from __future__ import annotations

import json

import pytest

from itera_guard import ROOT
from itera_guard.signoff import signoff_all
from itera_guard.signoff.arrays import ABUT_TOP, ROW_TOP, ls_top_name

pytestmark = pytest.mark.slow


def test_signoff_all_on_our_build():
    f = ROOT / "build" / "signoff" / "verdicts.json"
    if not f.is_file():
        pytest.fail(f"{f} missing: run `make lib` (the signoff stage) first")
    v = json.loads(f.read_text())
    from itera_guard.layout.build import cell_names, is_level_shifter
    shifters = sorted(c for c in cell_names() if is_level_shifter(c))
    assert shifters == ["LS_DIODE_NOTD_X1", "LS_DIODE_X1"]
    assert set(v["drc"]) == {ROW_TOP, ABUT_TOP} | {ls_top_name(c) for c in shifters}
    assert set(v["lvs"]) == set(cell_names()) == {"INV_X1", "XOR2_X1", "FA_X1", "TAP", *shifters}
    assert v["lvs"]["TAP"]["in_context"] == ROW_TOP
    assert set(v["template"]) == set(v["lvs"]) and not any(v["template"].values())
    assert all(v["pex"][c]["claim"]["resistance"] == "none"
               and set(v["pex"][c]["pins"]) == {"A", "Y", "VddL", "VddH", "VSS"} for c in shifters)
    assert set(v["extraction"]) == set(v["lvs"]) - {"TAP"} and all(g["pass"] for g in v["extraction"].values())
    assert v["pex"]["INV_X1"]["path"] == str(ROOT / "build" / "pex" / "INV_X1" / "INV_X1.pex.spice")
    assert v["pass"], json.dumps(v, indent=1)[:3000]


def test_signoff_all_without_layout_fails_named(tmp_path):
    v = signoff_all(tmp_path)
    assert not v["pass"] and "INV_X1.gds" in v["error"]
    assert json.loads((tmp_path / "signoff" / "verdicts.json").read_text())["pass"] is False
