"""Pure parts of the characterisation judges: limits at their edges, and bad input named clearly."""
from __future__ import annotations

from pathlib import Path

import pytest

from itera_guard.char import spice
from itera_guard.verify import regen, resim, sta
from itera_guard.char.logic import CellSpecError, load_cell, parse_when
from itera_guard.views.liberty import LibertyError, read_liberty

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("kind", sorted(resim.TOL))
@pytest.mark.parametrize("side", (+1, -1))
def test_independent_limit_relative_edge(kind, side):
    rel, ab = resim.TOL[kind]
    sim = 1000 * ab / rel  # large enough that the relative limit governs
    assert resim.within(sim, sim * (1 + side * rel * 0.999), rel, ab)
    assert not resim.within(sim, sim * (1 + side * rel * 1.001), rel, ab)


@pytest.mark.parametrize("kind", sorted(resim.TOL))
@pytest.mark.parametrize("side", (+1, -1))
def test_independent_limit_absolute_edge(kind, side):
    rel, ab = resim.TOL[kind]
    sim = 0.1 * ab / rel  # small enough that the absolute limit governs
    assert resim.within(sim, sim + side * ab * 0.999, rel, ab)
    assert not resim.within(sim, sim + side * ab * 1.001, rel, ab)


@pytest.mark.parametrize("side", (+1, -1))
def test_regeneration_limit_edges(side):
    rel, ab = regen.REL, regen.ABS_TIME
    big = 10.0   # ns: 1 % governs
    assert resim.within(big, big * (1 + side * rel * 0.999), rel, ab)
    assert not resim.within(big, big * (1 + side * rel * 1.001), rel, ab)
    small = 0.01  # ns: 0.5 ps governs
    assert resim.within(small, small + side * ab * 0.999, rel, ab)
    assert not resim.within(small, small + side * ab * 1.001, rel, ab)


STA_LOG = """\
   0.00500    0.03662    {rise:.6f}    0.05567 ^ u1/Y (INV_X1)
   0.00500    0.03013    {fall:.6f}    0.05247 v u1/Y (INV_X1)
IG_STA_DONE
"""


@pytest.mark.parametrize("edge", ("rise", "fall"))
@pytest.mark.parametrize("side", (+1, -1))
def test_sta_judge_limit_edges(edge, side):
    want = {"rise": 0.055669, "fall": 0.052474}
    inside = dict(want, **{edge: want[edge] + side * 0.000001})
    past = dict(want, **{edge: want[edge] + side * 0.000003})
    assert sta.judge(STA_LOG.format(**inside), "INV_X1", want, "t") == []
    assert sta.judge(STA_LOG.format(**past), "INV_X1", want, "t")


def test_sta_judge_refuses_errors_and_missing_arcs():
    want = {"rise": 0.055669, "fall": 0.052474}
    log = "Warning 199: x.v line 4, module INV_X9 not found for instance u1.\n" \
          "Error: 1570 No network has been linked.\n"
    faults = sta.judge(log, "INV_X1", want, "t")
    assert any("INV_X9" in f for f in faults) and any("no rise arc" in f for f in faults)


def test_cdl_with_unknown_model_is_named(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"bad_model\.cdl:3: MOS line"):
        spice.cdl_to_spice(CASES / "bad_model.cdl", tmp_path / "x.spice")


def test_cdl_is_rewritten_as_kit_subckt_calls(tmp_path):
    out = spice.cdl_to_spice(Path(__file__).parents[1] / "cells/INV_X1/INV_X1.cdl", tmp_path / "i.spice")
    text = out.read_text()
    assert "XMN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u" in text
    assert "XMP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u" in text


def test_netlist_without_output_pin_is_named():
    net = spice.read_subckt(CASES / "INV_X1_no_Y.spice", "INV_X1")
    with pytest.raises(spice.SpiceError, match=r"INV_X1_no_Y\.spice: subckt INV_X1 has no pin Y"):
        net.require(["A", "Y", "VDD", "VSS"])


def test_pin_order_is_read_not_assumed():
    net = spice.read_subckt(CASES / "INV_X1_pins_reordered.spice", "INV_X1")
    assert net.pins == ("VSS", "Y", "VDD", "A")
    assert net.instance("d", {"A": "in", "Y": "out", "VDD": "vdd", "VSS": "vss"}) == \
        "Xd vss out vdd in INV_X1"


def test_missing_subckt_and_file_are_named(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"no \.subckt NAND9"):
        spice.read_subckt(CASES / "INV_X1_pins_reordered.spice", "NAND9")
    with pytest.raises(spice.SpiceError, match="netlist not found"):
        spice.read_subckt(tmp_path / "nope.spice", "INV_X1")


def test_broken_liberty_is_named(tmp_path):
    p = tmp_path / "broken.lib"
    p.write_text("library (x) { cell (INV_X1) { area : ; }")
    with pytest.raises(LibertyError, match=r"broken\.lib: not valid Liberty"):
        read_liberty(p)


def test_cell_function_and_arcs(tmp_path):
    spec = load_cell("INV_X1")
    assert [spec.evaluate("Y", {"A": a}) for a in (0, 1)] == [1, 0]
    assert [tuple(a) for a in spec.arcs()] == [("A", "Y", "negative_unate", {}, None)]
    assert spec.arcs()[0].sdf_cond is None
    d = tmp_path / "X"
    d.mkdir()
    (d / "cell.yaml").write_text("name: X\ninputs: [A]\noutputs: {Y: '!B'}\n")
    with pytest.raises(CellSpecError, match=r"cell\.yaml: outputs\.Y: function '!B' uses 'B'"):
        load_cell("X", tmp_path)


def test_build_refuses_schematic_when_extraction_required(tmp_path):
    from itera_guard.char import characterize_library
    cdl = Path(__file__).parents[1] / "cells/INV_X1/INV_X1.cdl"
    with pytest.raises(spice.SpiceError, match=r"INV_X1: no extracted netlist given .*INV_X1\.pex\.spice"):
        characterize_library(tmp_path, tmp_path / "lib", {"INV_X1": cdl}, require_extracted=True)


def test_extracted_netlist_without_an_output_pin_stops_the_build(tmp_path):
    from itera_guard.char.library import netlist_for
    with pytest.raises(spice.SpiceError, match=r"INV_X1_no_Y\.spice: subckt INV_X1 has no pin Y"):
        netlist_for("INV_X1", CASES / "INV_X1_no_Y.spice", tmp_path)


def test_xor2_arcs_split_by_the_other_input():
    """A->Y of XOR2 is non-unate: one conditional arc per state of B, each unate."""
    arcs = [tuple(a) + (a.sdf_cond,) for a in load_cell("XOR2_X1").arcs()]
    assert arcs == [("A", "Y", "positive_unate", {"B": 0}, "!B", "B == 1'b0"),
                    ("A", "Y", "negative_unate", {"B": 1}, "B", "B == 1'b1"),
                    ("B", "Y", "positive_unate", {"A": 0}, "!A", "A == 1'b0"),
                    ("B", "Y", "negative_unate", {"A": 1}, "A", "A == 1'b1")]


def test_full_adder_arcs():
    """S: every input, four states each, the sense alternating with the parity of the others;
    CO: unate, but two sensitising states per input (the other two differ), one arc each."""
    arcs = load_cell("FA_X1").arcs()
    s = [a for a in arcs if a.out == "S"]
    co = [a for a in arcs if a.out == "CO"]
    assert len(s) == 12 and len(co) == 6
    for a in s:
        assert a.sense == ("negative_unate" if sum(a.side.values()) % 2 else "positive_unate"), a
    assert {(a.pin, a.when) for a in co} == {("A", "!B&CI"), ("A", "B&!CI"), ("B", "!A&CI"), ("B", "A&!CI"),
                                             ("CI", "!A&B"), ("CI", "A&!B")}
    assert all(a.sense == "positive_unate" for a in co)
    a = next(a for a in co if a.when == "B&!CI")
    assert a.sdf_cond == "B == 1'b1 && CI == 1'b0"
    assert parse_when(a.when, ["B", "CI"]) == parse_when(a.sdf_cond, ["B", "CI"]) == a.side


@pytest.mark.parametrize("text,fault", (("B|CI", "not a conjunction"), ("X", "names 'X'"),
                                        ("B&!B", "names 'B' twice"), ("B == 1'b2", "not a conjunction")))
def test_condition_that_cannot_be_read_is_named(text, fault):
    with pytest.raises(CellSpecError, match=fault):
        parse_when(text, ["B", "CI"], "x.lib: FA_X1 A->S when")
