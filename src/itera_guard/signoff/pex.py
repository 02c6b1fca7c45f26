"""Parasitic extraction with Magic (kit rc file): capacitance with every coupling, no resistance.

The netlist every figure of the library comes from. Magic's C-only flow (`ext2spice cthresh 0`)
keeps every coupling capacitance of the .ext file, between internal nets too; its R flow
(extresist) would replace each internal net by a resistor network whose capacitance goes to VSS
only, losing those couplings (measured on LS_DIODE_X1: 59 couplings in the .ext, none between two
internal nets in the R netlist). So R is left out; README says what that costs, measured on one cell
by a path that has R. There is no fall-back: a failed run raises PexError.

Every netlist states what it holds in its first line (CLAIM_PREFIX ...: engine, couplings,
resistance); `check_claim` holds the content to that line (resistors present exactly where R is
claimed) and `describe` gives the words every report uses.

Magic exits 0 when it wrote nothing, so every run is judged by its output file: it must exist, hold
`.subckt <cell>` ... `.ends`, and the pins (and, where given, the device count) of the schematic.
The netlist lands at <run_dir>/<cell>.pex.spice; the pin order is parsed from its .subckt line
(Magic's own order, never assumed).

`extract` takes our cell GDS (one top cell); `extract_cell` takes one named cell out of a library
GDS (e.g. the kit's sg13g2_stdcell.gds, read in place) through the same flow, and judges its
netlist against that cell's schematic: the same pins and the same number of devices.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import cost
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
CLAIM_PREFIX = "* itera_guard extraction:"
MAGIC_CLAIM = {"engine": "magic-c", "couplings": "all", "resistance": "none"}
TIMEOUT_S = 600          # one Magic run; a cell takes about a second
_CRASH = re.compile(r"segmentation|core dumped|fatal|abort|panic|caught signal", re.I)


class PexError(RuntimeError):
    """Extraction produced no usable netlist."""


@dataclass
class PexResult:
    cell: str
    path: Path
    pins: list[str]
    claim: dict                       # what the netlist states it holds (first line)
    counts: dict = field(default_factory=dict)
    seconds: float = 0.0

    def __fspath__(self) -> str:
        return str(self.path)


def claim_line(claim: dict) -> str:
    return CLAIM_PREFIX + " " + " ".join(f"{k}={claim[k]}" for k in ("engine", "couplings", "resistance"))


def read_claim(path) -> dict:
    """The claim line of an extracted netlist: {'engine', 'couplings', 'resistance'}."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise PexError(f"{path}: extracted netlist missing or empty")
    with path.open(errors="replace") as f:
        first = f.readline().strip()
    if not first.startswith(CLAIM_PREFIX):
        raise PexError(f"{path}: first line is not '{CLAIM_PREFIX} ...' (what the netlist holds is not "
                       "stated)")
    kv = dict(t.split("=", 1) for t in first[len(CLAIM_PREFIX):].split() if "=" in t)
    miss = [k for k in ("engine", "couplings", "resistance") if k not in kv]
    if miss:
        raise PexError(f"{path}: claim line lacks {miss}: {first}")
    if kv["resistance"] not in ("none", "extracted"):
        raise PexError(f"{path}: resistance={kv['resistance']} (expected none or extracted)")
    return kv


def check_claim(path, cell: str) -> list[str]:
    """Faults where the netlist's content contradicts its claim line: resistors missing where R is
    claimed, resistors present where none is claimed, no capacitor at all where couplings are claimed."""
    try:
        claim = read_claim(path)
        _, counts = read_netlist(path, cell)
    except PexError as e:
        return [str(e)]
    faults = []
    if claim["resistance"] == "extracted" and counts["R"] == 0:
        faults.append(f"{path}: claims resistance=extracted but holds no resistor")
    if claim["resistance"] == "none" and counts["R"] > 0:
        faults.append(f"{path}: claims resistance=none but holds {counts['R']} resistors")
    if claim["couplings"] == "all" and counts["C"] == 0:
        faults.append(f"{path}: claims couplings=all but holds no capacitor")
    return faults


_EXT_CAP = re.compile(r'^cap "([^"]+)" "([^"]+)" ([-+0-9.eE]+)\s*$')


def ext_couplings(ext) -> dict:
    """Every coupling capacitance of a Magic .ext file: {frozenset({a, b}): F} (its `cap` lines, aF)."""
    ext = Path(ext)
    if not ext.is_file():
        raise PexError(f"{ext}: Magic's .ext file is missing")
    caps: dict = {}
    for i, ln in enumerate(ext.read_text(errors="replace").splitlines(), 1):
        if not ln.startswith("cap "):
            continue
        m = _EXT_CAP.match(ln)
        if not m:
            raise PexError(f"{ext}:{i}: cap line not understood: {ln}")
        key = frozenset((m.group(1), m.group(2)))
        caps[key] = caps.get(key, 0.0) + float(m.group(3)) * 1e-18
    return caps


def coupling_faults(netlist, ext, cell: str) -> list[str]:
    """Couplings of the layout (Magic's .ext) that the netlist lost or changed: each `cap` pair of the
    .ext must stand in the netlist with its value (0.2 %, or 1 aF: ext2spice writes a coupling below
    1 aF as 0)."""
    from .netcmp import NetcmpError, read
    try:
        net = read(netlist, cell)
        want = ext_couplings(ext)
    except (NetcmpError, PexError) as e:
        return [str(e)]
    faults = []
    for k, v in sorted(want.items(), key=lambda kv: sorted(kv[0])):
        got = net.caps.get(k)
        if got is None:
            faults.append(f"{netlist}: coupling {'-'.join(sorted(k))} ({v * 1e15:.5f} fF in {Path(ext).name}) "
                          "is missing")
        elif abs(got - v) > max(2e-3 * v, 1e-18):
            faults.append(f"{netlist}: coupling {'-'.join(sorted(k))} is {got * 1e15:.5f} fF, "
                          f"{v * 1e15:.5f} fF in {Path(ext).name}")
    return faults


def describe(path) -> str:
    """The words a report uses for what an extracted netlist holds (from its claim line)."""
    c = read_claim(path)
    eng = {"magic-c": "Magic C-only", "kpex-2.5d": "klayout-pex 2.5D"}.get(c["engine"], c["engine"])
    cc = "every coupling C" if c["couplings"] == "all" else f"couplings {c['couplings']}"
    r = "no R" if c["resistance"] == "none" else "R extracted"
    return f"{eng}: {cc}, {r}"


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
    try:
        p = cost.run(cmd, cwd=run_dir, capture_output=True, text=True, env=env,
                     stdin=subprocess.DEVNULL, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise PexError(f"{run_dir}/{name}.tcl: magic did not finish in {TIMEOUT_S} s") from None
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


def canonical_caps(text: str) -> str:
    """Magic's netlist with its capacitor lines in one fixed order: Magic writes the same capacitors in
    an order (so under names) that differs from run to run, and the simulations' last digits follow the
    order, with a capacitor's two nodes either way round (so under names), and the simulations' last
    digits follow the order. Each capacitor keeps its two nodes (written in sorted order) and its value;
    the lines are sorted by them and named C0, C1, ... in that order, in the places the capacitor lines
    held. Nothing else is touched."""
    lines = text.split("\n")
    at = [i for i, ln in enumerate(lines) if ln[:1] in ("C", "c") and len(ln.split()) >= 4]
    caps = sorted(sorted(lines[i].split()[1:3]) + lines[i].split()[3:] for i in at)
    for k, (i, rest) in enumerate(zip(at, caps)):
        lines[i] = " ".join([f"C{k}", *rest])
    return "\n".join(lines)


def extract(gds, cell: str, run_dir, expected_pins: list[str] | None = None,
            only_cell: bool = False, expected_devices: int | None = None) -> PexResult:
    """Extract `cell` of `gds` into <run_dir>/<cell>.pex.spice: Magic C-only, every coupling, no R;
    the first line states so. With `expected_pins` (e.g. from the cell's CDL), the netlist must
    have exactly those pins; with `expected_devices`, exactly that many transistors (X lines).
    A Magic crash, a non-zero exit, an Error line or a missing netlist raises PexError naming the
    file. only_cell: see _magic_copy."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise PexError(f"{gds}: layout file not found")
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    gds = _magic_copy(gds, cell, run_dir / f"{cell}.magic.gds", only_cell)
    out = run_dir / f"{cell}.pex.spice"
    raw = run_dir / f"{cell}.magic.spice"
    t0 = time.monotonic()
    rc, log = _magic(_C_SCRIPT.format(gds=gds, cell=cell, out=raw.name), run_dir, "c")
    if _CRASH.search(log) or rc != 0:
        raise PexError(f"{out}: magic failed (exit {rc}; see {run_dir}/c.out)")
    errors = [ln for ln in log.splitlines() if ln.lstrip().lower().startswith("error")]
    if errors:
        raise PexError(f"{out}: magic reported {errors[0]!r} (see {run_dir}/c.out)")
    pins, counts = read_netlist(raw, cell)
    out.write_text(claim_line(MAGIC_CLAIM) + "\n" + canonical_caps(raw.read_text()))
    if expected_pins is not None and sorted(pins) != sorted(expected_pins):
        miss = sorted(set(expected_pins) - set(pins))
        extra = sorted(set(pins) - set(expected_pins))
        raise PexError(f"{out}: pins {pins} differ from the schematic {list(expected_pins)} "
                       f"(missing {miss}, extra {extra}); a pin label off its pin shape?")
    if expected_devices is not None and counts["X"] != expected_devices:
        raise PexError(f"{out}: {counts['X']} devices extracted, the schematic has {expected_devices}")
    bad = check_claim(out, cell) + coupling_faults(out, run_dir / f"{cell}.ext", cell)
    if bad:
        raise PexError(bad[0] + (f" (and {len(bad) - 1} more)" if len(bad) > 1 else ""))
    return PexResult(cell, out, pins, dict(MAGIC_CLAIM), counts, time.monotonic() - t0)


def extract_cell(gds, cell: str, run_dir, cdl) -> PexResult:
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
    return extract(gds, cell, run_dir, expected_pins=pins, only_cell=True,
                   expected_devices=devices)
