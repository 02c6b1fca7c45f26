"""Item 7: the extracted netlist in ngspice (tt 1.20 V 25 C, ss 1.08 V 125 C) and the Verilog model
in iverilog give the same outputs for the same vectors; planted faults fail."""
from __future__ import annotations

from pathlib import Path

import pytest

from itera_guard import ROOT
from itera_guard.char import spice
from itera_guard.verify import functional
from itera_guard.char.library import default_netlists, netlist_for
from itera_guard.char.logic import load_cell

CASES = Path(__file__).parent / "cases"
VERILOG = ROOT / "lib" / "ig13.v"
CELL = "INV_X1"


@pytest.mark.parametrize("cell", ("INV_X1", "XOR2_X1", "FA_X1"))
def test_netlist_matches_verilog_model_tt_and_ss(kit, worker_dir, cell):
    """Every input combination (and back to the first), tt 1.20 V 25 C and ss 1.08 V 125 C."""
    net = netlist_for(cell, default_netlists(ROOT / "build")[cell], worker_dir)
    assert functional.check(net, load_cell(cell), VERILOG, worker_dir / "functional" / cell) == []


def test_pin_order_of_the_netlist_is_honoured(kit, worker_dir):
    net = spice.read_subckt(CASES / "INV_X1_pins_reordered.spice", CELL)
    assert functional.check(net, load_cell(CELL), VERILOG, worker_dir / "func_reordered") == []


def test_inverted_output_netlist_fails(kit, worker_dir):
    net = spice.read_subckt(CASES / "INV_X1_output_inverted.spice", CELL)
    faults = functional.check(net, load_cell(CELL), VERILOG, worker_dir / "func_inverted")
    assert len(faults) == 2 * len(functional.vectors(load_cell(CELL)))  # every vector, both corners


def test_a_failure_at_one_corner_alone_fails(kit, worker_dir):
    """A netlist right at tt (25 C) and wrong at ss (125 C): only the ss vectors where Y should be 0
    are named, and the check fails; tt alone passes."""
    net = spice.read_subckt(CASES / "INV_X1_fails_hot.spice", CELL)
    spec = load_cell(CELL)
    assert functional.check(net, spec, VERILOG, worker_dir / "func_hot_tt", ("tt",)) == []
    faults = functional.check(net, spec, VERILOG, worker_dir / "func_hot")
    zeros = [v for v in functional.vectors(spec) if v["A"] == 1]
    assert len(faults) == len(zeros) and all("(ss)" in f and "netlist {'Y': 1}" in f for f in faults), faults


def test_buffer_model_fails(kit, worker_dir):
    net = netlist_for(CELL, default_netlists(ROOT / "build")[CELL], worker_dir)
    faults = functional.check(net, load_cell(CELL), CASES / "INV_X1_model_buffer.v",
                              worker_dir / "func_model", corners=("tt",))
    assert faults and all("model" in f for f in faults)


@pytest.mark.parametrize("case,ok", (("INV_X1_high_0.81", True), ("INV_X1_high_0.79", False),
                                     ("INV_X1_low_0.19", True), ("INV_X1_low_0.21", False)))
def test_logic_level_limit(kit, worker_dir, case, ok):
    """Levels at or beyond 80 % / 20 % of VDD read as 1 / 0; just short of them is a fault."""
    net = spice.read_subckt(CASES / f"{case}.spice", CELL)
    if ok:
        assert functional.check(net, load_cell(CELL), VERILOG, worker_dir / case, ("tt",)) == []
    else:
        with pytest.raises(spice.SpiceError, match="neither 0 nor 1"):
            functional.check(net, load_cell(CELL), VERILOG, worker_dir / case, ("tt",))
