"""The block's worst path, as our STA times it, re-simulated in ngspice on the cells' extracted
netlists: a check of the block's timing figure by another engine (a factor of 2, a swapped edge or
sense, or a min path taken for the max one shows as a mismatch). It shares with the STA the path
itself, its input slews and its loads (read from the STA's report), and with the Liberty the
thresholds and the linear ramp of its stated definitions; the cells' delays come from ngspice, not
from the tables.

The STA path (report_checks -fields {cap slew input_pins}, written by run.run_sta) gives, stage by
stage, the instance, its input and output pins and edges, the input slew and the output net's
total load (pins and estimated wire). Each stage is simulated alone, as NLDM models it: a linear
input ramp of the STA's slew, the STA's load as one capacitor. An arc of several side states
(XOR2, FA: the Liberty has one arc per state and a non_unate arc over all of them) takes, as the
STA does, the slowest state whose output makes the STA's output edge, the input edge following
that state's sense. Compared: the sum of the simulated stage delays and the STA's wire delays
with the STA's arrival less the input delay, divided by the derate of the path's kind.
(A chained transient would differ from the STA wherever the STA's non_unate arc stands for the
other input edge: that is the STA's pessimism, not a fault.)"""
from __future__ import annotations

import re
from pathlib import Path

from ..char import nldm, spice
from ..char.logic import load_cell

PATH_RE = re.compile(r"^\s*((?:-?\d+\.\d+\s+){3,4})([v^])\s+(\S+)\s+\((\S+)\)\s*$")


class PathError(ValueError):
    """A path report that cannot be read, or a stage no side state lets through: names the file."""


def read_path(rpt: Path) -> dict:
    """{'stages': [{inst, cell, pin_in, edge_in, pin_out, edge_out, slew_in, load, wire, sta}], 'start',
    'end', 'wire_out', 'arrival', 'input_delay'} of the first path in an OpenSTA full report (ns, pF;
    wire: the net delay into the stage's input, sta: the stage's cell delay, both derated)."""
    rpt = Path(rpt)
    if not rpt.is_file():
        raise PathError(f"{rpt}: path report missing")
    text = rpt.read_text()
    m = re.search(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+[v^]\s+input external delay", text, re.M)
    arr = re.search(r"^\s*(-?\d+\.\d+)\s+data arrival time", text, re.M)
    if not m or not arr:
        raise PathError(f"{rpt}: no 'input external delay' / 'data arrival time' line (not a full path report)")
    points = []
    for line in text[m.end():arr.start()].splitlines():
        p = PATH_RE.match(line)
        if p:
            nums = [float(x) for x in p.group(1).split()]
            cap, slew, delay = (nums[0], nums[1], nums[2]) if len(nums) == 4 else (None, nums[0], nums[1])
            points.append({"cap": cap, "slew": slew, "delay": delay, "edge": "rise" if p.group(2) == "^" else "fall",
                           "pin": p.group(3), "cell": p.group(4)})
    if len(points) < 3 or points[0]["cell"] != "in" or points[-1]["cell"] != "out":
        raise PathError(f"{rpt}: path does not run from an input port to an output port ({len(points)} points)")
    stages = []
    for a, b in zip(points[1:-1:2], points[2:-1:2]):
        ia, pa = a["pin"].rsplit("/", 1)
        ib, pb = b["pin"].rsplit("/", 1)
        if ia != ib or a["cap"] is not None or b["cap"] is None:
            raise PathError(f"{rpt}: points {a['pin']} -> {b['pin']} are not one cell's input and output "
                            "(report needs -fields {cap slew input_pins})")
        stages.append({"inst": ia, "cell": a["cell"], "pin_in": pa, "edge_in": a["edge"], "pin_out": pb,
                       "edge_out": b["edge"], "load": b["cap"], "slew_in": a["slew"], "wire": a["delay"],
                       "sta": b["delay"]})
    if len(stages) * 2 + 2 != len(points):
        raise PathError(f"{rpt}: {len(points)} points do not pair into cell stages")
    return {"stages": stages, "start": points[0]["pin"], "end": points[-1]["pin"], "wire_out": points[-1]["delay"],
            "arrival": float(arr.group(1)), "input_delay": float(m.group(1))}


def side_states(stage: dict) -> list[tuple[dict, str]]:
    """(side state, input edge) for every assignment of the cell's other inputs in which pin_in
    switches pin_out to the STA's output edge (the input edge follows the state's sense)."""
    spec = load_cell(stage["cell"])
    res = []
    for side, sense in spec.sensitising(stage["pin_in"], stage["pin_out"]):
        edge_in = stage["edge_out"] if sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[stage["edge_out"]]
        res.append((side, edge_in))
    if not res:
        raise PathError(f"{spec.path}: {stage['cell']} {stage['pin_in']} never switches {stage['pin_out']}")
    return res


def stage_deck(stage: dict, net, side: dict, edge_in: str, corner: str = "tt") -> str:
    """One stage alone: a linear ramp of the STA's input slew, the STA's net load on the output."""
    section, vdd, temp = spice.CORNERS[corner]
    T = nldm.ramp_time(stage["slew_in"])
    t0, tstop = 0.1, 0.1 + T + 2.0 + 40.0 * stage["load"]
    lo, hi = (0.0, vdd) if edge_in == "rise" else (vdd, 0.0)
    spec = load_cell(stage["cell"])
    conn = {"VDD": "vdd", "VSS": "vss", stage["pin_in"]: "in", stage["pin_out"]: "out"}
    conn.update({p: "vdd" if v else "vss" for p, v in side.items()})
    conn.update({o: f"nc_{o}" for o in spec.outputs if o != stage["pin_out"]})
    half = vdd / 2
    return "\n".join([
        f"* {stage['inst']} ({stage['cell']}) {stage['pin_in']} {edge_in} -> {stage['pin_out']} "
        f"{stage['edge_out']}, side {side}, slew {stage['slew_in']} ns, load {stage['load']} pF ({corner})",
        spice.model_line(section), f".include {net.path}", f".temp {temp}",
        f"Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Vin in 0 PWL(0 {lo} {t0}n {lo} {t0 + T:.6g}n {hi})",
        net.instance("dut", conn), f"Cload out 0 {stage['load']:.6g}p",
        f".tran 0.5p {tstop:.6g}n",
        f".measure tran tpd trig v(in) val={half} {edge_in}=1 targ v(out) val={half} {stage['edge_out']}=1",
        ".end", ""])


def simulate(path: dict, nets: dict, run_dir: Path, kind: str = "max", corner: str = "tt") -> dict:
    """{'cells': ns (sum of the simulated stages), 'wires': ns (the STA's net delays, derated),
    'stages': [{inst, cell, arc, delay, sta, runs: [(side, edge_in, ns)]}]}. A stage's delay is the
    slowest of its states on a max path, the fastest on a min path (as the STA picks its arcs)."""
    if kind not in ("max", "min"):
        raise PathError(f"path kind '{kind}' is neither max nor min")
    pick = max if kind == "max" else min
    out, cells, wires = [], 0.0, path["wire_out"]
    for k, s in enumerate(path["stages"]):
        runs = []
        for j, (side, edge_in) in enumerate(side_states(s)):
            name = f"stage{k}_{j}"
            log = spice.run(stage_deck(s, nets[s["cell"]], side, edge_in, corner), Path(run_dir), name)
            m = re.search(r"^\s*tpd\s*=\s*([-+0-9.eE]+)", log, re.M)
            if not m:
                raise PathError(f"{Path(run_dir) / name}.log: no delay measured ({s['inst']} output never crossed half supply)")
            runs.append((side, edge_in, float(m.group(1)) * 1e9))
        d = pick(x for *_, x in runs)
        out.append({"inst": s["inst"], "cell": s["cell"], "arc": f"{s['pin_in']}->{s['pin_out']} {s['edge_out']}",
                    "delay": d, "sta": s["sta"], "runs": runs})
        cells += d
        wires += s["wire"]
    return {"cells": cells, "wires": wires, "stages": out}


def sta_delay(path: dict, derate: float) -> float:
    """The STA's path delay with the input delay taken off and the derate divided out (ns)."""
    return (path["arrival"] - path["input_delay"]) / derate
