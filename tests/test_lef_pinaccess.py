"""Pin access gate: every Metal1 signal pin holds two Via1 on the Metal2 tracks (kit V1 rules),
and the LEF agrees with the GDS. Cases just inside pass; just past (5 nm), off the track grid,
and a LEF pin moved off its GDS shape fail."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest
import yaml

from itera_guard import ROOT
from itera_guard.views.lef import LEF_FILE, lef_text
from itera_guard.views.pinaccess import (check_lef_vs_gds, check_pin_access, gate, template_min_points,
                                         via1_rules)

from test_lef_views import cells_dir, draw_cell

CASES = yaml.safe_load((ROOT / "tests" / "cases" / "pinaccess_cases.yaml").read_text())


def test_kit_via1_rules(kit):
    assert via1_rules(kit) == {"V1_a": 190, "V1_b": 220, "V1_c": 10, "V1_c1": 50}


def _signal_pins():
    from itera_guard.layout.build import cell_names, cell_spec
    return {f"{c}/{p}" for c in cell_names() for p in [*cell_spec(c)["inputs"], *cell_spec(c)["outputs"]]}


def test_library_passes(kit):
    r = gate(kit=kit)
    assert r["ok"], r["faults"]
    assert set(r["points"]) == _signal_pins()
    for k, pts in r["points"].items():
        assert len(pts) >= template_min_points(), (k, pts)
        assert all((x - 240) % 480 == 0 for x, _ in pts), pts


def test_minimum_comes_from_the_template(kit, monkeypatch):
    """signal_metal1.min_access_points is read: one more than the library's fewest fails the gate,
    the fewest itself passes (a setting no check reads would pass both)."""
    from itera_guard.template import load
    _, points = check_pin_access(kit=kit)
    fewest = min(len(p) for p in points.values())
    t = load()
    monkeypatch.setitem(t.raw["signal_metal1"], "min_access_points", fewest)
    assert check_pin_access(kit=kit)[0] == []
    monkeypatch.setitem(t.raw["signal_metal1"], "min_access_points", fewest + 1)
    faults, _ = check_pin_access(kit=kit)
    assert faults and all(f"need {fewest + 1}" in f for f in faults)


def test_access_under_own_metal2_is_not_counted(kit):
    """A Via1 spot whose Metal2 landing (either way) would come within M2.b of the cell's own Metal2
    (OBS) is no access point: 0.21 um away counts, 0.205 um does not."""
    import klayout.db as kdb
    from itera_guard.views.pinaccess import access_points
    pin = kdb.Region(kdb.Box(240 - 105, 1000, 240 + 105, 2000))
    rules = via1_rules(kit)
    free = access_points(pin, 1440, 4200, rules)
    assert free
    lowest = min(y for _, y in free)
    for gap, kept in ((210, True), (205, False)):
        # below the spot: the Metal2 landing laid along x (0.21 high) comes nearest at 0.105
        obs = kdb.Region(kdb.Box(0, 0, 1440, lowest - 105 - gap))
        pts = access_points(pin, 1440, 4200, rules, m2_obs=obs)
        assert ((240, lowest) in pts) == kept, (gap, pts)


def _case_lib(root: Path, a_rect) -> tuple[Path, Path, Path]:
    if root.exists():
        shutil.rmtree(root)
    g = root / "gds"
    g.mkdir(parents=True)
    draw_cell(g / "PA.gds", "PA", pins={"A": tuple(a_rect), "Y": tuple(CASES["Y"])})
    cd = cells_dir(root, {"PA": {"inputs": ["A"], "outputs": {"Y": "!A"}}})
    lef = root / "pa.lef"
    lef.write_text(lef_text(g, cd))
    return g, cd, lef


@pytest.mark.parametrize("name", sorted(CASES["cases"]))
def test_access_cases(kit, worker_dir, name):
    c = CASES["cases"][name]
    g, cd, lef = _case_lib(worker_dir / f"pa_{name}", c["A"])
    assert check_lef_vs_gds(g, lef, cd) == []
    faults, points = check_pin_access(lef, kit)
    assert len(points["PA/A"]) == c["points"], points["PA/A"]
    assert len(points["PA/Y"]) >= 2
    assert (not faults) == c["ok"], faults
    if not c["ok"]:
        assert "PA pin A" in faults[0] and str(lef) in faults[0]


@pytest.mark.parametrize("old, new, word", [
    ("RECT 0.615 1.5 0.825 2.2 ;", "RECT 0.62 1.5 0.83 2.2 ;", "pin A Metal1 differs"),   # moved 5 nm
    ("RECT 0.615 1.5 0.825 2.2 ;", "RECT 0.615 1.5 0.825 2.205 ;", "pin A Metal1 differs"),
    ("    DIRECTION INPUT ;", "    DIRECTION INOUT ;", "DIRECTION"),
    ("SIZE 1.44 BY 4.2 ;", "SIZE 1.92 BY 4.2 ;", "SIZE"),
])
def test_lef_off_its_gds_fails(kit, worker_dir, old, new, word):
    g, cd, lef = _case_lib(worker_dir / "pa_moved", CASES["cases"]["vertical_just_inside"]["A"])
    text = lef.read_text()
    assert old in text
    lef.write_text(text.replace(old, new, 1))
    faults = check_lef_vs_gds(g, lef, cd)
    assert faults and any(word in f for f in faults), faults


def test_committed_lef_pin_moved_fails(kit, worker_dir):
    """A planted fault on the real library: the INV_X1 A pin shifted by one grid step."""
    text = LEF_FILE.read_text()
    start = text.index("  PIN A", text.index("MACRO INV_X1"))
    end = text.index("  END A", start)
    block = text[start:end]
    import re
    m = re.search(r"RECT (\S+) ", block)
    x = float(m.group(1))
    moved = block.replace(f"RECT {m.group(1)} ", f"RECT {x + 0.005:g} ", 1)
    f = worker_dir / "ig13_pin_moved.lef"
    f.write_text(text[:start] + moved + text[end:])
    r = gate(lef=f, kit=kit)
    assert not r["ok"] and any("INV_X1 pin A" in x for x in r["faults"]), r["faults"]
