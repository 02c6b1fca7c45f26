"""Functional check: the netlist in ngspice against the Verilog model in iverilog.

The same input vectors (every input assignment in counting order, then back to the first, so
every output switches both ways where it can) drive both; outputs are sampled at the end of each
vector's hold time (settled). An analogue level between 20 % and 80 % of VDD is a fault.
"""
from __future__ import annotations

import re
from pathlib import Path

from itera_guard import cost
from itera_guard.kit import tool

from itera_guard.char import spice
from itera_guard.char.logic import CellSpec
from itera_guard.char.spice import CellNetlist, SpiceError

HOLD = 5.0    # ns per vector
EDGE = 0.05   # ns input edges
LOAD = 0.005  # pF on each output


def vectors(spec: CellSpec) -> list[dict]:
    v = list(spec.vectors())
    return v + v[:1] if len(v) > 1 else v


def spice_outputs(net: CellNetlist, spec: CellSpec, corner: str, run_dir: Path) -> list[dict]:
    """{output: 0/1} per vector from ngspice at `corner` (section, VDD, temperature)."""
    section, vdd, temp = spice.CORNERS[corner]
    vecs = vectors(spec)
    lines = [f"* functional {spec.name} {corner}", spice.model_line(section),
             f".include {net.path}", f".temp {temp}", f"Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    conn = {"VDD": "vdd", "VSS": "vss"}
    for p in spec.inputs:
        pts, prev = [], vecs[0][p]
        pts.append(f"0 {vdd * prev}")
        for k, v in enumerate(vecs[1:], 1):
            t = k * HOLD
            pts += [f"{t}n {vdd * prev}", f"{t + EDGE}n {vdd * v[p]}"]
            prev = v[p]
        conn[p] = f"i_{p}"
        lines.append(f"Vi_{p} i_{p} 0 PWL({' '.join(pts)})")
    for o in spec.outputs:
        conn[o] = f"o_{o}"
        lines.append(f"Cl_{o} o_{o} 0 {LOAD}p")
    lines.append(net.instance("dut", conn))
    lines.append(f".tran 1p {len(vecs) * HOLD}n 0 10p")
    for k in range(len(vecs)):
        for o in spec.outputs:
            lines.append(f".meas tran s_{o}_{k} FIND v(o_{o}) AT={(k + 1) * HOLD - 0.1}n")
    lines += [".end", ""]
    d = Path(run_dir) / f"func_{corner}"
    log = spice.run("\n".join(lines), d, "functional")
    res = []
    for k in range(len(vecs)):
        row = {}
        for o in spec.outputs:
            m = re.search(rf"^\s*s_{o.lower()}_{k}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
            if not m:
                raise SpiceError(f"{d}/functional.log: no sample s_{o}_{k}")
            v = float(m.group(1))
            if 0.2 * vdd < v < 0.8 * vdd:
                raise SpiceError(f"{d}: output {o} at {v:.3f} V for vector {vecs[k]} ({corner}): "
                                 "neither 0 nor 1")
            row[o] = int(v >= 0.8 * vdd)
        res.append(row)
    return res


def verilog_outputs(verilog: Path, spec: CellSpec, run_dir: Path) -> list[dict]:
    """{output: 0/1} per vector from the Verilog model in iverilog (x or z is a fault)."""
    vecs = vectors(spec)
    d = Path(run_dir) / "func_verilog"
    d.mkdir(parents=True, exist_ok=True)
    ins, outs = list(spec.inputs), list(spec.outputs)
    tb = ["`timescale 1ns/1ps", "module tb;"]
    tb += [f"  reg {p};" for p in ins] + [f"  wire {o};" for o in outs]
    tb.append(f"  {spec.name} dut (" + ", ".join(f".{n}({n})" for n in ins + outs) + ");")
    tb.append("  initial begin")
    for k, v in enumerate(vecs):
        tb += [f"    {p} = 1'b{v[p]};" for p in ins]
        tb.append(f"    #{HOLD - 0.1};")
        fmt = " ".join(f"{o}=%b" for o in outs)
        tb.append(f'    $display("VEC {k} {fmt}", {", ".join(outs)});')
        tb.append("    #0.1;")
    tb += ["    $finish;", "  end", "endmodule", ""]
    (d / "tb.v").write_text("\n".join(tb))
    comp = cost.run([tool("iverilog"), "-g2012", "-o", "tb.vvp", "tb.v", str(Path(verilog).resolve())],
                    cwd=d, capture_output=True, text=True)
    if comp.returncode != 0 or not (d / "tb.vvp").is_file():
        raise SpiceError(f"{verilog}: iverilog cannot compile the model with {d}/tb.v: "
                         f"{(comp.stdout + comp.stderr).strip()[:300]}")
    run = cost.run(["vvp", "-n", "tb.vvp"], cwd=d, capture_output=True, text=True)
    res = {}
    for m in re.finditer(r"^VEC (\d+) (.*)$", run.stdout, re.M):
        row = {}
        for kv in m.group(2).split():
            o, val = kv.split("=")
            if val not in ("0", "1"):
                raise SpiceError(f"{verilog}: {spec.name}.{o} is '{val}' for vector {vecs[int(m.group(1))]}")
            row[o] = int(val)
        res[int(m.group(1))] = row
    if sorted(res) != list(range(len(vecs))):
        raise SpiceError(f"{verilog}: simulation printed {len(res)} of {len(vecs)} vectors "
                         f"(see {d}): {run.stdout[-300:]}")
    return [res[k] for k in range(len(vecs))]


def check(net: CellNetlist, spec: CellSpec, verilog: Path, run_dir: Path,
          corners=("tt", "ss")) -> list[str]:
    """Faults where ngspice and the Verilog model disagree (empty: they agree at every vector)."""
    faults = []
    want = verilog_outputs(verilog, spec, run_dir)
    for c in corners:
        got = spice_outputs(net, spec, c, run_dir)
        for v, g, w in zip(vectors(spec), got, want):
            if g != w:
                faults.append(f"{net.path} ({c}) vs {verilog}: inputs {v}: netlist {g}, model {w}")
    return faults
