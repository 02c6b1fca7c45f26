"""ngspice plumbing shared by the benches: kit model lines, run folders, netlists, run slots.

Every run gets its own folder with a .spiceinit (one thread, hsa behaviour, the kit's OSDI models)
and runs as `OMP_NUM_THREADS=1 ngspice -b`. At most SLOTS ngspice processes run at once on the
machine (file locks under build/ngspice_slots, shared by every process and pytest worker).
"""
from __future__ import annotations

import fcntl
import os
import re
import time
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

from itera_guard import ROOT, cost
from itera_guard.kit import kit_root, tool

# our share: half the cores (at least two) run ngspice at once, machine-wide
SLOTS = int(os.environ.get("IG_NGSPICE_SLOTS", str(max(2, len(os.sched_getaffinity(0)) // 2))))
SLOT_DIR = ROOT / "build" / "ngspice_slots"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")  # as the kit's .spiceinit

# corner name -> (model section, supply V, temperature C)
CORNERS = {
    "tt": ("mos_tt", 1.20, 25.0),
    "ss": ("mos_ss", 1.08, 125.0),
}


class SpiceError(RuntimeError):
    """A bench or a netlist is unusable; the message names the file and the fault."""


def spiceinit_text() -> str:
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    lines += [f"osdi '{osdi / f}'" for f in OSDI]
    return "\n".join(lines) + "\n"


def model_line(section: str) -> str:
    lib = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    return f".lib {lib} {section}"


@contextmanager
def _slot():
    """Hold one of SLOTS machine-wide ngspice slots (blocking)."""
    SLOT_DIR.mkdir(parents=True, exist_ok=True)
    handles = [open(SLOT_DIR / f"slot{i}", "w") for i in range(SLOTS)]
    try:
        while True:
            for h in handles:
                try:
                    fcntl.flock(h, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    continue
                try:
                    yield
                finally:
                    fcntl.flock(h, fcntl.LOCK_UN)
                return
            time.sleep(0.02)
    finally:
        for h in handles:
            h.close()


def run(deck: str, run_dir: Path, name: str = "bench") -> str:
    """Write deck to run_dir/name.sp, run ngspice -b there, return its stdout+stderr text.

    ngspice exits 0 on many faults, so the log is scanned for errors as well.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(spiceinit_text())
    sp = run_dir / f"{name}.sp"
    sp.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with _slot():
        p = cost.run([tool("ngspice"), "-b", sp.name], cwd=run_dir, env=env,
                     capture_output=True, text=True)
    log = p.stdout + p.stderr
    (run_dir / f"{name}.log").write_text(log)
    bad = [ln for ln in log.splitlines()
           if re.search(r"^\s*error|fatal|could not find|unknown subckt|singular|timestep too small"
                        r"|no such vector|can't find", ln, re.I)]
    if p.returncode != 0 or bad:
        raise SpiceError(f"{sp}: ngspice failed (rc {p.returncode}): {(bad or log.splitlines()[-3:])[:3]}")
    return log


# ---------------------------------------------------------------- netlists

@dataclass(frozen=True)
class CellNetlist:
    """A cell's subcircuit as ngspice will read it: the file to .include and its pin order."""
    path: Path
    name: str
    pins: tuple[str, ...]

    def require(self, names) -> None:
        """Every pin the cell description names must be a pin of the netlist's subckt."""
        have = {p.upper() for p in self.pins}
        missing = [n for n in names if n.upper() not in have]
        if missing:
            raise SpiceError(f"{self.path}: subckt {self.name} has no pin {', '.join(missing)} "
                             f"(its pins: {' '.join(self.pins)})")

    def instance(self, inst: str, conn: dict[str, str]) -> str:
        """X-line connecting pins by name (case-insensitive); every pin must be given."""
        low = {k.upper(): v for k, v in conn.items()}
        missing = [p for p in self.pins if p.upper() not in low]
        if missing:
            raise SpiceError(f"{self.path}: subckt {self.name} pin(s) {missing} have no connection "
                             f"in the bench (bench knows {sorted(conn)})")
        return f"X{inst} " + " ".join(low[p.upper()] for p in self.pins) + f" {self.name}"


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.rstrip()
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


def read_subckt(path: Path, cell: str) -> CellNetlist:
    """Parse the .subckt line of `cell` in a SPICE netlist (pin order is the netlist's own)."""
    path = Path(path).resolve()
    if not path.is_file():
        raise SpiceError(f"{path}: netlist not found")
    found = None
    for ln in _logical_lines(path.read_text(errors="replace")):
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == cell.lower():
            if found:
                raise SpiceError(f"{path}: subckt {cell} is defined twice")
            pins = tuple(t for t in tok[2:] if "=" not in t)
            found = CellNetlist(path, tok[1], pins)
    if not found:
        raise SpiceError(f"{path}: no .subckt {cell}")
    if not found.pins:
        raise SpiceError(f"{path}: subckt {cell} has no pins")
    if len({p.upper() for p in found.pins}) != len(found.pins):
        raise SpiceError(f"{path}: subckt {cell} repeats a pin: {found.pins}")
    return found


_MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def cdl_to_spice(cdl: Path, out: Path) -> Path:
    """Rewrite a CDL schematic for ngspice: M-lines of the kit MOS become X-lines (the kit's
    sg13_* devices are subcircuits d g s b), parameters lower-cased, *.PININFO dropped."""
    cdl = Path(cdl)
    if not cdl.is_file():
        raise SpiceError(f"{cdl}: CDL not found")
    res = [f"* ngspice form of {cdl} (generated)"]
    for n, ln in enumerate(_logical_lines(cdl.read_text()), 1):
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0][0] in "mM":
            if len(tok) < 6 or tok[5].lower() not in _MOS_MODELS:
                raise SpiceError(f"{cdl}:{n}: MOS line needs 'M d g s b <kit model> ...': {ln.strip()}")
            params = []
            for t in tok[6:]:
                if "=" not in t:
                    raise SpiceError(f"{cdl}:{n}: parameter without '=': {t}")
                k, v = t.split("=", 1)
                params.append(f"{k.lower()}={v}")
            res.append(f"X{tok[0]} {' '.join(tok[1:5])} {tok[5].lower()} {' '.join(params)}")
        elif tok[0].lower() in (".subckt", ".ends"):
            res.append(" ".join(tok))
        else:
            raise SpiceError(f"{cdl}:{n}: unsupported CDL line: {ln.strip()}")
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(f".{out.name}.{os.getpid()}")
    tmp.write_text("\n".join(res) + "\n")
    os.replace(tmp, out)  # atomic: parallel workers may convert the same CDL
    return out
