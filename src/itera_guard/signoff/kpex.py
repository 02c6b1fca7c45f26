"""The second extraction path: klayout-pex (PyPI klayout-pex, `kpex`) with its 2.5D engine.

A path apart from Magic's: KLayout's own device and net extraction (the kit's LVS rules as kpex
ships them) and kpex's analytic overlap/side-wall/fringe model from the kit's process stack, where
Magic uses its own tile extractor and the kit magicrc's area/perimeter table. Capacitance only
(--mode CC), every coupling kept, substrate written as VSS. Used for two things:
  * the extraction gate (signoff.netcmp): each cell's Magic netlist against this one, net by net
    and coupling by coupling, within tech/extraction.yaml;
  * the independent checks (itera_guard.verify), which simulate this netlist, never Magic's.

kpex needs Python >= 3.12, so it lives in a venv of its own (`make setup`: .venv-kpex, from Debian's
python3, packages pinned in requirements-kpex.txt). KPEX names the executable to use instead.

kpex's own LVS step runs without device combining, so it reports a mismatch against any schematic
with ng > 1 and goes on (exit 0); its verdict is not used. What is checked instead: its netlist
exists, holds `.subckt <cell>` with the schematic's pins, and (in netcmp) the same devices on the
same nets as Magic's. The raw output is rewritten as <run_dir>/<cell>.kpex.spice: first line the
claim (as pex.claim_line), net names `$N` -> `kn_N` (ngspice reads no escaped `$`), nothing else
changed.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from .. import ROOT, cost
from .pex import PexError, PexResult, _magic_copy, check_claim, claim_line, read_netlist

KPEX_CLAIM = {"engine": "kpex-2.5d", "couplings": "all", "resistance": "none"}
TIMEOUT_S = 900          # one kpex run; a cell takes about 10 s
VENV = ROOT / ".venv-kpex"


def kpex_exe() -> str:
    exe = os.environ.get("KPEX") or str(VENV / "bin" / "kpex")
    if not Path(exe).is_file():
        raise PexError(f"{exe}: klayout-pex is not installed (run `make setup`)")
    return exe


def kpex_path(build_dir, cell: str) -> Path:
    """Where the build's second extraction of `cell` lands."""
    return Path(build_dir) / "kpex" / cell / f"{cell}.kpex.spice"


_ESC = re.compile(r"\\\$(\d+)")


def _clean(text: str) -> str:
    """kpex's SPICE -> ngspice-safe names: `\\$12` -> `kn_12`, `X$3` -> `Xk3`, `Cext_7` kept."""
    out = []
    for ln in text.splitlines():
        ln = _ESC.sub(r"kn_\1", ln)
        ln = re.sub(r"^X\$(\d+)", r"Xk\1", ln)
        if "$" in ln and not ln.startswith("*"):
            raise PexError(f"unexpected '$' left in kpex output line: {ln}")
        out.append(ln)
    return "\n".join(out) + "\n"


def canonical_nets(text: str, path: Path, cell: str, rounds: int = 16) -> str:
    """kpex's netlist with its internal nets (kn_<n>) numbered in one fixed order: kpex numbers the same
    nets differently from run to run, and the simulations' last digits follow the numbering. Each net
    gets a colour from its connections alone (pins by name; then, round by round, the colours of the
    devices it touches, their models and sizes, and its capacitors' far nets and values: colour
    refinement), the internal nets are numbered in the order of their colours (their old number breaks
    a tie between nets that nothing tells apart), and the device lines (continuations joined) and the
    capacitor lines (pex.canonical_caps) take one fixed order. Connectivity and values are untouched."""
    import hashlib

    from .netcmp import read
    from .pex import canonical_caps
    nl = read(path, cell)

    def h(x) -> str:
        return hashlib.sha1(repr(x).encode()).hexdigest()

    col = {n: h(("pin", n) if n in nl.pins else ("int",)) for n in nl.nets()}
    for _ in range(rounds):
        inc = {n: [] for n in col}
        for d in nl.devices:
            sig = (d.model, d.w_nm, d.l_nm, col[d.g], col[d.b], tuple(sorted((col[d.s], col[d.d]))))
            for role, n in (("g", d.g), ("b", d.b), ("sd", d.s), ("sd", d.d)):
                inc[n].append((role, sig))
        for k, v in nl.caps.items():
            a, b = sorted(k)
            inc[a].append(("c", col[b], round(v * 1e21)))
            inc[b].append(("c", col[a], round(v * 1e21)))
        col = {n: h((col[n], sorted(inc[n]))) for n in col}
    internal = sorted((n for n in col if re.fullmatch(r"kn_\d+", n)), key=lambda n: (col[n], int(n[3:])))
    new = {n: f"kn_{i}" for i, n in enumerate(internal)}
    text = re.sub(r"\bkn_\d+\b", lambda m: new.get(m.group(0), m.group(0)), text)
    # the device lines (continuations joined) in one order too, named Xk0, Xk1, ... in it
    lines = []
    for ln in text.split("\n"):
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        else:
            lines.append(ln)
    at = [i for i, ln in enumerate(lines) if ln[:1] in ("X", "x") and len(ln.split()) > 1]
    devs = sorted(lines[i].split()[1:] for i in at)
    for k, (i, rest) in enumerate(zip(at, devs)):
        lines[i] = " ".join([f"Xk{k}", *rest])
    return canonical_caps("\n".join(lines))


def extract_kpex(gds, cell: str, run_dir, cdl, expected_pins: list[str] | None = None,
                 only_cell: bool = False, expected_devices: int | None = None) -> PexResult:
    """Extract `cell` of `gds` with kpex 2.5D (C only) into <run_dir>/<cell>.kpex.spice.
    Same judges as pex.extract: the netlist exists and is complete, its pins (and device count)
    those given. A time-out, a crash or a missing netlist raises PexError naming the file."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise PexError(f"{gds}: layout file not found")
    if not Path(cdl).is_file():
        raise PexError(f"{cdl}: schematic (CDL) not found")
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    one = _magic_copy(gds, cell, run_dir / f"{cell}.in.gds", only_cell)   # one top cell, pins split
    out = run_dir / f"{cell}.kpex.spice"
    cmd = [kpex_exe(), "extract", "--pdk", "ihp-sg13g2", "--gds", str(one), "--schematic",
           str(Path(cdl).resolve()), "--cell", cell, "--2.5D", "--mode", "CC", "--threads", "1",
           "--out-dir", str(run_dir / "out"), "--cache-lvs", "False"]
    env = dict(os.environ, OMP_NUM_THREADS="1")
    t0 = time.monotonic()
    try:
        p = cost.run(cmd, cwd=run_dir, capture_output=True, text=True, env=env,
                     stdin=subprocess.DEVNULL, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise PexError(f"{out}: kpex did not finish in {TIMEOUT_S} s") from None
    (run_dir / "kpex.out").write_text(" ".join(cmd) + f"\n# exit {p.returncode}\n" + p.stdout + p.stderr)
    if p.returncode != 0:
        raise PexError(f"{out}: kpex failed (exit {p.returncode}; see {run_dir}/kpex.out)")
    found = sorted((run_dir / "out").glob(f"*__{cell}/{cell}_k25d_pex_netlist.spice"))
    if len(found) != 1:
        raise PexError(f"{out}: kpex wrote {len(found)} netlists of {cell} under {run_dir}/out "
                       f"(expected one; see {run_dir}/kpex.out)")
    raw = found[0]
    text = raw.read_text(errors="replace")
    try:
        body = _clean(text)
    except PexError as e:
        raise PexError(f"{raw}: {e}") from None
    out.write_text(claim_line(KPEX_CLAIM) + "\n" + body)
    out.write_text(canonical_nets(out.read_text(), out, cell))
    pins, counts = read_netlist(out, cell)
    if expected_pins is not None and sorted(pins) != sorted(expected_pins):
        raise PexError(f"{out}: pins {pins} differ from the schematic {list(expected_pins)}")
    if expected_devices is not None and counts["X"] != expected_devices:
        raise PexError(f"{out}: {counts['X']} devices extracted, the schematic has {expected_devices}")
    bad = check_claim(out, cell)
    if bad:
        raise PexError(bad[0])
    return PexResult(cell, out, pins, dict(KPEX_CLAIM), counts, time.monotonic() - t0)
