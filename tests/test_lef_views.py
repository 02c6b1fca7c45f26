"""lib/ig13.lef is written from the final GDS: the committed file equals the regenerated one byte
for byte (planted: one coordinate 5 nm off, a lost final newline), the writer is deterministic,
and bad GDS input is reported with the file and the fault."""
from __future__ import annotations

import shutil
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from itera_guard import ROOT
from itera_guard.template import load
from itera_guard.views.lef import (GDS_DIR, LEF_FILE, LefError, check_lef, lef_text, read_lef)

T = load()


def draw_cell(path: Path, name: str, width: float = 1.44, pins: dict | None = None, *, label_off=False,
              extra_label=None, boundary=(0.0, 0.0), two_tops=False, pin_outside_drawing=False) -> Path:
    """A test cell: prBoundary, Metal1 rails with pin+label, and Metal1 signal pins {name: (x1,y1,x2,y2)}."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(name)
    L = lambda n: ly.layer(*T.layer(n))
    um = lambda v: int(round(v * 1000))
    box = lambda r: db.Box(um(r[0]), um(r[1]), um(r[2]), um(r[3]))
    bx, by = boundary
    c.shapes(L("prBoundary")).insert(box((bx, by, bx + width, by + T.height)))
    shapes = {"VSS": (0, -0.22, width, 0.22), "VDD": (0, T.height - 0.22, width, T.height + 0.22)}
    shapes.update(pins or {})
    for net, r in shapes.items():
        if not (pin_outside_drawing and net not in ("VDD", "VSS")):
            c.shapes(L("Metal1")).insert(box(r))
        c.shapes(L("Metal1_pin")).insert(box(r))
        x, y = ((r[0] + r[2]) / 2, (r[1] + r[3]) / 2)
        if label_off and net not in ("VDD", "VSS"):
            x = r[2] + 0.3
        c.shapes(L("Metal1_label")).insert(db.Text(net, db.Trans(um(x), um(y))))
    if extra_label:
        c.shapes(L("Metal1_label")).insert(db.Text(extra_label, db.Trans(um(shapes["VSS"][0] + 0.1), 0)))
    if two_tops:
        ly.create_cell("STRAY")
    ly.write(str(path))
    return path


def cells_dir(root: Path, spec: dict[str, dict]) -> Path:
    d = root / "cells"
    if d.exists():
        shutil.rmtree(d)
    for name, meta in spec.items():
        (d / name).mkdir(parents=True)
        (d / name / "cell.yaml").write_text(yaml.safe_dump(dict(name=name, **meta)))
    return d


@pytest.fixture()
def lib(worker_dir):
    """A two-cell test library (an inverter-like cell and a tap) in this worker's folder."""
    root = worker_dir / "lef_lib"
    if root.exists():
        shutil.rmtree(root)
    g = root / "gds"
    g.mkdir(parents=True)
    draw_cell(g / "INV_X1.gds", "INV_X1", pins={"A": (0.615, 1.5, 0.825, 2.2), "Y": (1.095, 0.8, 1.305, 3.4)})
    draw_cell(g / "TAP.gds", "TAP", width=0.48)
    cd = cells_dir(root, {"INV_X1": {"inputs": ["A"], "outputs": {"Y": "!A"}}, "TAP": {"inputs": [], "outputs": {}}})
    return root, g, cd


def test_committed_lef_equals_regenerated(kit):
    for c in ("INV_X1", "TAP"):
        assert (GDS_DIR / f"{c}.gds").is_file(), f"{GDS_DIR / c}.gds missing: run `make lib` first"
    assert check_lef() == []


def test_committed_lef_content(kit):
    L = read_lef(LEF_FILE)
    s = T["site"]
    assert L["sites"] == {s["name"]: (round(s["width"] * 1000), round(s["height"] * 1000))}
    from itera_guard.layout.build import cell_names
    assert set(L["macros"]) == set(cell_names())
    inv, tap = L["macros"]["INV_X1"], L["macros"]["TAP"]
    assert inv["class"] == "CORE" and tap["class"] == "CORE WELLTAP"
    assert inv["size"] == (1440, 4200) and tap["size"] == (480, 4200)
    assert inv["site"] == tap["site"] == s["name"]
    assert {p: (v["direction"], v["use"]) for p, v in inv["pins"].items()} == {
        "A": ("INPUT", "SIGNAL"), "Y": ("OUTPUT", "SIGNAL"), "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
    for m in (inv, tap):  # rails: 0.44 wide, centred on y = 0 and y = 4.20, full width
        assert (0, -220, m["size"][0], 220) in m["pins"]["VSS"]["rects"]["Metal1"]
        assert (0, 3980, m["size"][0], 4420) in m["pins"]["VDD"]["rects"]["Metal1"]
    text = LEF_FILE.read_text()
    from itera_guard.signoff.arrays import row_cells
    # two rails per row cell, three per shifter (VSS twice, VddH)
    assert text.count("SHAPE ABUTMENT ;") == 2 * len(row_cells()) + 2 * 2


@pytest.mark.parametrize("cell", ["LS_DIODE_X1", "LS_DIODE_NOTD_X1"])
def test_committed_lef_shifter(kit, cell):
    """A double-height macro on IgCoreSite: VSS on both outer rails, VddH on the middle one, VddL on
    Metal3 only, A and Y on Metal1."""
    m = read_lef(LEF_FILE)["macros"][cell]
    s, ls = T["site"], T["level_shifter"]
    h = round(ls["height"] * 1000)
    assert m["site"] == s["name"] and m["size"][1] == h == 2 * round(s["height"] * 1000)
    assert m["size"][0] % round(s["width"] * 1000) == 0
    w = m["size"][0]
    assert {p: (v["direction"], v["use"]) for p, v in m["pins"].items()} == {
        "A": ("INPUT", "SIGNAL"), "Y": ("OUTPUT", "SIGNAL"), "VddH": ("INOUT", "POWER"),
        "VddL": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
    assert sorted(m["pins"]["VSS"]["rects"]["Metal1"]) == [(0, -220, w, 220), (0, h - 220, w, h + 220)]
    assert m["pins"]["VddH"]["rects"] == {"Metal1": [(0, h // 2 - 220, w, h // 2 + 220)]}
    v = ls["vddl"]
    assert m["pins"]["VddL"]["rects"] == {"Metal3": [(0, round((v["y"] - v["width"] / 2) * 1000), w,
                                                      round((v["y"] + v["width"] / 2) * 1000))]}
    assert set(m["pins"]["A"]["rects"]) == set(m["pins"]["Y"]["rects"]) == {"Metal1"}


@pytest.mark.parametrize("old, new", [
    ("RECT 0 -0.22 1.44 0.22 ;", "RECT 0 -0.22 1.445 0.22 ;"),   # one coordinate 5 nm off
    ("CLASS CORE WELLTAP ;", "CLASS CORE ;"),
    ("END LIBRARY\n", "END LIBRARY"),                              # final newline lost
])
def test_edited_lef_fails_the_gate(kit, worker_dir, old, new):
    text = LEF_FILE.read_text()
    assert old in text
    f = worker_dir / "ig13_edited.lef"
    f.write_text(text.replace(old, new, 1))
    faults = check_lef(lef=f)
    assert faults and str(f) in faults[0]


def test_writer_is_deterministic_and_follows_inputs(lib):
    root, g, cd = lib
    a = lef_text(g, cd)
    assert a == lef_text(g, cd)
    f = root / "x.lef"
    f.write_text(a)
    assert check_lef(g, f, cd) == []
    L = read_lef(f)
    inv = L["macros"]["INV_X1"]
    assert inv["pins"]["A"]["rects"]["Metal1"] == [(615, 1500, 825, 2200)]
    assert inv["pins"]["Y"]["direction"] == "OUTPUT"
    assert L["macros"]["TAP"]["class"] == "CORE WELLTAP"
    # the GDS moved by 5 nm: the committed LEF no longer matches
    draw_cell(g / "INV_X1.gds", "INV_X1", pins={"A": (0.62, 1.5, 0.83, 2.2), "Y": (1.095, 0.8, 1.305, 3.4)})
    assert check_lef(g, f, cd)


def test_obs_is_metal_not_in_pins(lib):
    root, g, cd = lib
    ly = db.Layout()
    ly.read(str(g / "INV_X1.gds"))
    ly.top_cell().shapes(ly.layer(8, 0)).insert(db.Box(230, 500, 490, 760))
    ly.write(str(g / "INV_X1.gds"))
    f = root / "obs.lef"
    f.write_text(lef_text(g, cd))
    assert read_lef(f)["macros"]["INV_X1"]["obs"] == {"Metal1": [(230, 500, 490, 760)]}


@pytest.mark.parametrize("kw, word", [
    (dict(label_off=True), "touches no Metal1 label"),
    (dict(extra_label="Z"), "carries labels"),
    (dict(boundary=(0.005, 0.0)), "lower-left"),
    (dict(width=1.45), "not a multiple of the site width"),
    (dict(two_tops=True), "top cells"),
    (dict(pin_outside_drawing=True), "not covered by Metal1 drawing"),
])
def test_bad_gds_names_file_and_fault(lib, kw, word):
    root, g, cd = lib
    f = draw_cell(g / "INV_X1.gds", "INV_X1", pins={"A": (0.615, 1.5, 0.825, 2.2), "Y": (1.095, 0.8, 1.305, 3.4)}, **kw)
    with pytest.raises(LefError) as e:
        lef_text(g, cd)
    assert str(f) in str(e.value) and word in str(e.value), str(e.value)


def test_missing_gds_and_pin_names_file(lib):
    root, g, cd = lib
    (g / "TAP.gds").unlink()
    with pytest.raises(LefError, match=r"TAP\.gds: GDS of cell TAP not found"):
        lef_text(g, cd)
    draw_cell(g / "TAP.gds", "TAP", width=0.48)
    draw_cell(g / "INV_X1.gds", "INV_X1", pins={"A": (0.615, 1.5, 0.825, 2.2)})
    with pytest.raises(LefError, match=r"no pin shape for \['Y'\]"):
        lef_text(g, cd)
    draw_cell(g / "INV_X1.gds", "INV_X1", pins={"A": (0.615, 1.5, 0.825, 2.2), "Y": (1.095, 0.8, 1.305, 3.4),
                                                 "Q": (0.13, 1.5, 0.34, 2.2)})
    with pytest.raises(LefError, match=r"pin 'Q' that .*cell.yaml does not list"):
        lef_text(g, cd)
