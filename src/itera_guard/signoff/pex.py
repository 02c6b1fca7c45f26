"""Parasitic extraction with Magic (kit rc file): C always, R when Magic's extresist holds.

Magic exits 0 when it wrote nothing, so every run is judged by its output file: it must
exist, hold `.subckt <cell>` ... `.ends`, and (for R) resistor lines. The netlist always
lands at <run_dir>/<cell>.pex.spice; the pin order is parsed from its .subckt line
(Magic's own order, never assumed).

`extract` takes our cell GDS (one top cell); `extract_cell` takes one named cell out of a library
GDS (e.g. the kit's sg13g2_stdcell.gds, read in place) through the same Magic R+C flow, and judges
its netlist against that cell's schematic: the same pins and the same number of devices.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import kit_root, tool

_C_SCRIPT = """\
gds read {gds}
load {cell}
select top cell
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {out}
quit -noprompt
"""
_RC_SCRIPT = """\
gds read {gds}
load {cell}
select top cell
extract do local
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {out}
quit -noprompt
"""
_CRASH = re.compile(r"segmentation|core dumped|fatal|abort|panic|caught signal", re.I)


class PexError(RuntimeError):
    """Extraction produced no usable netlist."""


@dataclass
class PexResult:
    cell: str
    path: Path
    pins: list[str]
    resistance: bool                  # the netlist holds extracted R
    r_note: str = ""                  # why R is absent, if it was asked for
    counts: dict = field(default_factory=dict)
    seconds: float = 0.0

    def __fspath__(self) -> str:
        return str(self.path)


def read_netlist(path, cell: str) -> tuple[list[str], dict]:
    """Pin order of `.subckt cell` in a SPICE file and counts of X/R/C lines in it."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise PexError(f"{path}: extracted netlist missing or empty")
    lines, joined = path.read_text(errors="replace").splitlines(), []
    for ln in lines:  # join '+' continuation lines
        if ln.startswith("+") and joined:
            joined[-1] += " " + ln[1:]
        else:
            joined.append(ln)
    pins, inside, counts = None, False, {"X": 0, "R": 0, "C": 0}
    for ln in joined:
        tok = ln.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == cell:
            pins, inside = [t for t in tok[2:] if "=" not in t], True
        elif tok[0].lower() == ".ends" and inside:
            inside = False
            break
        elif inside and tok[0][0].upper() in counts:
            counts[tok[0][0].upper()] += 1
    if pins is None:
        raise PexError(f"{path}: no '.subckt {cell}' line")
    if inside:
        raise PexError(f"{path}: '.subckt {cell}' has no '.ends' (truncated)")
    if not pins:
        raise PexError(f"{path}: '.subckt {cell}' has no pins")
    return pins, counts


def _magic_copy(gds: Path, cell: str, out: Path, only_cell: bool = False) -> Path:
    """Run-time copy of `cell` for Magic with every pin (x/2) polygon split into rectangles:
    Magic makes a port only from a label on a rectangular pin shape (a label on an L-shaped
    pin polygon silently becomes an internal node). The geometry is unchanged.
    only_cell: write only `cell` and the cells below it (a library GDS holds many top cells)."""
    import klayout.db as db

    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise PexError(f"{gds}: no cell '{cell}' (Magic would extract an empty new cell)")
    for li in ly.layer_indexes():
        if ly.get_info(li).datatype != 2:
            continue
        for sub in [c] + [ly.cell(i) for i in c.called_cells()]:
            sh = sub.shapes(li)
            shapes = [s for s in sh.each() if s.is_polygon() or s.is_simple_polygon() or s.is_path()]
            polys = [s.polygon for s in shapes]
            for s in shapes:
                sh.erase(s)
            for poly in polys:
                for piece in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                    sh.insert(piece.bbox() if piece.is_box() else piece)
    if only_cell:
        opt = db.SaveLayoutOptions()
        opt.select_cell(c.cell_index())  # the cell and its hierarchy, nothing else
        ly.write(str(out), opt)
    else:
        ly.write(str(out))
    return out


def _magic(script: str, run_dir: Path, name: str) -> tuple[int, str]:
    kit = kit_root()
    (run_dir / f"{name}.tcl").write_text(script)
    cmd = [tool("magic"), "-dnull", "-noconsole", "-rcfile",
           str(kit / "libs.tech/magic/ihp-sg13g2.magicrc"), f"{name}.tcl"]
    env = dict(os.environ, OMP_NUM_THREADS="1")
    p = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True, env=env,
                       stdin=subprocess.DEVNULL)
    out = p.stdout + p.stderr
    (run_dir / f"{name}.out").write_text(" ".join(cmd) + f"\n# exit {p.returncode}\n" + out)
    return p.returncode, out


def cdl_pins(cdl, cell: str) -> list[str]:
    """Pins of `.SUBCKT cell` in a CDL file."""
    for ln in Path(cdl).read_text().splitlines():
        tok = ln.split()
        if len(tok) > 1 and tok[0].upper() == ".SUBCKT" and tok[1] == cell:
            return [t for t in tok[2:] if "=" not in t]
    raise PexError(f"{cdl}: no .SUBCKT {cell}")


def extract(gds, cell: str, run_dir, resistance: bool = True,
            expected_pins: list[str] | None = None, only_cell: bool = False,
            expected_devices: int | None = None) -> PexResult:
    """Extract `cell` of `gds` into <run_dir>/<cell>.pex.spice (C, plus R if asked and it holds).
    With `expected_pins` (e.g. from the cell's CDL), the netlist must have exactly those pins;
    with `expected_devices`, exactly that many transistors (X lines). only_cell: see _magic_copy."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise PexError(f"{gds}: layout file not found")
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    gds = _magic_copy(gds, cell, run_dir / f"{cell}.magic.gds", only_cell)
    out = run_dir / f"{cell}.pex.spice"
    t0 = time.monotonic()
    r_ok, note = False, ""
    if resistance:
        rc, log = _magic(_RC_SCRIPT.format(gds=gds, cell=cell, out=out.name), run_dir, "rc")
        try:
            _, cnt = read_netlist(out, cell)
            if _CRASH.search(log) or rc != 0:
                note = f"magic extresist failed (exit {rc}, see {run_dir}/rc.out)"
            elif cnt["R"] == 0:
                note = "magic extresist wrote no resistors"
            else:
                r_ok = True
        except PexError as e:
            note = f"magic extresist wrote no netlist: {e}"
        if not r_ok:
            out.unlink(missing_ok=True)
    if not r_ok:
        rc, log = _magic(_C_SCRIPT.format(gds=gds, cell=cell, out=out.name), run_dir, "c")
        if _CRASH.search(log):
            raise PexError(f"{out}: magic crashed (see {run_dir}/c.out)")
    pins, counts = read_netlist(out, cell)
    if expected_pins is not None and sorted(pins) != sorted(expected_pins):
        miss = sorted(set(expected_pins) - set(pins))
        extra = sorted(set(pins) - set(expected_pins))
        raise PexError(f"{out}: pins {pins} differ from the schematic {list(expected_pins)} "
                       f"(missing {miss}, extra {extra}); a pin label off its pin shape?")
    if expected_devices is not None and counts["X"] != expected_devices:
        raise PexError(f"{out}: {counts['X']} devices extracted, the schematic has {expected_devices}")
    return PexResult(cell, out, pins, r_ok, note, counts, time.monotonic() - t0)


def extract_cell(gds, cell: str, run_dir, cdl, resistance: bool = True) -> PexResult:
    """Extract the named `cell` out of a library GDS (read in place, never written) by the same
    Magic flow as our cells, into <run_dir>/<cell>.pex.spice. Judged by its output file: the
    netlist must carry the pins and the device count of `.SUBCKT cell` in `cdl`. A missing GDS,
    a cell not in it or not in the CDL, or a run folder inside the kit raises PexError."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not Path(cdl).is_file():
        raise PexError(f"{cdl}: schematic (CDL) not found")
    if run_dir.is_relative_to(kit_root().resolve()) or run_dir.is_relative_to(gds.parent):
        raise PexError(f"{run_dir}: extraction run folder inside the kit or beside {gds.name}; "
                       "use a folder under build/")
    from .lvs import cdl_devices
    pins, devices = cdl_pins(cdl, cell), cdl_devices(cdl, cell)
    return extract(gds, cell, run_dir, resistance, expected_pins=pins, only_cell=True,
                   expected_devices=devices)
