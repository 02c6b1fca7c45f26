"""Item 2 and 4: the committed Liberty is complete and readable, and OpenSTA links a netlist of
INV_X1 against it (unknown cells refused) and reports the arc the tables give."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from itera_guard import ROOT
from itera_guard.char import nldm, sta_check
from itera_guard.template import load as load_template
from itera_guard.views.liberty import cell_width, lookup, read_liberty

LIB = ROOT / "lib" / "ig13_typ_1p20V_25C.lib"
CASES = Path(__file__).parent / "cases"


def test_library_header():
    text = LIB.read_text()
    for line in ("library (ig13_typ_1p20V_25C) {", 'time_unit : "1ns";', 'voltage_unit : "1V";',
                 'current_unit : "1uA";', 'leakage_power_unit : "1pW";', "capacitive_load_unit (1, pf);",
                 "nom_voltage : 1.2;", "nom_temperature : 25;", "voltage_map (VDD, 1.2);",
                 "voltage_map (VSS, 0);", "operating_conditions (ig13_typ_1p20V_25C) {",
                 "slew_lower_threshold_pct_rise : 20;", "slew_upper_threshold_pct_fall : 80;",
                 "input_threshold_pct_rise : 50;", "output_threshold_pct_fall : 50;"):
        assert line in text, line


def test_cells_pins_and_area():
    lib = read_liberty(LIB)
    assert sorted(lib) == ["INV_X1", "TAP"]
    h = load_template().height
    for name, c in lib.items():
        assert c["pg_pins"] == ["VDD", "VSS"], name
        w, _src = cell_width(name, ROOT / "build" / "gds")
        assert c["area"] == pytest.approx(w * h, abs=1e-6), name
    inv = lib["INV_X1"]
    assert inv["functions"] == {"Y": "!A"}
    assert inv["arcs"][("A", "Y")]["sense"] == "negative_unate"
    assert set(inv["leakage"]) == {"A", "!A"}
    assert inv["cell_leakage"] == pytest.approx(sum(inv["leakage"].values()) / 2, rel=1e-5)
    assert set(inv["pins"]["A"]) == {"capacitance", "rise_capacitance", "fall_capacitance"}
    for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
        tab = inv["arcs"][("A", "Y")][t]
        assert tab["values"].shape == (len(nldm.SLEWS), len(nldm.LOADS)), t
        assert list(tab["index_1"]) == list(nldm.SLEWS) and list(tab["index_2"]) == list(nldm.LOADS)
    for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        v = inv["arcs"][("A", "Y")][t]["values"]
        assert (v > 0).all() and (v[:, 1:] > v[:, :-1]).all(), f"{t} must grow with load"
    assert lib["TAP"]["pins"] == {} and lib["TAP"]["arcs"] == {}


def test_tap_is_physical_only():
    text = LIB.read_text()
    tap = text[text.index("cell (TAP)"):]
    for line in ("dont_use : true;", "dont_touch : true;", "is_filler_cell : true;", "pg_type : primary_power;"):
        assert line in tap


def _expect(slew, load):
    arc = read_liberty(LIB)["INV_X1"]["arcs"][("A", "Y")]
    return {"rise": lookup(arc["cell_rise"], slew, load), "fall": lookup(arc["cell_fall"], slew, load)}


@pytest.mark.parametrize("point", ((nldm.SLEWS[2], nldm.LOADS[2]), (0.3, 0.02)))
def test_opensta_reports_the_liberty_arc(tmp_path, point):
    s, l = point
    log = sta_check.run_sta(LIB, CASES / "sta_inv.v", "sta_inv", "a", "y", s, l, tmp_path)
    assert sta_check.judge(log, "INV_X1", _expect(s, l), str(tmp_path / "sta.log")) == []


def test_opensta_refuses_an_unknown_cell(tmp_path):
    s, l = nldm.SLEWS[2], nldm.LOADS[2]
    log = sta_check.run_sta(LIB, CASES / "sta_unknown.v", "sta_inv", "a", "y", s, l, tmp_path)
    faults = sta_check.judge(log, "INV_X1", _expect(s, l), str(tmp_path / "sta.log"))
    assert any("INV_X9" in f for f in faults) and any("no rise arc" in f for f in faults)


def test_opensta_catches_a_halved_delay(tmp_path):
    """The judge compares with the committed tables: a Liberty with cell_rise halved reports another
    delay than the committed one."""
    s, l = nldm.SLEWS[2], nldm.LOADS[2]
    bad = tmp_path / "halved.lib"
    text = LIB.read_text()
    v = text.index("values", text.index("cell_rise ("))
    j = text.index(");", v)
    halved = re.sub(r"[0-9.]+(e-?[0-9]+)?(?=[,\"])", lambda m: f"{float(m.group(0)) / 2:.6g}", text[v:j])
    bad.write_text(text[:v] + halved + text[j:])
    log = sta_check.run_sta(bad, CASES / "sta_inv.v", "sta_inv", "a", "y", s, l, tmp_path)
    faults = sta_check.judge(log, "INV_X1", _expect(s, l), "halved")
    assert len(faults) == 1 and "rise delay" in faults[0]
