"""The double-height generator (layout/ls.py): devices and sizes come from the CDL alone, the recipe
only places them; a bad CDL or recipe is refused naming the file and the fault; the generated cell
follows a changed size; the template judge of a shifter, with planted faults."""
from __future__ import annotations

import shutil

import klayout.db as db
import pytest
import yaml

from itera_guard import ROOT
from itera_guard.layout import build
from itera_guard.layout.check import check_ls_cell
from itera_guard.layout.devices import gate_span, read_devices
from itera_guard.layout.lcgen import LayoutError
from itera_guard.layout.ls import make_ls
import damage as faults
from itera_guard.template import load

pytestmark = pytest.mark.xdist_group("ls_layout")   # one worker: its module fixture runs once

T = load()
LS = "LS_DIODE_X1"
CDL = ROOT / "cells" / LS / f"{LS}.cdl"


def _build(tmp_path, cdl=CDL, spec=None, name=LS):
    ly = db.Layout()
    ly.dbu = 0.001
    make_ls(ly, T, name, cdl, spec or build.cell_spec(name))
    out = tmp_path / f"{name}.gds"
    ly.write(str(out))
    return out


def test_devices_come_from_the_cdl():
    devs = read_devices(CDL, LS)
    assert sorted(devs, key=lambda n: int(n[1:])) == [f"M{k}" for k in range(1, 15)]
    assert {n for n, d in devs.items() if d.kind == "n"} == {"M1", "M2", "M9", "M11", "M13"}
    assert devs["M12"].b == "VddL" and devs["M3"].b == "VddH" and devs["M1"].b == "VSS"
    assert devs["M10"].g == "n4" and devs["M9"].g == "n2"          # the split output gates
    notd = read_devices(ROOT / "cells" / "LS_DIODE_NOTD_X1" / "LS_DIODE_NOTD_X1.cdl", "LS_DIODE_NOTD_X1")
    assert set(notd) == set(devs) - {"M7", "M8"} and notd["M5"].s == "VddH" == notd["M6"].s
    for n in notd:
        assert (notd[n].w, notd[n].l, notd[n].ng) == (devs[n].w, devs[n].l, devs[n].ng), n


def test_every_device_states_its_role_and_size():
    """One comment line per device naming the paper's device, above its M-line."""
    lines = CDL.read_text().splitlines()
    for i, ln in enumerate(lines):
        if ln.startswith("MM"):
            dev = ln.split()[0][1:]
            assert lines[i - 1].startswith(f"* {dev}: paper {dev}"), lines[i - 1]


@pytest.mark.parametrize("l, m", [(0.13, 2), (0.52, 2), (0.525, 3), (1.0, 3), (1.48, 4), (1.485, 5),
                                  (1.96, 5), (2.0, 6)])
def test_gate_span(l, m):
    assert gate_span(l) == m


def _m1_line() -> str:
    return next(ln for ln in CDL.read_text().splitlines() if ln.startswith("MM1 "))


@pytest.mark.parametrize("edit, word", [
    (lambda t: t[:5] + ["sg13_hv_nmos"] + t[6:], "is not one of"),
    (lambda t: [x if not x.startswith("W=") else "W=1.213u" for x in t], "off the 0.005 um grid"),
    (lambda t: [x if not x.startswith("m=") else "m=2" for x in t], "m= other than 1"),
    (lambda t: [x for x in t if not x.startswith("L=")], "has no L="),
    (lambda t: [x if not x.startswith("L=") else "L=0.1u" for x in t], "below the kit minimum"),
    (lambda t: t + ["nf"], "parameter without '='"),
])
def test_bad_cdl_is_refused_naming_file_and_line(tmp_path, edit, word):
    bad = tmp_path / "bad.cdl"
    line = _m1_line()
    faults.rewrite_cdl(CDL, bad, line, " ".join(edit(line.split())))
    with pytest.raises(LayoutError) as e:
        read_devices(bad, LS)
    assert f"{bad}:" in str(e.value) and word in str(e.value)


def _spec(edit):
    spec = yaml.safe_load((ROOT / "cells" / LS / "cell.yaml").read_text())
    edit(spec["layout"])
    return spec


@pytest.mark.parametrize("edit, word", [
    (lambda L: L["bands"]["T_N"][0].remove("M2"), "['M2'] of the CDL are in no band"),
    (lambda L: L["bands"]["T_N"][0].append("M9"), "placed twice"),
    (lambda L: L["bands"]["B_P"].append(["M2"]), "placed twice"),
    (lambda L: L["bands"].update(X_Q=[]), "unknown band X_Q"),
    (lambda L: L["bands"].update(T_N=[["M1", "MX"]]), "names MX, not a device"),
    (lambda L: L["align"].append(["M99.d", "M1.d"]), "align names M99"),
    (lambda L: L["bands"].update(T_N=[["M1", "M2^"]]), "cannot share diffusion"),
])
def test_bad_recipe_is_refused_naming_the_cell(tmp_path, edit, word):
    with pytest.raises(LayoutError) as e:
        _build(tmp_path, spec=_spec(edit))
    assert f"cells/{LS}/cell.yaml" in str(e.value) and word in str(e.value)


def test_nmos_in_a_pmos_band_is_refused(tmp_path):
    def edit(L):
        L["bands"]["T_N"][0].remove("M2")
        L["bands"]["T_P"].append(["M2"])
    with pytest.raises(LayoutError, match=r"M2 \(nMOS\) in band T_P"):
        _build(tmp_path, spec=_spec(edit))


def _activ_heights(gds) -> set:
    ly = db.Layout()
    ly.read(str(gds))
    act = db.Region(ly.top_cell().begin_shapes_rec(ly.layer(1, 0))).merged()
    return {round(p.bbox().height()) for p in act.each()}


def test_a_changed_width_changes_the_cell(tmp_path):
    """M9's W in the CDL is the height of its Activ in the layout, nothing else sets it."""
    devs = read_devices(CDL, LS)
    line = next(ln for ln in CDL.read_text().splitlines() if ln.startswith("MM9 "))
    (tmp_path / "a").mkdir()
    a = _build(tmp_path / "a", CDL)
    w = next(w for w in (0.85, 0.83, 0.81, 0.79) if round(w * 1000) not in _activ_heights(a))
    new = tmp_path / "w.cdl"
    faults.rewrite_cdl(CDL, new, line, " ".join(t if not t.startswith("W=") else f"W={w}u"
                                                for t in line.split()))
    (tmp_path / "b").mkdir()
    b = _build(tmp_path / "b", new)
    assert round(w * 1000) in _activ_heights(b)
    assert round(devs["M9"].w * 1000) in _activ_heights(a)


@pytest.fixture(scope="module")
def ls_gds(tmp_path_factory):
    d = tmp_path_factory.mktemp("ls")
    return {c: build.write_cell(c, d) for c in ("LS_DIODE_X1", "LS_DIODE_NOTD_X1")}


def _check(path, name):
    ly = db.Layout()
    ly.read(str(path))
    return check_ls_cell(ly, ly.cell(name), T, ["A", "Y"])


@pytest.mark.parametrize("name", ["LS_DIODE_X1", "LS_DIODE_NOTD_X1"])
def test_shifters_conform(ls_gds, name):
    assert _check(ls_gds[name], name) == []


def test_vddl_moved_onto_a_rail_is_caught(ls_gds, tmp_path):
    out = tmp_path / "m.gds"
    faults.vddl_onto_rail(ls_gds[LS], LS, out)
    f = _check(out, LS)
    assert any("rail at y=4.2 carries labels ['VddH', 'VddL']" in x for x in f), f
    assert any("VddL has a Metal1 label" in x for x in f) and any("no VddL Metal3 label" in x for x in f)


def _nudge_vddl_nwell(src, out, dx):
    """Widen the VddL NWell by dx nm toward the VddH NWell on its right."""
    ly = db.Layout()
    ly.read(str(src))
    c = ly.top_cell()
    li = ly.layer(31, 0)
    nw = db.Region(c.shapes(li)).merged()
    low = [p for p in nw.each() if p.bbox().top < 2100]
    assert len(low) == 1
    b = low[0].bbox()
    c.shapes(li).insert(db.Box(b.right - 10, b.bottom, b.right + dx, b.top))
    ly.write(str(out))


@pytest.mark.parametrize("dx, ok", [(0, True), (5, False)])
def test_vddl_nwell_distance_limit(ls_gds, tmp_path, dx, ok):
    """The generator keeps the VddL NWell exactly NW.b1 from the VddH NWell: 5 nm more fails."""
    out = tmp_path / "n.gds"
    _nudge_vddl_nwell(ls_gds[LS], out, dx)
    f = _check(out, LS)
    assert (f == []) is ok, f
    if not ok:
        assert any("NW.b1" in x for x in f)


def test_second_sizing_generates(tmp_path):
    """The test case's sizes differ everywhere; the cell still builds (kit DRC/LVS: test_ls_signoff)."""
    g = _build(tmp_path, ROOT / "tests" / "cases" / "LS_DIODE_X1_sizing2.cdl")
    assert _check(g, LS) == []
    shutil.rmtree(tmp_path, ignore_errors=True)


def test_generator_refuses_two_nets_touching(tmp_path):
    """The kit DRC cannot see two nets drawn as one merged polygon: the generator's own check can."""
    from itera_guard.layout.ls import Builder
    b = Builder(db.Layout(), T, LS, CDL, build.cell_spec(LS))
    b.place()
    b.draw_devices()
    b.draw_vddl()
    b.draw_columns()
    b.check_nets()                                   # as drawn: clean
    y = b.c.m1["Y"].bbox()
    b.c.m1["n4"].insert(db.Box(y.left - 300, y.bottom, y.left - 100, y.top))   # 0.10 um from Y
    with pytest.raises(LayoutError, match="Metal1 of nets Y and n4 closer than 0.18"):
        b.check_nets()


def test_bad_claims_are_refused_naming_the_file(tmp_path):
    from itera_guard.shifters.accept import AcceptError, claims
    (tmp_path / "X").mkdir()
    (tmp_path / "X" / "cell.yaml").write_text("name: X\nclaims: {accept: true}\n")
    with pytest.raises(AcceptError, match=r"X/cell.yaml: claims.accept needs a number"):
        claims("X", tmp_path)
