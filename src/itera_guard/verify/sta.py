"""OpenSTA reads the Liberty and a small netlist, links with -no_black_boxes and reports each arc.

OpenSTA exits 0 when a cell is unknown unless linking refuses black boxes, so the judge reads its
output: no Error/Warning line, a linked design, and each reported arc delay equal to the Liberty
table at the stated (input transition, load) point. Side inputs may be tied by case analysis: then
OpenSTA times the conditional arc whose `when` holds (and not the unconditional worst case).
"""
from __future__ import annotations

import re
from pathlib import Path

from itera_guard import cost
from itera_guard.kit import tool

SCRIPT = """\
{read_libs}
read_verilog {netlist}
link_design {top} -no_black_boxes
set_input_transition {slew} [all_inputs]
set_load {load} [all_outputs]
{case}report_checks -unconstrained -rise_from [get_ports {inp}] -to [get_ports {out}] -fields {{slew cap input_pins}} -digits 6
report_checks -unconstrained -fall_from [get_ports {inp}] -to [get_ports {out}] -fields {{slew cap input_pins}} -digits 6
puts "IG_STA_DONE"
"""
TOL = 2e-6  # ns: the report's 6 digits
FLOAT_ULPS = 4  # OpenSTA computes delays in single precision: a delay of d ns is known to a few float32
                # steps (np.spacing(float32(d)): 7.6e-6 ns at 64 ns, below TOL under 16 ns); the limit is
                # the larger of TOL and FLOAT_ULPS such steps (level shifters: 14-160 ns)


def tolerance(delay: float) -> float:
    """The judge's limit for a reported delay: the report's digits or OpenSTA's float precision."""
    import numpy as np
    return max(TOL, FLOAT_ULPS * float(np.spacing(np.float32(abs(delay)))))


def run_sta(lib: Path, netlist: Path, top: str, inp: str, out: str, slew: float, load: float,
            run_dir: Path, case: dict | None = None, extra_libs=()) -> str:
    """Run the script; `case` {port: 0/1} ties those ports by set_case_analysis first; extra_libs
    are read after `lib` (a path through cells of two libraries, e.g. a level shifter and INV_X1)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    tcl = run_dir / "sta.tcl"
    read_libs = "\n".join(f"read_liberty {Path(p).resolve()}" for p in (lib, *extra_libs))
    tcl.write_text(SCRIPT.format(read_libs=read_libs, netlist=Path(netlist).resolve(), top=top,
                                 slew=slew, load=load, inp=inp, out=out,
                                 case="".join(f"set_case_analysis {v} [get_ports {p}]\n"
                                              for p, v in (case or {}).items())))
    p = cost.run([tool("sta"), "-no_init", "-no_splash", "-exit", tcl.name], cwd=run_dir,
                 capture_output=True, text=True)
    log = p.stdout + p.stderr
    (run_dir / "sta.log").write_text(log)
    return log


def arcs_from_report(log: str, cell: str) -> dict[str, float]:
    """{output edge 'rise'/'fall': delay ns} of every `<inst>/<pin> (<cell>)` output line."""
    res = {}
    for m in re.finditer(rf"^\s*\S+\s+\S+\s+([-0-9.]+)\s+[-0-9.]+\s+([v^])\s+\S+/\S+\s+\({cell}\)\s*$",
                         log, re.M):
        res["rise" if m.group(2) == "^" else "fall"] = float(m.group(1))
    return res


def judge(log: str, cell: str, expect: dict[str, float], where: str) -> list[str]:
    """Faults of one OpenSTA run: errors/warnings, no design, or arcs unlike the Liberty."""
    faults = [f"{where}: {ln.strip()}" for ln in log.splitlines()
              if re.match(r"\s*(Error|Warning)\b", ln)]
    if "IG_STA_DONE" not in log:
        faults.append(f"{where}: OpenSTA stopped before the end of its script")
    got = arcs_from_report(log, cell)
    for edge, want in expect.items():
        if edge not in got:
            faults.append(f"{where}: no {edge} arc through {cell} reported")
        elif abs(got[edge] - want) > tolerance(want):
            faults.append(f"{where}: {cell} output {edge} delay {got[edge]} ns, Liberty {want:.6f} ns")
    return faults
