"""lib/ig13.cdl: the cell schematics (cells/<cell>/<cell>.cdl) gathered in one file."""
from __future__ import annotations

import re
from pathlib import Path

from itera_guard import ROOT

CELLS = ROOT / "cells"


class CdlError(ValueError):
    pass


def read_cell_cdl(name: str) -> str:
    p = CELLS / name / f"{name}.cdl"
    try:
        text = p.read_text()
    except FileNotFoundError:
        raise CdlError(f"{p}: missing") from None
    heads = re.findall(r"^\.SUBCKT\s+(\S+)", text, re.M | re.I)
    if heads != [name]:
        raise CdlError(f"{p}: must hold exactly one .SUBCKT {name}, found {heads}")
    if not re.search(rf"^\.ENDS\b", text, re.M | re.I):
        raise CdlError(f"{p}: .SUBCKT {name} has no .ENDS")
    for line in text.splitlines():
        if line[:1].upper() == "X" and re.search(r"sg13_lv_(n|p)mos", line, re.I):
            raise CdlError(f"{p}: MOS devices must be CDL M-lines (the kit LVS reads X-lines as empty): {line}")
    return text


def write_cdl(out: Path) -> Path:
    names = sorted(p.parent.name for p in CELLS.glob("*/cell.yaml"))
    parts = ["* ig13: Itera-Guard SG13G2 cell schematics (cells/<cell>/<cell>.cdl, gathered by views/cdl.py)\n"]
    parts += [read_cell_cdl(n).rstrip() + "\n" for n in names]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(parts))
    return out
