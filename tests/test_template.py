"""The template in numbers, and every generated cell judged against it (with planted faults)."""
from __future__ import annotations

import klayout.db as db
import pytest
import yaml

from itera_guard.layout import build
from itera_guard.layout.check import check_cell
from itera_guard.template import TEMPLATE_FILE, TemplateError, load

T = load()


def test_template_numbers():
    s = T["site"]
    assert s["height"] == pytest.approx(s["tracks"] * 0.42) and s["height"] > 3.78
    assert s["width"] == pytest.approx(T["tracks"]["vertical"]["pitch"])
    assert T["rails"]["VDD_y"] == pytest.approx(s["height"])
    assert s["name"] != "CoreSite"
    ls = T["level_shifter"]
    assert ls["height"] == pytest.approx(2 * s["height"])
    assert [r["name"] for r in ls["rails"] if r["y"] in (0.0, ls["height"])] == ["VSS", "VSS"]
    assert ls["vddl"]["layer"] == "Metal3"
    assert ls["vddl_nwell_to_vddh_nwell"] >= 1.8  # NW.b1
    # a neighbour's NWell reaches nwell_side_ext past the shared edge
    assert ls["vddl_nwell_to_cell_edge"] >= ls["vddl_nwell_to_vddh_nwell"] + T["wells"]["nwell_side_ext"]
    # the VddL NWell keeps NW.b1 under the VddH ring NWell and NW.f above the ptap ring
    mid = ls["height"] / 2 - T["wells"]["nwell_top_ext"]
    assert mid - ls["vddl_nwell_y"][1] >= ls["vddl_nwell_to_vddh_nwell"] - 1e-9
    assert ls["vddl_nwell_y"][0] - T["rings"]["activ_width"] / 2 >= 0.24 - 1e-9


@pytest.mark.parametrize("edit, word", [
    (lambda t: t["site"].update(tracks=9, height=3.78), "above 3.78"),
    (lambda t: t["site"].update(height=4.21), "tracks*track_pitch"),
    (lambda t: t["level_shifter"]["rails"][0].update(name="VddL"), "must both be VSS"),
    (lambda t: t["level_shifter"]["rails"][1].update(name="VddL"), "never on a rail"),
    (lambda t: t["level_shifter"]["vddl"].update(layer="Metal1"), "Metal3"),
    (lambda t: t.pop("rails"), "missing"),
])
def test_bad_template_is_refused_naming_the_file(tmp_path, edit, word):
    raw = yaml.safe_load(TEMPLATE_FILE.read_text())
    edit(raw)
    p = tmp_path / "template.yaml"
    p.write_text(yaml.safe_dump(raw))
    with pytest.raises(TemplateError) as e:
        load(str(p))
    assert str(p) in str(e.value) and word in str(e.value)


@pytest.fixture(scope="module")
def gds(real_gds):
    """The library build's cells (`make lib`, stage layout; copied). test_build_is_deterministic shows
    that a rebuild from source in this process gives the same bytes."""
    return {n: real_gds / f"{n}.gds" for n in build.cell_names()}


def _load(path):
    ly = db.Layout()
    ly.read(str(path))
    return ly, ly.top_cell()


@pytest.mark.parametrize("name", build.cell_names())
def test_cell_conforms_to_template(gds, name):
    from itera_guard.signoff import template_faults
    assert template_faults(gds[name], name) == []


@pytest.mark.parametrize("name", build.cell_names())
def test_build_is_deterministic(name, tmp_path):
    """This test's rebuild of the cell from its source and the library build's (`make lib`, another
    process) are byte-identical."""
    from itera_guard import ROOT
    made = ROOT / "build" / "gds" / f"{name}.gds"
    assert made.is_file(), f"{made} missing: run `make lib` first"
    p = build.write_cell(name, tmp_path / "rebuild")
    assert made.read_bytes() == p.read_bytes(), f"{name}: rebuild differs from {made}"


def _shift(ly, c, layer, dx=0, dy=0, keep=None):
    li = ly.find_layer(*T.layer(layer))
    for s in list(c.shapes(li).each()):
        if keep is None or keep(s):
            s.transform(db.Trans(dx, dy))


def _mutate_rail(ly, c):       # VSS rail 5 nm narrower at its top edge
    li = ly.find_layer(*T.layer("Metal1"))
    r = db.Region(c.shapes(li)) - db.Region(db.Box(-10, 215, 10**5, 220))
    c.shapes(li).clear()
    c.shapes(li).insert(r)


def _mutate_ring(ly, c):       # ntap ring stops 5 nm short of the right edge
    li = ly.find_layer(*T.layer("Activ"))
    w = c.bbox_per_layer(ly.find_layer(*T.layer("prBoundary"))).width()
    r = db.Region(c.shapes(li)) - db.Region(db.Box(w - 5, 4000, w + 10, 4400))
    c.shapes(li).clear()
    c.shapes(li).insert(r)


def _mutate_nwell(ly, c):      # NWell edge 5 nm below the template's
    li = ly.find_layer(*T.layer("NWell"))
    c.shapes(li).insert(db.Box(0, 1995, 100, 2000))


def _mutate_width(ly, c):      # boundary 5 nm off the site grid
    li = ly.find_layer(*T.layer("prBoundary"))
    b = c.bbox_per_layer(li)
    c.shapes(li).clear()
    c.shapes(li).insert(db.Box(0, 0, b.width() + 5, b.height()))


def _mutate_label(ly, c):      # output label removed
    li = ly.find_layer(*T.layer("Metal1_label"))
    for s in list(c.shapes(li).each()):
        if s.is_text() and s.text.string == "Y":
            s.delete()


def _mutate_psd(ly, c):        # pSD touches the ntap ring
    c.shapes(ly.find_layer(*T.layer("pSD"))).insert(db.Box(0, 4000, 300, 4060))


def _boundary(ly, c):
    li = ly.find_layer(*T.layer("prBoundary"))
    return li, c.bbox_per_layer(li)


def _mutate_height(ly, c):     # boundary 5 nm taller
    li, b = _boundary(ly, c)
    c.shapes(li).clear()
    c.shapes(li).insert(db.Box(0, 0, b.width(), b.height() + 5))


def _mutate_origin(ly, c):     # boundary moved 5 nm right (same size)
    li, b = _boundary(ly, c)
    c.shapes(li).clear()
    c.shapes(li).insert(db.Box(5, 0, b.width() + 5, b.height()))


def _mutate_two_boundaries(ly, c):   # a second prBoundary box, apart from the first
    li, b = _boundary(ly, c)
    c.shapes(li).insert(db.Box(-500, -500, -400, -400))


def _mutate_rail_edge(ly, c):  # VSS rail 5 nm wider at the left edge only (abutment)
    c.shapes(ly.find_layer(*T.layer("Metal1"))).insert(db.Box(0, -250, 50, -215))


def _mutate_m1_across(ly, c):  # Metal1 across the left edge, on the VDD rail's band
    yy = round(T["rails"]["VDD_y"] * 1000)
    c.shapes(ly.find_layer(*T.layer("Metal1"))).insert(db.Box(-100, yy - 100, 10, yy + 100))


def _mutate_vdd_rail(ly, c):   # VDD rail 5 nm narrower at its bottom edge
    li = ly.find_layer(*T.layer("Metal1"))
    yy, rw = round(T["rails"]["VDD_y"] * 1000), round(T["rails"]["width"] * 1000)
    r = db.Region(c.shapes(li)) - db.Region(db.Box(-10, yy - rw // 2, 10**5, yy - rw // 2 + 5))
    c.shapes(li).clear()
    c.shapes(li).insert(r)


def _mutate_ptap_ring(ly, c):  # ptap ring stops 5 nm short of the left edge
    li = ly.find_layer(*T.layer("Activ"))
    r = db.Region(c.shapes(li)) - db.Region(db.Box(-10, -200, 5, 200))
    c.shapes(li).clear()
    c.shapes(li).insert(r)


def _mutate_ring_contacts(ly, c):   # every contact of the ntap ring removed
    li = ly.find_layer(*T.layer("Cont"))
    h = round(T.height * 1000)
    for s in list(c.shapes(li).each()):
        if s.bbox().center().y > h - 200:
            s.delete()


def _mutate_nwell_band(ly, c):  # NWell pulled 5 nm in from the right edge's extension
    li, b = _boundary(ly, c)
    nl = ly.find_layer(*T.layer("NWell"))
    r = db.Region(c.shapes(nl)) - db.Region(db.Box(b.width() + 235, -10**5, 10**6, 10**5))
    c.shapes(nl).clear()
    c.shapes(nl).insert(r)


def _mutate_psd_pmos(ly, c):   # pSD over the PMOS 5 nm short of its top
    pl = ly.find_layer(*T.layer("pSD"))
    top = round(T["wells"]["psd_top"] * 1000)
    r = db.Region(c.shapes(pl)) - db.Region(db.Box(-10**5, top - 5, 10**5, top))
    c.shapes(pl).clear()
    c.shapes(pl).insert(r)


def _mutate_psd_ptap(ly, c):   # pSD over the ptap ring 5 nm short at its bottom
    pl = ly.find_layer(*T.layer("pSD"))
    r = db.Region(c.shapes(pl)) - db.Region(db.Box(-10**5, -10**5, 10**5, -175))
    c.shapes(pl).clear()
    c.shapes(pl).insert(r)


def _mutate_label_off_pin(ly, c):   # label A moved off every pin shape (left of the cell)
    li = ly.find_layer(*T.layer("Metal1_label"))
    for s in list(c.shapes(li).each()):
        if s.is_text() and s.text.string == "A":
            s.text = db.Text("A", db.Trans(db.Vector(-500, 2000)))


def _mutate_label_on_another_pin(ly, c):   # label A moved onto the VSS rail's pin shape
    li = ly.find_layer(*T.layer("Metal1_label"))
    for s in list(c.shapes(li).each()):
        if s.is_text() and s.text.string == "A":
            s.text = db.Text("A", db.Trans(db.Vector(10, 10)))


def _mutate_pin_outside(ly, c):   # a pin shape where there is no Metal1
    c.shapes(ly.find_layer(*T.layer("Metal1_pin"))).insert(db.Box(-300, 1000, -200, 1100))


@pytest.mark.parametrize("mutate, word", [
    (_mutate_rail, "VSS rail"), (_mutate_ring, "ntap ring"), (_mutate_nwell, "NWell below"),
    (_mutate_width, "site width"), (_mutate_label, "pin Y"), (_mutate_psd, "pSD over the ntap"),
    (_mutate_height, "height 4.205"), (_mutate_origin, "origin"), (_mutate_two_boundaries, "must be one box"),
    (_mutate_rail_edge, "VSS rail is 0.47 um wide at the edge x=0.0"), (_mutate_m1_across, "crosses a vertical edge off the VDD rail"),
    (_mutate_vdd_rail, "VDD rail"), (_mutate_ptap_ring, "ptap ring Activ"), (_mutate_ring_contacts, "ntap ring has no contact"),
    (_mutate_nwell_band, "NWell band"), (_mutate_psd_pmos, "pSD band over the PMOS"),
    (_mutate_psd_ptap, "pSD band over the ptap ring"), (_mutate_label_off_pin, "label A is not on a pin shape"),
    (_mutate_label_on_another_pin, "labels A and VSS on one pin shape"),
    (_mutate_pin_outside, "outside Metal1"),
])
def test_planted_template_fault_is_caught(gds, mutate, word):
    ly, c = _load(gds["INV_X1"])
    assert check_cell(ly, c, T, ["A", "Y"]) == []
    mutate(ly, c)
    faults = check_cell(ly, c, T, ["A", "Y"])
    assert any(word in x for x in faults), faults


def test_build_is_repeatable_across_processes(tmp_path):
    """lclayout's own placer orders by object identity (the pinned placement makes runs repeatable);
    the column generator's router must not depend on the hash seed either."""
    import hashlib
    import os
    import subprocess
    import sys

    from itera_guard import ROOT
    sums = {c: set() for c in ("INV_X1", "XOR2_X1")}   # lclayout, and the column generator's router
    for i in range(3):
        out = tmp_path / str(i)
        env = dict(os.environ, PYTHONPATH=str(ROOT / "src"), PYTHONHASHSEED=str(i))
        subprocess.run([sys.executable, "-m", "itera_guard.layout.build", "--out", str(out), *sums],
                       env=env, check=True, capture_output=True, timeout=300)
        for c in sums:
            sums[c].add(hashlib.md5((out / f"{c}.gds").read_bytes()).hexdigest())
    assert all(len(v) == 1 for v in sums.values()), sums
