"""What the tools cost: the runner every external tool goes through (bench/budget_math.py does the
CI budget's arithmetic on its ledger).

`run(cmd, ...)` is subprocess.run with a time-out on every call and the child's own rusage kept. The
time-out (TIMEOUTS by the tool's name, else DEFAULT_TIMEOUT; a caller may pass its own) is a limit on
a hung tool, many times any run measured here, never a pass mark: on expiry the tool is killed and
subprocess.TimeoutExpired (which names the command and the seconds) is raised, so the gate calling it
fails. When IG_COST_LOG names a file, one
JSON line per tool run is appended to it (tool, cell, stage, CPU and wall seconds). The cell is the
first path component of the run folder (or of an argument) that names a cell of cells/; runs that
name none are the fixed cost. bench/ci_budget.py reads the ledger; nothing else does, and without
IG_COST_LOG nothing is written.
"""
from __future__ import annotations

import json
import os
import subprocess
import time
from pathlib import Path

from itera_guard import ROOT


# seconds per tool run; the longest measured on 2 cores: an ORFS block run (make) ~6 min, a kit DRC
# run of the block ~2 min, an ngspice run of the shifters' Monte Carlo batch or a sweep row ~2 min
TIMEOUTS = {"make": 3600, "openroad": 1800, "sta": 900, "ngspice": 1800, "magic": 900, "iverilog": 300,
            "vvp": 900}
DEFAULT_TIMEOUT = 3600       # python (the kit's run_drc.py, run_lvs.py; kpex), klayout and the rest


def timeout_for(cmd) -> float:
    args = [str(c) for c in cmd] if not isinstance(cmd, str) else cmd.split()
    return TIMEOUTS.get(Path(args[0]).name, DEFAULT_TIMEOUT)


class _Popen(subprocess.Popen):
    """Popen that reaps its child with wait4, so the child's own CPU seconds are known."""
    rusage = None

    def _try_wait(self, wait_flags):  # CPython's Popen reaps through this method
        try:
            pid, sts, ru = os.wait4(self.pid, wait_flags)
        except ChildProcessError:
            return (self.pid, 0)
        if pid == self.pid:
            self.rusage = ru
        return (pid, sts)


_CELLS: list[str] | None = None


def _cells() -> list[str]:
    global _CELLS
    if _CELLS is None:
        d = ROOT / "cells"
        _CELLS = sorted((p.name for p in d.iterdir() if (p / "cell.yaml").is_file()), key=len, reverse=True) \
            if d.is_dir() else []
    return _CELLS


def cell_of(*places) -> str:
    """The cell a run belongs to: a path component (or its prefix before '_<corner>') naming a cell."""
    names = _cells()
    for place in places:
        if place is None:
            continue
        for part in reversed(Path(str(place)).parts):
            for n in names:
                if part == n or part.startswith(n + "_") or part.startswith(n + "."):
                    return n
    return ""


def run(cmd, *, cwd=None, env=None, input=None, timeout=None, capture_output=False, text=False,
        stdin=None, stdout=None, stderr=None, check=False, cell: str | None = None) -> subprocess.CompletedProcess:
    """subprocess.run with a time-out (timeout, else timeout_for(cmd)) and the child's CPU seconds
    written to the ledger (IG_COST_LOG)."""
    if timeout is None:
        timeout = timeout_for(cmd)
    if capture_output:
        stdout = stderr = subprocess.PIPE
    t0 = time.monotonic()
    with _Popen(cmd, cwd=cwd, env=env, stdin=subprocess.PIPE if input is not None else stdin,
                stdout=stdout, stderr=stderr, text=text) as p:
        try:
            out, err = p.communicate(input, timeout=timeout)
        except subprocess.TimeoutExpired:
            p.kill()
            p.communicate()
            raise subprocess.TimeoutExpired(p.args, timeout) from None
        except BaseException:
            p.kill()
            raise
        rc = p.poll()
    _log(cmd, cwd, cell, p.rusage, time.monotonic() - t0)
    cp = subprocess.CompletedProcess(p.args, rc, out, err)
    if check:
        cp.check_returncode()
    return cp


def _log(cmd, cwd, cell, ru, wall: float) -> None:
    path = os.environ.get("IG_COST_LOG")
    if not path:
        return
    args = [str(c) for c in cmd] if not isinstance(cmd, str) else [cmd]
    rec = {"tool": Path(args[0]).name, "cell": cell if cell is not None else cell_of(cwd, *args[1:]),
           "stage": os.environ.get("IG_COST_STAGE", ""), "wall": round(wall, 3),
           "cpu": round(ru.ru_utime + ru.ru_stime, 3) if ru is not None else None}
    line = json.dumps(rec) + "\n"
    with open(path, "a") as fh:  # one short write per line: appends from many processes stay whole
        fh.write(line)
