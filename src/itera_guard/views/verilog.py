"""Verilog view lib/ig13.v: one behavioural module per Liberty cell, written FROM the Liberty.

Logic cells: `assign` from the Liberty function, and a specify block whose rise/fall delays are
the Liberty cell_rise/cell_fall at SPECIFY_POINT. Physical-only cells (no signal pins): an empty
module. Supply ports only under `ifdef USE_POWER_PINS`, so netlists with and without supplies link.
"""
from __future__ import annotations

import re
from pathlib import Path

from itera_guard.char import nldm

from .liberty import LibertyError, lookup, read_liberty

SPECIFY_POINT = (nldm.SLEWS[2], nldm.LOADS[2])  # ns, pF: input transition, output load


def _verilog_expr(func: str, where: str) -> str:
    if not re.fullmatch(r"[A-Za-z0-9_!&|^() ]+", func):
        raise LibertyError(f"{where}: function '{func}' has operators the Verilog writer does not know")
    return func.replace("!", "~")


def verilog_text(lib_path: Path) -> str:
    cells = read_liberty(lib_path)
    s, c = SPECIFY_POINT
    out = [f"// Itera-Guard ig13 behavioural models, written from {Path(lib_path).name}.",
           f"// specify delays: Liberty cell_rise/cell_fall at input transition {s} ns, load {c} pF.",
           "// Supply ports exist only with `define USE_POWER_PINS.",
           "`timescale 1ns/1ps", ""]
    for name in sorted(cells):
        cell = cells[name]
        ins = sorted(cell["pins"])
        outs = sorted(cell["functions"])
        ports = ins + outs
        out.append(f"module {name} (")
        out.append("`ifdef USE_POWER_PINS")
        out.append("  inout VDD, inout VSS" + ("," if ports else ""))
        out.append("`endif")
        decl = [f"  input {p}" for p in ins] + [f"  output {p}" for p in outs]
        out.append(",\n".join(decl))
        out.append(");")
        for o in outs:
            out.append(f"  assign {o} = {_verilog_expr(cell['functions'][o], f'{lib_path}: {name}.{o}')};")
        arcs = cell["arcs"]
        if arcs:
            out.append("  specify")
            for (a, o), arc in sorted(arcs.items()):
                if arc.get("sense") not in ("positive_unate", "negative_unate"):
                    raise LibertyError(f"{lib_path}: {name} {a}->{o}: sense {arc.get('sense')} "
                                       "is not written as a specify path")
                r, f = lookup(arc["cell_rise"], s, c), lookup(arc["cell_fall"], s, c)
                out.append(f"    ({a} => {o}) = ({r:.4f}, {f:.4f});  // {arc['sense']}")
            out.append("  endspecify")
        out += ["endmodule", ""]
    return "\n".join(out)


def write_verilog(path: Path, lib_path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(verilog_text(lib_path))
    return path


SPECIFY_TOL = 5e-5  # ns: the specify values are written to 4 decimals (0.1 ps)


def specify_faults(verilog: Path, lib_path: Path, tol: float = SPECIFY_TOL) -> list[str]:
    """Each `(A => Y) = (rise, fall);` of each module must equal the Liberty at SPECIFY_POINT."""
    cells = read_liberty(lib_path)
    text = Path(verilog).read_text()
    s, c = SPECIFY_POINT
    faults = []
    mods = dict(re.findall(r"^module\s+(\w+)\b(.*?)^endmodule", text, re.M | re.S))
    for name, cell in sorted(cells.items()):
        if name not in mods:
            faults.append(f"{verilog}: no module {name}")
            continue
        got = {(a, o): (float(r), float(f)) for a, o, r, f in re.findall(
            r"\(\s*(\w+)\s*[-+]?=>\s*(\w+)\s*\)\s*=\s*\(\s*([-0-9.eE]+)\s*,\s*([-0-9.eE]+)\s*\)", mods[name])}
        if set(got) != set(cell["arcs"]):
            faults.append(f"{verilog}: {name} specify paths {sorted(got)}, Liberty arcs {sorted(cell['arcs'])}")
        for key in set(got) & set(cell["arcs"]):
            want = (lookup(cell["arcs"][key]["cell_rise"], s, c), lookup(cell["arcs"][key]["cell_fall"], s, c))
            for edge, g, w in zip(("rise", "fall"), got[key], want):
                if abs(g - w) > tol * (1 + 1e-9):
                    faults.append(f"{verilog}: {name} {key[0]}->{key[1]} specify {edge} {g} ns, "
                                  f"Liberty cell_{edge} at ({s} ns, {c} pF) {w:.6f} ns")
    return faults
