"""The block uses every row cell (INV_X1, XOR2_X1, FA_X1, TAP): checked on the block Verilog before
the flow runs (spec.check_block_cells, part of check_settings) and on the routed DEF after it
(judges.judge_netlist). Each is proved on small written cases that need no cell views: one of each
row cell passes (just inside), a block without any one of them fails and names the missing cell."""
from __future__ import annotations

import re
import shutil

import pytest

from itera_guard.flow import (BLOCK_DIR, SpecError, block_instances, block_verilog, check_block_cells,
                              check_settings, judge_netlist, load_spec, row_cells)

LOGIC = ("INV_X1", "XOR2_X1", "FA_X1")
SITE = 480  # DEF units of one IgCoreSite
WIDTH = {"INV_X1": 3, "XOR2_X1": 10, "FA_X1": 20, "TAP": 1}  # sites; any widths serve the judge
LEF = {"sites": {"IgCoreSite": (SITE, 4200)},
       "macros": {m: {"size": (w * SITE, 4200)} for m, w in WIDTH.items()}}


def test_row_cells_are_the_four():
    """cells/*/cell.yaml row_cell: true names exactly the cells the block must use."""
    assert row_cells() == ["FA_X1", "INV_X1", "TAP", "XOR2_X1"]


def test_committed_block_uses_every_row_cell():
    assert block_instances() == {"FA_X1": 4, "INV_X1": 8, "XOR2_X1": 7}
    assert check_block_cells(block_verilog()) == []


# ------------------------------------------------------------------ the Verilog, before the flow
ONE_EACH = """module IG_SPINE (input wire a, b, c, output wire s, co, y);
  wire n, x;
  INV_X1 u0 (.A(a), .Y(n));
  XOR2_X1 u1 (.A(n), .B(b), .Y(x));
  FA_X1 u2 (.A(x), .B(b), .CI(c), .S(s), .CO(co)); // a comment: INV_X1 u9 (.A(a), .Y(y));
  /* INV_X1 u8 (.A(a), .Y(y)); */
  assign y = n;
endmodule
"""


def test_one_of_each_passes(tmp_path):
    v = tmp_path / "one_each.v"
    v.write_text(ONE_EACH)
    assert block_instances(v) == {"FA_X1": 1, "INV_X1": 1, "XOR2_X1": 1}  # commented instances not counted
    assert check_block_cells(v) == []


@pytest.mark.parametrize("cell", LOGIC)
def test_verilog_without_a_row_cell_fails(tmp_path, cell):
    """The committed block with every instance of one cell taken out."""
    text = block_verilog().read_text()
    bad, n = re.subn(rf"^\s*{cell} \w+ \(.*\);\n", "", text, flags=re.M)
    assert n >= 1
    v = tmp_path / f"no_{cell}.v"
    v.write_text(bad)
    faults = check_block_cells(v)
    assert len(faults) == 1 and f"instantiates no {cell}" in faults[0] and str(v) in faults[0]


def test_settings_check_reads_the_config_verilog(tmp_path):
    """check_settings (run before the flow) follows VERILOG_FILES of the block config.mk."""
    d = tmp_path / "block"
    shutil.copytree(BLOCK_DIR, d)
    v = tmp_path / "no_fa.v"
    v.write_text(re.sub(r"^\s*FA_X1 .*\n", "", block_verilog().read_text(), flags=re.M))
    cfg = (d / "config.mk").read_text()
    (d / "config.mk").write_text(re.sub(r"(?m)^export VERILOG_FILES = .*$", f"export VERILOG_FILES = {v}", cfg))
    spec = load_spec()
    assert check_settings(spec) == []
    faults = check_settings(spec, block=d)
    assert any("instantiates no FA_X1" in f for f in faults), faults


@pytest.mark.parametrize("text, word", [
    ("module M (input a, output y);\n  genvar i;\n  generate for (i = 0; i < 2; i = i + 1) begin : g\n"
     "    INV_X1 u (.A(a), .Y(y));\n  end endgenerate\nendmodule\n", "generate"),
    ("module M (input a, output y);\n  assign y = ~a;\nendmodule\n", "no cell instance"),
])
def test_unreadable_verilog_names_file_and_fault(tmp_path, text, word):
    v = tmp_path / "bad.v"
    v.write_text(text)
    with pytest.raises(SpecError) as e:
        block_instances(v)
    assert str(v) in str(e.value) and word in str(e.value)
    with pytest.raises(SpecError, match="block Verilog not found"):
        block_instances(tmp_path / "none.v")


# ------------------------------------------------------------------ the routed DEF, after the flow
def _def(path, cells: list[tuple[str, str]]):
    """A one-row DEF whose components abut from x = 0 and fill the row exactly."""
    x, comps = 0, []
    for name, master in cells:
        comps.append(f"    - {name} {master} + PLACED ( {x} 0 ) N ;")
        x += WIDTH[master] * SITE
    path.write_text("\n".join([
        "VERSION 5.8 ;", "DESIGN IG_SPINE ;", "UNITS DISTANCE MICRONS 1000 ;",
        f"DIEAREA ( 0 0 ) ( {x} 4200 ) ;",
        f"ROW ROW_0 IgCoreSite 0 0 N DO {x // SITE} BY 1 STEP {SITE} 0 ;",
        f"COMPONENTS {len(comps)} ;", *comps, "END COMPONENTS", "END DESIGN", ""]))
    return path


FULL = [("TAP_0", "TAP"), ("u0", "INV_X1"), ("u1", "XOR2_X1"), ("u2", "FA_X1"), ("FILLER_0", "TAP")]


def test_routed_one_of_each_passes(tmp_path):
    v = judge_netlist(_def(tmp_path / "one.def", FULL), LEF, {"INV_X1": 1, "XOR2_X1": 1, "FA_X1": 1}, row_cells())
    assert v["ok"], v["faults"]
    assert v["cells"] == {"FA_X1": 1, "INV_X1": 1, "TAP": 2, "XOR2_X1": 1}


@pytest.mark.parametrize("cell", LOGIC)
def test_routed_block_without_a_row_cell_fails(tmp_path, cell):
    """The cell is absent from the Verilog too (expected has none of it), and its sites are filled
    with TAP, so the missing row cell is the only fault."""
    cells = [c for c in FULL if c[1] != cell] + [(f"FILLER_{k + 1}", "TAP") for k in range(WIDTH[cell])]
    expected = {c: 1 for c in LOGIC if c != cell}
    v = judge_netlist(_def(tmp_path / f"no_{cell}.def", cells), LEF, expected, row_cells())
    assert not v["ok"] and len(v["faults"]) == 1 and f"no {cell} in the routed block" in v["faults"][0]
    assert judge_netlist(tmp_path / f"no_{cell}.def", LEF, expected)["ok"]  # only the row-cell rule catches it


def test_routed_block_without_tap_fails(tmp_path):
    cells = [c for c in FULL if c[1] != "TAP"]
    v = judge_netlist(_def(tmp_path / "no_tap.def", cells), LEF, {"INV_X1": 1, "XOR2_X1": 1, "FA_X1": 1},
                      row_cells())
    assert not v["ok"] and any("no TAP in the routed block" in f for f in v["faults"])


@pytest.mark.parametrize("extra", [("u3", "FA_X1"), ("u3", "XOR2_X1")])
def test_routed_count_one_off_fails(tmp_path, extra):
    """One instance more than the Verilog holds (a cell the flow added): the exact count fails."""
    v = judge_netlist(_def(tmp_path / "extra.def", FULL + [extra]), LEF, {"INV_X1": 1, "XOR2_X1": 1, "FA_X1": 1},
                      row_cells())
    assert not v["ok"] and any(f"2 {extra[1]}, expected 1" in f for f in v["faults"]), v["faults"]
