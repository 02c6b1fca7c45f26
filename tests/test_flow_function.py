"""The block computes what it is for: for all 128 hit patterns, cnt = the number of hits (hit_n active
low), par = their parity and ok = 1, simulated in iverilog with the library's own models (ig13.v beside
the Liberty the flow reads: lib/, or build/lib with IG_LIB set).
Counted independently in Python; planted wiring faults in a copy of the Verilog must fail."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from itera_guard.flow import block_verilog, library_files

MODELS = Path(library_files()["IG_LIB"]).parent / "ig13.v"
N = 7  # hits


def want(v: int) -> dict[str, int]:
    hits = bin(~v & (2 ** N - 1)).count("1")
    return {"cnt": hits, "par": hits & 1, "ok": 1}


def simulate(netlist: Path, run_dir: Path, top: str = "IG_SPINE") -> dict[int, dict[str, int]]:
    """{hit_n: {cnt, par, ok}} from iverilog; an x or z output is kept as -1 (never a pass)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    tb = run_dir / "tb.v"
    tb.write_text(f"""`timescale 1ns/1ps
module tb;
  reg [{N - 1}:0] hit_n;
  wire [2:0] cnt;
  wire par, ok;
  integer k;
  {top} dut (.hit_n(hit_n), .cnt(cnt), .par(par), .ok(ok));
  initial begin
    for (k = 0; k < {2 ** N}; k = k + 1) begin
      hit_n = k;
      #5;
      $display("VEC %0d %b %b %b", k, cnt, par, ok);
    end
    $finish;
  end
endmodule
""")
    p = subprocess.run(["iverilog", "-g2012", "-o", str(run_dir / "tb.vvp"), str(tb), str(MODELS), str(netlist)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    out = subprocess.run(["vvp", "-n", str(run_dir / "tb.vvp")], capture_output=True, text=True).stdout
    res = {}
    for k, cnt, par, ok in re.findall(r"^VEC (\d+) (\S+) (\S+) (\S+)$", out, re.M):
        val = lambda s: int(s, 2) if re.fullmatch(r"[01]+", s) else -1
        res[int(k)] = {"cnt": val(cnt), "par": val(par), "ok": val(ok)}
    assert sorted(res) == list(range(2 ** N)), out[-400:]
    return res


def mismatches(res: dict) -> list[str]:
    return [f"hit_n={k:07b}: got {r}, want {want(k)}" for k, r in sorted(res.items()) if r != want(k)]


def test_block_verilog_counts_the_hits(tmp_path):
    assert mismatches(simulate(block_verilog(), tmp_path)) == []


@pytest.mark.parametrize("old, new", [
    (".S(cnt[1]), .CO(cnt[2])", ".S(cnt[2]), .CO(cnt[1])"),       # fa3's outputs swapped
    ("XOR2_X1 ux4 (.A(p45), .B(h[6])", "XOR2_X1 ux4 (.A(p45), .B(h[5])"),  # parity tree misses h[6]
    ("FA_X1 fa2 (.A(s0), .B(s1), .CI(h[6])", "FA_X1 fa2 (.A(s0), .B(s1), .CI(h[5])"),  # counter misses h[6]
    ("INV_X1 ui7 (.A(diff), .Y(ok));", "INV_X1 ui7 (.A(diff), .Y());"),  # ok left undriven
])
def test_planted_wiring_fault_fails(tmp_path, old, new):
    text = block_verilog().read_text()
    assert text.count(old) == 1, old
    bad = tmp_path / "bad.v"
    bad.write_text(text.replace(old, new))
    assert mismatches(simulate(bad, tmp_path / "sim"))
