"""Verilog view lib/ig13.v: one behavioural module per Liberty cell, written FROM the Liberty.

Logic cells: `assign` from the Liberty function, and a specify block whose rise/fall delays are
the Liberty cell_rise/cell_fall at SPECIFY_POINT. An arc with conditional Liberty arcs becomes one
`if (<sdf_cond>)` path per `when` (the condition text is the Liberty's sdf_cond, so SDF COND entries
match) and an `ifnone` path with the unconditional arc's worst-case values; an arc without
conditions stays a plain path. Physical-only cells (no signal pins): an empty module. Supply ports
only under `ifdef USE_POWER_PINS`, so netlists with and without supplies link.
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


def _paths(cell: dict, where: str) -> list[tuple[tuple, str, dict]]:
    """(Liberty arc key, specify condition prefix, arc) for every path of a cell, pair by pair:
    its conditional arcs as `if (sdf_cond) `, then its unconditional arc as `ifnone ` (or plain,
    if the pair has no conditional arcs)."""
    res = []
    pairs = sorted(set(cell["arcs"]) | {k[:2] for k in cell["cond_arcs"]})
    for pair in pairs:
        conds = sorted(k for k in cell["cond_arcs"] if k[:2] == pair)
        for k in conds:
            arc = cell["cond_arcs"][k]
            if not arc.get("sdf_cond"):
                raise LibertyError(f"{where} {k[0]}->{k[1]} when {k[2]}: no sdf_cond for the specify "
                                   "condition")
            if arc.get("sense") not in ("positive_unate", "negative_unate"):
                raise LibertyError(f"{where} {k[0]}->{k[1]} when {k[2]}: a conditional arc must be "
                                   f"unate, not {arc.get('sense')}")
            res.append((k, f"if ({arc['sdf_cond']}) ", arc))
        if pair in cell["arcs"]:
            arc = cell["arcs"][pair]
            if not conds and arc.get("sense") not in ("positive_unate", "negative_unate"):
                raise LibertyError(f"{where} {pair[0]}->{pair[1]}: sense {arc.get('sense')} without "
                                   "conditional arcs is not written as a specify path")
            res.append((pair, "ifnone " if conds else "", arc))
    return res


def verilog_text(lib_path: Path) -> str:
    cells = read_liberty(lib_path)
    s, c = SPECIFY_POINT
    out = [f"// Itera-Guard ig13 behavioural models, written from {Path(lib_path).name}.",
           f"// specify delays: Liberty cell_rise/cell_fall at input transition {s} ns, load {c} pF.",
           "// Conditional Liberty arcs: `if (<sdf_cond>)` paths; `ifnone`: the unconditional (worst) arc.",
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
        if cell["arcs"] or cell["cond_arcs"]:
            out.append("  specify")
            for key, cond, arc in _paths(cell, f"{lib_path}: {name}"):
                r, f = lookup(arc["cell_rise"], s, c), lookup(arc["cell_fall"], s, c)
                note = arc["sense"] + (f", when {key[2]}" if len(key) > 2 else
                                       ": the worst of the states" if cond else "")
                out.append(f"    {cond}({key[0]} => {key[1]}) = ({r:.4f}, {f:.4f});  // {note}")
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
    """Each specify path `[if (cond) | ifnone] (A => Y) = (rise, fall);` of each module must be a
    Liberty arc (if: the conditional arc whose sdf_cond is cond; ifnone: the unconditional arc of a
    pair with conditional arcs; plain: an unconditional arc without them) and equal its
    cell_rise/cell_fall at SPECIFY_POINT; every Liberty arc must have its path."""
    cells = read_liberty(lib_path)
    text = Path(verilog).read_text()
    s, c = SPECIFY_POINT
    faults = []
    mods = dict(re.findall(r"^module\s+(\w+)\b(.*?)^endmodule", text, re.M | re.S))
    for name, cell in sorted(cells.items()):
        if name not in mods:
            faults.append(f"{verilog}: no module {name}")
            continue
        want = {(k[0], k[1], cond.strip()): arc for k, cond, arc in _paths(cell, f"{lib_path}: {name}")}
        got = {}
        for cond, a, o, r, f in re.findall(
                r"^\s*((?:if\s*\(.*?\)|ifnone)?)\s*\(\s*(\w+)\s*[-+]?=>\s*(\w+)\s*\)\s*=\s*"
                r"\(\s*([-0-9.eE]+)\s*,\s*([-0-9.eE]+)\s*\)", mods[name], re.M):
            cond = re.sub(r"\s+", " ", cond.strip()).replace("if(", "if (")
            key = (a, o, cond)
            if key in got:
                faults.append(f"{verilog}: {name} specify path {cond} ({a} => {o}) written twice")
            got[key] = (float(r), float(f))
        for key in sorted(set(got) - set(want)):
            faults.append(f"{verilog}: {name} specify path {key[2]} ({key[0]} => {key[1]}) is no "
                          "Liberty arc")
        for key in sorted(set(want) - set(got)):
            faults.append(f"{verilog}: {name} has no specify path {key[2]} ({key[0]} => {key[1]})")
        for key in sorted(set(got) & set(want)):
            arc = want[key]
            exp = (lookup(arc["cell_rise"], s, c), lookup(arc["cell_fall"], s, c))
            for edge, g, w in zip(("rise", "fall"), got[key], exp):
                if abs(g - w) > tol * (1 + 1e-9):
                    faults.append(f"{verilog}: {name} {key[2]} {key[0]}->{key[1]} specify {edge} {g} ns, "
                                  f"Liberty cell_{edge} at ({s} ns, {c} pF) {w:.6f} ns")
    return faults
