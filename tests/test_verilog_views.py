"""Item 3: lib/ig13.v compiles with iverilog -g2012 (with and without supply ports), ORFS-style
netlists with TAP link, and each specify delay is the Liberty's at the stated table point.
Issue 6: conditional Liberty arcs are `if (<sdf_cond>)` paths with an `ifnone` worst case, and a
simulation with -gspecify follows the path of the state the side inputs are in."""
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


def _module(text, name):
    m = re.search(rf"^module {name} \(.*?^endmodule", text, re.M | re.S)
    return m.start(), m.end()


def _specify_values(text):
    a, b = _module(text, "INV_X1")
    m = re.compile(r"\(A => Y\) = \(([0-9.]+), ([0-9.]+)\);").search(text, a, b)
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


def test_simulated_delays_follow_specify(specify_delays):
    """iverilog -gspecify applies the specify delays: the model's Y moves that long after A."""
    _m, r, f = _specify_values(VERILOG.read_text())
    after_rise, after_fall = specify_delays("INV_X1", VERILOG, 5)
    assert after_fall == pytest.approx(r, abs=0.0011) and after_rise == pytest.approx(f, abs=0.0011)


def test_conditional_paths_are_written():
    text = VERILOG.read_text()
    xor = text[slice(*_module(text, "XOR2_X1"))]
    for line in ("if (B == 1'b0) (A => Y) = (", "if (B == 1'b1) (A => Y) = (", "ifnone (A => Y) = (",
                 "if (A == 1'b0) (B => Y) = (", "if (A == 1'b1) (B => Y) = (", "ifnone (B => Y) = ("):
        assert line in xor, line
    fa = text[slice(*_module(text, "FA_X1"))]
    for line in ("if (B == 1'b0 && CI == 1'b1) (A => CO) = (", "if (B == 1'b1 && CI == 1'b0) (A => CO) = (",
                 "ifnone (A => CO) = (", "if (A == 1'b1 && B == 1'b1) (CI => S) = (", "ifnone (CI => S) = ("):
        assert line in fa, line
    assert len(re.findall(r"=> S\)", fa)) == 3 * 5 and len(re.findall(r"=> CO\)", fa)) == 3 * 3


def _path(text, module, prefix):
    a, b = _module(text, module)
    m = re.compile(re.escape(prefix) + r" = \(([0-9.]+), ([0-9.]+)\);").search(text, a, b)
    return m


@pytest.mark.parametrize("name", ("conditions swapped", "condition of one path inverted", "ifnone dropped",
                                  "ifnone given a state's values", "extra path", "rise/fall swapped"))
def test_planted_specify_faults_fail(tmp_path, name):
    text = VERILOG.read_text()
    p0, p1 = _path(text, "XOR2_X1", "if (B == 1'b0) (A => Y)"), _path(text, "XOR2_X1", "if (B == 1'b1) (A => Y)")
    pn = _path(text, "XOR2_X1", "ifnone (A => Y)")
    v0, v1 = p0.group(0).split(" = ")[1], p1.group(0).split(" = ")[1]
    bad = {
        "conditions swapped": lambda t: t[:p0.start()] + f"if (B == 1'b0) (A => Y) = {v1}" + t[p0.end():p1.start()]
        + f"if (B == 1'b1) (A => Y) = {v0}" + t[p1.end():],
        "condition of one path inverted": lambda t: t[:p0.start()] + "if (B == 1'b1) (A => Y) = " + v0 + t[p0.end():],
        "ifnone dropped": lambda t: t[:pn.start()] + t[pn.end():],
        "ifnone given a state's values": lambda t: t[:pn.start()] + "ifnone (A => Y) = " + v1 + t[pn.end():],
        "extra path": lambda t: t[:pn.end()] + "\n    (A => Y) = (0.1000, 0.1000);" + t[pn.end():],
        "rise/fall swapped": lambda t: t[:p1.start()] + f"if (B == 1'b1) (A => Y) = ({p1.group(2)}, {p1.group(1)});"
        + t[p1.end():],
    }[name](text)
    assert bad != text
    p = tmp_path / "bad.v"
    p.write_text(bad)
    faults = specify_faults(p, LIB)
    word = {"conditions swapped": "if (B == 1'b0) A->Y specify rise", "condition of one path inverted":
            "has no specify path if (B == 1'b0) (A => Y)", "ifnone dropped": "has no specify path ifnone (A => Y)",
            "ifnone given a state's values": "ifnone A->Y specify rise", "extra path": "(A => Y) is no Liberty arc",
            "rise/fall swapped": "if (B == 1'b1) A->Y specify rise"}[name]
    assert any(word in f for f in faults), (name, faults)


def _sim_delays(tmp_path, tb_body, ports):
    tb = tmp_path / "tb.v"
    tb.write_text("`timescale 1ns/1ps\nmodule tb; " + ports + "\n  real t0;\n  initial begin " + tb_body
                  + " $finish; end\nendmodule\n")
    p = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "s.vvp"), str(tb), str(VERILOG)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    out = subprocess.run(["vvp", "-n", str(tmp_path / "s.vvp")], capture_output=True, text=True).stdout
    return {k: float(v) for k, v in re.findall(r"^(\w+) ([0-9.]+)$", out, re.M)}


def test_simulated_xor2_delays_follow_the_state(tmp_path):
    """With B = 0 the A->Y delays are those of `if (B == 1'b0)`, with B = 1 those of `if (B == 1'b1)`."""
    text = VERILOG.read_text()
    p0, p1 = _path(text, "XOR2_X1", "if (B == 1'b0) (A => Y)"), _path(text, "XOR2_X1", "if (B == 1'b1) (A => Y)")
    step = ("t0 = $realtime; A = {a}; @(Y); $display(\"{n} %.4f\", $realtime - t0); #5;")
    body = ("A = 0; B = 0; #5; " + step.format(a=1, n="B0_YRISE") + step.format(a=0, n="B0_YFALL")
            + "B = 1; #5; " + step.format(a=1, n="B1_YFALL") + step.format(a=0, n="B1_YRISE"))
    got = _sim_delays(tmp_path, body, "reg A, B; wire Y; XOR2_X1 u (.A(A), .B(B), .Y(Y));")
    assert got["B0_YRISE"] == pytest.approx(float(p0.group(1)), abs=0.0011)
    assert got["B0_YFALL"] == pytest.approx(float(p0.group(2)), abs=0.0011)
    assert got["B1_YRISE"] == pytest.approx(float(p1.group(1)), abs=0.0011)
    assert got["B1_YFALL"] == pytest.approx(float(p1.group(2)), abs=0.0011)


def test_simulated_full_adder_carry_follows_the_state(tmp_path):
    text = VERILOG.read_text()
    p = _path(text, "FA_X1", "if (B == 1'b1 && CI == 1'b0) (A => CO)")
    body = ("A = 0; B = 1; CI = 0; #5; t0 = $realtime; A = 1; @(CO); $display(\"RISE %.4f\", $realtime - t0); #5; "
            "t0 = $realtime; A = 0; @(CO); $display(\"FALL %.4f\", $realtime - t0); #5;")
    got = _sim_delays(tmp_path, body, "reg A, B, CI; wire S, CO; FA_X1 u (.A(A), .B(B), .CI(CI), .S(S), .CO(CO));")
    assert got["RISE"] == pytest.approx(float(p.group(1)), abs=0.0011)
    assert got["FALL"] == pytest.approx(float(p.group(2)), abs=0.0011)
