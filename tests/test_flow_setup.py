"""Flow set-up without running the flow: the run-time platform copy, the sign-off GDS pin
datatype, and clear errors for missing library views."""
from __future__ import annotations

import shutil

import klayout.db as db
import pytest

from itera_guard import ROOT
from itera_guard.flow import OVERRIDES, STOCK, FlowError, library_files, prepare_platform, run_orfs, signoff_gds


def test_platform_copy_is_stock_plus_ours(worker_dir):
    flow = worker_dir / "setup_flow"
    p = prepare_platform(flow)
    assert p == flow / "platform"
    for rel in STOCK:
        assert (p / rel).is_file(), rel
    for f in OVERRIDES.iterdir():
        assert (p / f.name).read_bytes() == f.read_bytes(), f.name
    # nothing of the stock platform replaces ours, and the big stock views are not copied
    assert not (p / "lib").exists() and not (p / "gds").exists()
    assert [x.name for x in (p / "lef").iterdir()] == ["sg13g2_tech.lef"]


def test_pins_on_datatype_16_are_copied_to_2(worker_dir):
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("T")
    c.shapes(ly.layer(10, 0)).insert(db.Box(0, 0, 200, 720))
    c.shapes(ly.layer(10, 16)).insert(db.Box(0, 0, 200, 720))
    src = worker_dir / "dt16.gds"
    ly.write(str(src))
    out = signoff_gds(src, worker_dir / "dt16_pins.gds")
    assert out == worker_dir / "dt16_pins.gds"
    r = db.Layout()
    r.read(str(out))
    assert r.top_cell().shapes(r.find_layer(10, 2)).size() == 1
    ok = worker_dir / "dt2.gds"
    shutil.copy(out, ok)
    r.top_cell().shapes(r.find_layer(10, 16)).clear()
    r.write(str(ok))
    assert signoff_gds(ok, worker_dir / "unused.gds") == ok  # nothing to copy: the file itself


def test_missing_library_view_is_named(worker_dir, monkeypatch):
    for k in ("IG_LEF", "IG_LIB", "IG_GDS", "IG_CDL"):
        monkeypatch.delenv(k, raising=False)
    lib = library_files(worker_dir / "no_gds_here")
    assert lib["IG_GDS"] == str(worker_dir / "no_gds_here" / "ig13.gds")
    assert lib["IG_LEF"] == str(ROOT / "lib" / "ig13.lef")
    with pytest.raises(FlowError, match=r"no_gds_here/ig13\.gds: library file IG_GDS not found"):
        run_orfs(worker_dir / "setup_missing", lib)
