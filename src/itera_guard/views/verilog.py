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


def _module(name: str, cell: dict, where: str, point, supplies=("VDD", "VSS"), source: str = "") -> list[str]:
    """One behavioural module: ports (supplies only under USE_POWER_PINS), assign from the Liberty
    function, specify paths with the Liberty delays at `point` (input transition ns, load pF)."""
    s, c = point
    ins = sorted(cell["pins"])
    outs = sorted(cell["functions"])
    ports = ins + outs
    out = [f"module {name} ("]
    out.append("`ifdef USE_POWER_PINS")
    out.append("  " + ", ".join(f"inout {p}" for p in supplies) + ("," if ports else ""))
    out.append("`endif")
    decl = [f"  input {p}" for p in ins] + [f"  output {p}" for p in outs]
    out.append(",\n".join(decl))
    out.append(");")
    for o in outs:
        out.append(f"  assign {o} = {_verilog_expr(cell['functions'][o], f'{where}.{o}')};")
    if cell["arcs"] or cell["cond_arcs"]:
        out.append("  specify")
        for key, cond, arc in _paths(cell, where):
            r, f = lookup(arc["cell_rise"], s, c), lookup(arc["cell_fall"], s, c)
            note = arc["sense"] + (f", when {key[2]}" if len(key) > 2 else
                                   ": the worst of the states" if cond else "") + source
            out.append(f"    {cond}({key[0]} => {key[1]}) = ({r:.4f}, {f:.4f});  // {note}")
        out.append("  endspecify")
    out += ["endmodule", ""]
    return out


def verilog_text(lib_path: Path) -> str:
    cells = read_liberty(lib_path)
    s, c = SPECIFY_POINT
    out = [f"// Itera-Guard ig13 behavioural models, written from {Path(lib_path).name}.",
           f"// specify delays: Liberty cell_rise/cell_fall at input transition {s} ns, load {c} pF.",
           "// Conditional Liberty arcs: `if (<sdf_cond>)` paths; `ifnone`: the unconditional (worst) arc.",
           "// Supply ports exist only with `define USE_POWER_PINS.",
           "`timescale 1ns/1ps", ""]
    for name in sorted(cells):
        out += _module(name, cells[name], f"{lib_path}: {name}", SPECIFY_POINT)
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
    faults = []
    mods = dict(re.findall(r"^module\s+(\w+)\b(.*?)^endmodule", text, re.M | re.S))
    for name, cell in sorted(cells.items()):
        faults += _module_faults(verilog, mods, name, cell, lib_path, SPECIFY_POINT, tol)
    return faults


def _module_faults(verilog: Path, mods: dict, name: str, cell: dict, lib_path: Path, point,
                   tol: float) -> list[str]:
    """specify_faults of one module against one Liberty cell at `point`."""
    s, c = point
    if name not in mods:
        return [f"{verilog}: no module {name}"]
    faults = []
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


# ---------------------------------------------------------------- level shifters (two supplies)

LS_SUPPLIES = ("VddL", "VddH", "VSS")


def ls_specify_point():
    """(input transition ns, load pF) of the level shifters' specify delays: their CAP_POINT."""
    from itera_guard.char import ls_nldm
    return ls_nldm.SLEWS[ls_nldm.CAP_POINT[0]], ls_nldm.LOADS[ls_nldm.CAP_POINT[1]]


def ls_verilog_text(sources: dict) -> str:
    """The level shifters' models: {cell: Liberty file its delays come from} (each file one VddL)."""
    s, c = ls_specify_point()
    out = ["// Itera-Guard ig13 level-shifter behavioural models (VddL -> VddH, Y = A), written from the",
           "// level-shifter Liberty files; each module's delays come from one file:"]
    libs = {}
    for name, lib in sorted(sources.items()):
        libs[name] = read_liberty(lib)
        if name not in libs[name]:
            raise LibertyError(f"{lib}: no cell {name} for its Verilog model")
        out.append(f"//   {name}: {Path(lib).name}")
    out += [f"// specify delays: Liberty cell_rise/cell_fall at input transition {s} ns (of VddL at A), "
            f"load {c} pF;",
            "// they hold at that file's VddL only (the delays grow steeply as VddL falls).",
            "// Supply ports exist only with `define USE_POWER_PINS.",
            "`timescale 1ns/1ps", ""]
    for name, lib in sorted(sources.items()):
        out += _module(name, libs[name][name], f"{lib}: {name}", (s, c), LS_SUPPLIES,
                       f", from {Path(lib).name}")
    return "\n".join(out)


def write_ls_verilog(path: Path, sources: dict) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(ls_verilog_text(sources))
    faults = ls_specify_faults(path, sources)
    if faults:
        raise LibertyError("; ".join(faults))
    return path


def ls_specify_faults(verilog: Path, sources: dict, tol: float = SPECIFY_TOL) -> list[str]:
    """specify_faults for the level shifters: each module {cell: Liberty file} against its own file
    at ls_specify_point(); and its supply ports (VddL VddH VSS) only under USE_POWER_PINS."""
    text = Path(verilog).read_text()
    mods = dict(re.findall(r"^module\s+(\w+)\b(.*?)^endmodule", text, re.M | re.S))
    faults = []
    for name, lib in sorted(sources.items()):
        cells = read_liberty(lib)
        if name not in cells:
            faults.append(f"{lib}: no cell {name}")
            continue
        faults += _module_faults(verilog, mods, name, cells[name], lib, ls_specify_point(), tol)
        if name in mods:
            m = re.search(r"`ifdef USE_POWER_PINS\s*\n(.*?)\n\s*`endif", mods[name], re.S)
            got = re.findall(r"inout\s+(\w+)", m.group(1)) if m else []
            if got != list(LS_SUPPLIES):
                faults.append(f"{verilog}: {name} supply ports {got} under USE_POWER_PINS, expected "
                              f"{list(LS_SUPPLIES)}")
    for name in sorted(set(mods) - set(sources)):
        faults.append(f"{verilog}: module {name} has no Liberty source")
    return faults
