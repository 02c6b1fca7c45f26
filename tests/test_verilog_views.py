"""Item 3: lib/ig13.v compiles with iverilog -g2012 (with and without supply ports), ORFS-style
netlists with TAP link, and each specify delay is the Liberty's at the stated table point."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from itera_guard import ROOT
from itera_guard.views.verilog import SPECIFY_POINT, SPECIFY_TOL, specify_faults

LIB = ROOT / "lib" / "ig13_typ_1p20V_25C.lib"
VERILOG = ROOT / "lib" / "ig13.v"
CASES = Path(__file__).parent / "cases"


def _iverilog(tmp_path, *args):
    p = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "a.vvp"), *map(str, args)],
                       capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


@pytest.mark.parametrize("defines,netlist", (([], None), ([], "verilog_use.v"),
                                              (["-DUSE_POWER_PINS"], "verilog_use_pwr.v")))
def test_iverilog_compiles(tmp_path, defines, netlist):
    extra = [CASES / netlist] if netlist else []
    rc, log = _iverilog(tmp_path, *defines, VERILOG, *extra)
    assert rc == 0 and (tmp_path / "a.vvp").is_file(), log
    assert "warning" not in log.lower(), log


def test_unknown_module_does_not_link(tmp_path):
    rc, log = _iverilog(tmp_path, VERILOG, CASES / "sta_unknown.v")
    assert rc != 0 and "INV_X9" in log


def test_specify_delays_are_the_liberty_values():
    text = VERILOG.read_text()
    assert f"input transition {SPECIFY_POINT[0]} ns, load {SPECIFY_POINT[1]} pF" in text
    assert specify_faults(VERILOG, LIB) == []


def _specify_values(text):
    m = re.search(r"\(A => Y\) = \(([0-9.]+), ([0-9.]+)\);", text)
    return m, float(m.group(1)), float(m.group(2))


def test_swapped_specify_delays_fail(tmp_path):
    text = VERILOG.read_text()
    m, r, f = _specify_values(text)
    p = tmp_path / "swapped.v"
    p.write_text(text[:m.start()] + f"(A => Y) = ({f:.4f}, {r:.4f});" + text[m.end():])
    assert len(specify_faults(p, LIB)) == 2


@pytest.mark.parametrize("edge", (0, 1))
@pytest.mark.parametrize("side", (+1, -1))
def test_specify_limit_edges(tmp_path, edge, side):
    from itera_guard.views.liberty import lookup, read_liberty
    arc = read_liberty(LIB)["INV_X1"]["arcs"][("A", "Y")]
    exact = [lookup(arc[t], *SPECIFY_POINT) for t in ("cell_rise", "cell_fall")]
    text = VERILOG.read_text()
    m, _r, _f = _specify_values(text)
    for k, ok in ((0.9, True), (1.1, False)):
        vals = list(exact)
        vals[edge] += side * k * SPECIFY_TOL
        p = tmp_path / f"{k}.v"
        p.write_text(text[:m.start()] + f"(A => Y) = ({vals[0]:.7f}, {vals[1]:.7f});" + text[m.end():])
        assert (specify_faults(p, LIB) == []) == ok, (edge, side, k)


def test_simulated_delays_follow_specify(tmp_path):
    """iverilog -gspecify applies the specify delays: the model's Y moves that long after A."""
    _m, r, f = _specify_values(VERILOG.read_text())
    tb = tmp_path / "tb.v"
    tb.write_text("""`timescale 1ns/1ps
module tb; reg A; wire Y; INV_X1 u (.A(A), .Y(Y));
  real t0;
  initial begin A = 0; #5; t0 = $realtime; A = 1; @(Y); $display("FALL %.4f", $realtime - t0);
    #5; t0 = $realtime; A = 0; @(Y); $display("RISE %.4f", $realtime - t0); $finish; end
endmodule
""")
    p = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "s.vvp"), str(tb), str(VERILOG)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    out = subprocess.run(["vvp", "-n", str(tmp_path / "s.vvp")], capture_output=True, text=True).stdout
    got = dict(re.findall(r"^(RISE|FALL) ([0-9.]+)$", out, re.M))
    assert float(got["RISE"]) == pytest.approx(r, abs=0.0011) and float(got["FALL"]) == pytest.approx(f, abs=0.0011)
