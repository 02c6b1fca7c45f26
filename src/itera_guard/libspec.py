"""The library's specification (library.yaml) and what of it is built.

An item is a line of the specification: a cell, a view of a built cell, a Liberty corner, an analysis,
a block or a planted fault. `unbuilt()` names every item not built yet, as GAPS.md's "Not built yet"
table must (tests/test_gaps.py); `gaps_faults()` compares that table with it. What "built" means:
  cell     cells/<cell>/cell.yaml exists, and the build's sign-off verdicts (build/signoff/verdicts.json,
           when given) list the cell;
  view     of a built cell, in the committed views: gds build/gds/<cell>.gds (when a build is given),
           lef 'MACRO <cell>' in lib/ig13.lef, cdl '.SUBCKT <cell>' in lib/ig13.cdl, verilog
           'module <cell>' in lib/ig13.v or lib/ig13_ls.v, liberty 'cell (<cell>)' in the row Liberty
           (every kind but shifter) or in a level-shifter Liberty file (lib/ig13_ls_*.lib);
  corner   its Liberty file in lib/;
  analysis, block, fault: the file named exists and holds the text named.
A figure's goal (`goals`) is judged where the figure is measured; a miss is a row of GAPS.md's first
table (tests/test_shifters_sweep.py, tests/test_row_layout.py).
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import yaml

from itera_guard import ROOT

SPEC_FILE = ROOT / "library.yaml"
KINDS = ("row", "tap", "fill", "tie", "seq", "shifter")
VIEWS = ("gds", "lef", "cdl", "verilog", "liberty")
ROW_LIB = "ig13_typ_1p20V_25C.lib"
GAPS_HEAD = "## Not built yet (library.yaml)"


class LibSpecError(ValueError):
    """library.yaml (or GAPS.md) is unusable; the message names the file and the fault."""


def load(path: Path = SPEC_FILE) -> dict:
    path = Path(path)
    try:
        raw = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise LibSpecError(f"{path}: cannot read ({e})") from None
    if not isinstance(raw, dict):
        raise LibSpecError(f"{path}: not a mapping")
    for key in ("cells", "views", "corners", "analyses", "blocks", "faults", "goals"):
        if key not in raw:
            raise LibSpecError(f"{path}: no '{key}'")
    for name, c in raw["cells"].items():
        if not isinstance(c, dict) or c.get("kind") not in KINDS:
            raise LibSpecError(f"{path}: cell {name}: kind must be one of {KINDS}, not {c!r}")
    bad = [v for v in raw["views"] if v not in VIEWS]
    if bad:
        raise LibSpecError(f"{path}: views {bad} unknown (known: {VIEWS})")
    for section in ("corners", "analyses", "blocks", "faults"):
        for name, item in raw[section].items():
            need = ("file",) if section == "corners" else ("file", "holds")
            if not isinstance(item, dict) or any(k not in item for k in need):
                raise LibSpecError(f"{path}: {section} '{name}' needs {need}")
    raw["_file"] = str(path)
    return raw


def _has(path: Path, text: str) -> bool:
    return path.is_file() and text in path.read_text(errors="replace")


def _view_built(root: Path, build: Path | None, cell: str, kind: str, view: str) -> bool:
    lib = root / "lib"
    if view == "gds":
        return build is None or (build / "gds" / f"{cell}.gds").is_file()
    if view == "lef":
        return bool(re.search(rf"^MACRO {re.escape(cell)}\s*$", _text(lib / "ig13.lef"), re.M))
    if view == "cdl":
        return bool(re.search(rf"^\.SUBCKT {re.escape(cell)}\s", _text(lib / "ig13.cdl"), re.M | re.I))
    if view == "verilog":
        return any(re.search(rf"^\s*module {re.escape(cell)}\b", _text(f), re.M)
                   for f in (lib / "ig13.v", lib / "ig13_ls.v"))
    files = sorted(lib.glob("ig13_ls_*.lib")) if kind == "shifter" else [lib / ROW_LIB]
    return any(re.search(rf"^\s*cell \({re.escape(cell)}\)", _text(f), re.M) for f in files)


def _text(p: Path) -> str:
    return p.read_text(errors="replace") if p.is_file() else ""


def unbuilt(spec: dict, root: Path = ROOT, build: Path | None = None) -> list[str]:
    """Every item of the specification not built yet, in the file's order."""
    out = []
    signed = None
    if build is not None:
        vf = build / "signoff" / "verdicts.json"
        try:
            signed = set(json.loads(vf.read_text())["cells"])
        except (OSError, ValueError, KeyError) as e:
            raise LibSpecError(f"{vf}: no sign-off verdicts to read the built cells from ({e})") from None
    for cell, c in spec["cells"].items():
        built = (root / "cells" / cell / "cell.yaml").is_file() and (signed is None or cell in signed)
        if not built:
            out.append(f"cell {cell}")
            continue
        out += [f"view {v} of {cell}" for v in spec["views"] if not _view_built(root, build, cell, c["kind"], v)]
    for name, c in spec["corners"].items():
        if not (root / "lib" / c["file"]).is_file():
            out.append(f"corner {name} (lib/{c['file']})")
    for section, word in (("analyses", "analysis"), ("blocks", "block"), ("faults", "fault")):
        for name, item in spec[section].items():
            if not _has(root / item["file"], item["holds"]):
                out.append(f"{word} {name}")
    return out


def gaps_rows(gaps_md: Path) -> list[str]:
    """The first column of GAPS.md's "Not built yet" table."""
    text = _text(Path(gaps_md))
    if GAPS_HEAD not in text:
        raise LibSpecError(f"{gaps_md}: no '{GAPS_HEAD}' section")
    rows = []
    for line in text.split(GAPS_HEAD, 1)[1].splitlines():
        if line.startswith("## "):
            break
        cells = [c.strip() for c in line.strip().strip("|").split("|")] if line.startswith("|") else []
        if len(cells) < 2 or cells[0] in ("item", "") or set(cells[0]) <= set("-: "):
            continue
        if not cells[1]:
            raise LibSpecError(f"{gaps_md}: row '{cells[0]}' gives no reason")
        rows.append(cells[0])
    return rows


def gaps_faults(rows: list[str], missing: list[str], where: str = "GAPS.md") -> list[str]:
    """GAPS.md's rows against the unbuilt items: an item built (or unknown) but listed, an unbuilt item
    not listed, and a row listed twice are each a fault."""
    faults = [f"{where}: '{r}' is listed but is built or not an item of library.yaml"
              for r in rows if r not in missing]
    faults += [f"{where}: '{m}' is not built and has no row" for m in missing if m not in rows]
    faults += [f"{where}: '{r}' listed {rows.count(r)} times" for r in sorted(set(rows)) if rows.count(r) > 1]
    return faults
