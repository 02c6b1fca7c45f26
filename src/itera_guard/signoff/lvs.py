"""Kit LVS (KLayout run_lvs.py, deep mode), judged from the .lvsdb cross-reference and the log.

run_lvs.py exits 0 on a mismatch, so its exit code is only logged. A cell matches only when
(1) the .lvsdb exists and every circuit, net, device, pin and subcircuit pair of its
cross-reference has status Match, with the top cell present on both sides, and
(2) the KLayout log says "Congratulations! Netlists match.".
"""
from __future__ import annotations

import re
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import cost
from ..kit import kit_root, python_exe

MATCH_LINE = "Congratulations! Netlists match."


class LvsInputError(ValueError):
    """Bad input to an LVS run (missing file, unknown cell)."""


@dataclass
class LvsResult:
    top: str
    match: bool
    reasons: list[str] = field(default_factory=list)
    lvsdb: Path | None = None
    log: Path | None = None
    seconds: float = 0.0

    def summary(self) -> str:
        if self.match:
            return f"LVS {self.top}: match"
        return f"LVS {self.top}: MISMATCH: " + "; ".join(self.reasons[:6])


def _name(obj) -> str:
    if obj is None:
        return "(none)"
    for attr in ("expanded_name", "name"):
        f = getattr(obj, attr, None)
        if f is not None:
            v = f() if callable(f) else f
            if v:
                return str(v)
    return "(unnamed)"


def judge_lvsdb(lvsdb: Path, top: str) -> list[str]:
    """Every reason the cross-reference in `lvsdb` is not a full match (empty list: match)."""
    import klayout.db as db

    lvsdb = Path(lvsdb)
    if not lvsdb.is_file():
        return [f"{lvsdb}: LVS database missing"]
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as e:
        return [f"{lvsdb}: unreadable LVS database: {e}"]
    xref = lvs.xref()
    if xref is None:
        return [f"{lvsdb}: no cross-reference (comparison did not run)"]
    ok = db.NetlistCrossReference.Match
    reasons: list[str] = []
    seen_top = False
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        cname = f"{_name(a)}/{_name(b)}"
        # KLayout reads CDL names in upper case: compare the top name without case.
        if a is not None and b is not None and a.name.upper() == top.upper() == b.name.upper():
            seen_top = True
        if cp.status() != ok:
            reasons.append(f"circuit {cname}: {cp.status()}")
        for kind, it in (("net", xref.each_net_pair), ("device", xref.each_device_pair),
                         ("pin", xref.each_pin_pair), ("subcircuit", xref.each_subcircuit_pair)):
            for p in it(cp):
                if p.status() != ok:
                    reasons.append(f"{cname} {kind} layout {_name(p.first())} "
                                   f"<-> schematic {_name(p.second())}: {p.status()}")
    if not seen_top:
        reasons.append(f"{lvsdb}: top cell '{top}' not paired in layout and schematic")
    return reasons


def judge_files(lvsdb: Path, log: Path, top: str) -> list[str]:
    """The two terms of the verdict, each on its own: every cross-reference pair of the .lvsdb
    matches (judge_lvsdb), and the log holds MATCH_LINE. Empty: the netlists match."""
    reasons = judge_lvsdb(lvsdb, top)
    if not log.is_file():
        reasons.append(f"{log}: LVS log missing")
    elif MATCH_LINE not in log.read_text(errors="replace"):
        reasons.append(f"{log}: no '{MATCH_LINE}' line")
    return reasons


def run_lvs(gds, cdl, top: str, run_dir) -> LvsResult:
    """Run the kit LVS of cell `top` in `gds` against the CDL netlist `cdl`."""
    gds, cdl = Path(gds).resolve(), Path(cdl).resolve()
    for f, what in ((gds, "layout"), (cdl, "schematic netlist")):
        if not f.is_file():
            raise LvsInputError(f"{f}: {what} file not found")
    if not re.search(rf"^\s*\.SUBCKT\s+{re.escape(top)}\s", cdl.read_text(), re.I | re.M):
        raise LvsInputError(f"{cdl}: no .SUBCKT {top} in the schematic netlist")
    kit = kit_root()
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [python_exe(), str(kit / "libs.tech/klayout/tech/lvs/run_lvs.py"),
           f"--layout={gds}", f"--netlist={cdl}", f"--topcell={top}",
           f"--run_dir={run_dir}", "--run_mode=deep"]
    t0 = time.monotonic()
    p = cost.run(cmd, cwd=run_dir, capture_output=True, text=True)
    secs = time.monotonic() - t0
    (run_dir / "run_lvs.out").write_text(" ".join(cmd) + f"\n# exit {p.returncode}\n"
                                         + p.stdout + p.stderr)
    lvsdb = run_dir / f"{gds.stem}.lvsdb"
    log = run_dir / f"{gds.stem}.log"
    reasons = judge_files(lvsdb, log, top)
    return LvsResult(top, not reasons, reasons, lvsdb if lvsdb.is_file() else None,
                     log if log.is_file() else None, secs)


def _subckt_pins(text: str, cell: str, src) -> list[str]:
    m = re.search(rf"^\s*\.SUBCKT\s+{re.escape(cell)}\s+([^\n]*)$", text, re.I | re.M)
    if not m:
        raise LvsInputError(f"{src}: no .SUBCKT {cell} in the schematic netlist")
    return [t for t in m.group(1).split() if "=" not in t]


def cdl_devices(cdl, cell: str) -> int:
    """Number of device and instance lines in `.SUBCKT cell` of `cdl` (0 if it has none or no such subckt)."""
    inside, n = False, 0
    for ln in Path(cdl).read_text().splitlines():
        tok = ln.split()
        if not tok:
            continue
        if tok[0].upper() == ".SUBCKT":
            inside = len(tok) > 1 and tok[1] == cell
        elif tok[0].upper() == ".ENDS":
            inside = False
        elif inside and tok[0][0].upper() in "MXRCDQ":
            n += 1
    return n


def cdl_has_devices(cdl, cell: str) -> bool:
    """True when `.SUBCKT cell` in `cdl` holds a device or instance line."""
    return cdl_devices(cdl, cell) > 0


def write_row_cdl(out, top: str, row: list[str], cdls: dict[str, Path]) -> Path:
    """Schematic of a row of cells whose pins join by name (rails VDD/VSS shared)."""
    text, nets, lines = "", [], []
    for name in dict.fromkeys(row):
        src = Path(cdls[name])
        if not src.is_file():
            raise LvsInputError(f"{src}: schematic netlist not found")
        text += src.read_text() + "\n"
    for i, name in enumerate(row):
        pins = _subckt_pins(text, name, cdls[name])
        nets += [p for p in pins if p not in nets]
        lines.append(f"X{i} {' '.join(pins)} {name}")
    body = "\n".join(lines)
    Path(out).write_text(f"{text}\n.SUBCKT {top} {' '.join(nets)}\n{body}\n.ENDS {top}\n")
    return Path(out)


def run_row_lvs(row_gds, top: str, row: list[str], cdls: dict[str, Path], run_dir) -> LvsResult:
    """LVS of a row top (arrays.row_top) against a schematic of the same row: the sign-off of a
    cell without devices (TAP), which the kit deck purges when alone, in context."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cdl = write_row_cdl(run_dir.parent / f"{top}.cdl", top, row, cdls)
    return run_lvs(row_gds, cdl, top, run_dir)
