"""NLDM table generator: ngspice transients dumped with wrdata, measured here in Python.

Conventions (also written into the Liberty header):
  * input_net_transition = 20-80 % time of a linear input ramp (full ramp = slew / 0.6);
    output transition = 20-80 % time; delay = 50 % input to 50 % output.
  * one transient per (slew, load) point and arc (one ngspice run per arc and slew, the load
    and the input altered between its transients): the input rises, settles, then falls;
    the output direction is observed, never assumed, and must match the cell function.
    The ramps are written as RAMP_SEGMENTS equal PWL segments: ngspice steps at every PWL corner,
    so the ramp is resolved finely while the rest of the run takes steps of up to STEPS_PER_WINDOW
    per window (a fast edge no longer forces tiny steps over a long settling window). A point
    whose output edge got fewer than MIN_EDGE_SAMPLES time points inside its 20-80 % span (slow
    input, small load: a 25 ps edge in a 4 ns window) runs again with breakpoints around its edges.
  * arcs (itera_guard.char.logic.CellSpec.arcs): the other inputs held at one sensitising state;
    a pair (input, output) with several such states gets one conditional arc per state (`when`,
    `sdf_cond`), each unate, and an unconditional arc holding, entry by entry, the largest value of
    its conditional arcs (delay, transition and internal energy): worst case when no state is known.
  * internal energy (pJ) over the edge's window (edge start to the next edge: energy_window),
    both rails averaged: (E_VDD + E_VSS) / 2 - C_load * VDD^2 / 2, where E_VDD = VDD * charge drawn from
    VDD and E_VSS = VDD * charge delivered into VSS; the load's half C V^2 is the switching
    energy STA adds itself. Leakage in the window is not subtracted (< 0.1 %). The window is part
    of the definition: a floating node inside a stack (XOR2's PMOS stack) creeps towards its level
    by subthreshold current long after the output settled, adding about 0.07 fJ per doubling.
  * input capacitance = charge delivered into the pin while it ramps (0-100 %) / VDD, at the
    table point CAP_POINT (rise: pin rising, fall: pin falling); the largest over the pin's arcs
    (every output and sensitising state); `capacitance` is the mean of rise and fall.
  * leakage (pW) = VDD * I(VDD) in DC for each input state; the cell value is their mean.
"""
from __future__ import annotations

import json
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import spice
from .logic import CellSpec, when_text
from .spice import CellNetlist, SpiceError

SLEWS = (0.01, 0.03, 0.08, 0.2, 0.5, 1.0, 2.0)          # ns, index_1 (input transition)
LOADS = (0.0005, 0.002, 0.005, 0.012, 0.03, 0.07, 0.15)  # pF, index_2 (output load)
DELAY_TH = 0.5
SLEW_LO, SLEW_HI = 0.2, 0.8
CAP_POINT = (2, 2)      # (slew index, load index) where pin capacitance is taken
T_START = 0.1           # ns, first edge starts here
RAMP_SEGMENTS = 20      # PWL segments per input ramp (each corner is an ngspice breakpoint)
STEPS_PER_WINDOW = 400  # largest time step = settle window / this
MIN_EDGE_SAMPLES = 16   # fewer time points inside an output's 20-80 % span: that point runs again
EDGE_BREAKS = 60        # ... with a breakpoint every 1/60 of the span from 1 span before to 1 after
SETTLE_BASE = 0.5       # ns: settle window = full ramp + SETTLE_BASE + SETTLE_PER_PF * load
SETTLE_PER_PF = 40.0    # ns per pF of load
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def ramp_time(slew: float) -> float:
    """Full 0-100 % ramp of a linear edge whose 20-80 % time is `slew`."""
    return slew / (SLEW_HI - SLEW_LO)


def settle_time(slew: float, load: float) -> float:
    """Window after an edge start, long enough for an X1 output into `load` (checked)."""
    return ramp_time(slew) + SETTLE_BASE + SETTLE_PER_PF * load


def energy_window(slew: float, load: float) -> float:
    """The internal energy of an edge is integrated over this time from the edge start (ns)."""
    return settle_time(slew, load)


def ramp_pwl(t1: float, t2: float, T: float, vdd: float) -> str:
    """PWL points (s, V): low until t1, up in T, high until t2, down in T (times given in ns); each
    ramp in RAMP_SEGMENTS equal segments (the same straight line, corners for the solver)."""
    n = RAMP_SEGMENTS
    pts = [(0.0, 0.0)]
    pts += [(t1 + T * k / n, vdd * k / n) for k in range(n + 1)]
    pts += [(t2 + T * k / n, vdd * (n - k) / n) for k in range(n + 1)]
    return " ".join(f"{t * 1e-9:.9g} {v:.9g}" for t, v in pts)


def _timing(slew: float, load: float, vdd: float) -> dict:
    T, W = ramp_time(slew), settle_time(slew, load)
    return dict(t1=T_START, t2=T_START + W, tstop=T_START + 2 * W, T=T, vdd=vdd,
                step=W / STEPS_PER_WINDOW)


def _sweep_deck(net: CellNetlist, spec: CellSpec, arc, slew: float, loads, corner: str,
                waves, dense=()) -> tuple[str, list[dict]]:
    """One ngspice run for one arc at one input transition and several loads: a transient per
    load (the load and the input's PWL altered between them), each written to its wave file.
    dense: per load, (from, to) spans in ns where a PWL source of its own, driving nothing but a
    resistor, puts a breakpoint every EDGE_BREAKS-th of the span: the solver steps finely there
    (an output edge much faster than the input) and nowhere else."""
    pin, out, _sense, side = arc[:4]
    section, vdd, temp = spice.CORNERS[corner]
    tms = [_timing(slew, load, vdd) for load in loads]
    conn = {"VDD": "vdd", "VSS": "vss", pin: "in", out: "out"}
    cond = f" when {arc[4]}" if len(arc) > 4 and arc[4] else ""
    lines = [f"* NLDM points {spec.name} {pin}->{out}{cond} slew {slew} ns loads {list(loads)} pF {corner}",
             spice.model_line(section), f".include {net.path}", f".temp {temp}",
             f"Vdd vdd 0 {vdd}", "Vss vss 0 0",
             f"Vin in 0 PWL({ramp_pwl(tms[0]['t1'], tms[0]['t2'], tms[0]['T'], vdd)})"]
    for k, (name, val) in enumerate(sorted(side.items())):
        conn[name] = f"side{k}"
        lines.append(f"Vside{k} side{k} 0 {vdd if val else 0}")
    for o in spec.outputs:
        if o != out:
            conn[o] = f"nc_{o}"
    if dense:
        lines += [f"Vbreak brk 0 PWL({_breaks(dense[0])})", "Rbreak brk 0 1e6"]
    lines += [net.instance("dut", conn), f"Cload out 0 {loads[0]}p",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "save in out vdd#branch vin#branch vss#branch"]
    for k, (load, tm, wave) in enumerate(zip(loads, tms, waves)):
        if k:
            lines += ["destroy all", f"alter cload = {load * 1e-12:.9g}",
                      f"alter @vin[pwl] = [ {ramp_pwl(tm['t1'], tm['t2'], tm['T'], vdd)} ]"]
            if dense:
                lines.append(f"alter @vbreak[pwl] = [ {_breaks(dense[k])} ]")
        lines += [f"tran {tm['step']:.6g}n {tm['tstop']:.6g}n 0 {tm['step']:.6g}n",
                  f"wrdata {wave} v(in) v(out) i(vdd) i(vin) i(vss)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), tms


def _breaks(spans) -> str:
    """PWL points (s, 0 V) of a breakpoint source: every 1/EDGE_BREAKS of each span (ns)."""
    pts = sorted({round(a + (b - a) * k / EDGE_BREAKS, 9) for a, b in spans for k in range(EDGE_BREAKS + 1)})
    return " ".join(f"{t * 1e-9:.9g} 0" for t in pts)


def _deck(net: CellNetlist, spec: CellSpec, arc, slew, load, corner) -> tuple[str, dict]:
    """One point (slew, load) of one arc, written to wave.txt (see _sweep_deck)."""
    deck, tms = _sweep_deck(net, spec, arc, slew, [load], corner, ["wave.txt"])
    return deck, tms[0]


def _cross(t, v, level, t_from, rising):
    """First time after t_from where v crosses `level` in the given direction (linear)."""
    i0 = int(np.searchsorted(t, t_from))
    d = v[i0:] - level
    hit = np.nonzero((d[:-1] < 0) & (d[1:] >= 0) if rising else (d[:-1] > 0) & (d[1:] <= 0))[0]
    if not len(hit):
        return None
    i = i0 + hit[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def _integral(t, y, a, b):
    """Trapezoid integral of y over [a, b], the ends interpolated."""
    m = (t > a) & (t < b)
    tt = np.concatenate(([a], t[m], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[m], [np.interp(b, t, y)]))
    return float(np.sum((tt[1:] - tt[:-1]) * (yy[1:] + yy[:-1]) / 2))


def measure_wave(path: Path, tm: dict, load: float) -> dict:
    """Measure both input edges of one point; times in ns, energy pJ, charge pC."""
    try:
        d = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as e:
        raise SpiceError(f"{path}: unreadable waveform: {e}") from None
    t, vin, vout, ivdd, ivin, ivss = d[:, 0] * 1e9, d[:, 1], d[:, 2], d[:, 3], d[:, 4], d[:, 5]
    vdd = tm["vdd"]
    res = {}
    for edge, a, b, in_rising in (("in_rise", tm["t1"], tm["t2"], True),
                                  ("in_fall", tm["t2"], tm["tstop"], False)):
        v_before, v_after = np.interp([a, b], t, vout)
        for v in (v_before, v_after):
            if min(abs(v), abs(v - vdd)) > 0.01 * vdd:
                raise SpiceError(f"{path}: output not settled at a rail ({v:.4f} V) in window "
                                 f"{a:.4g}-{b:.4g} ns; lengthen settle_time")
        if (v_before > vdd / 2) == (v_after > vdd / 2):
            raise SpiceError(f"{path}: output did not switch on the {edge} edge")
        out_rising = v_after > vdd / 2
        tin = _cross(t, vin, DELAY_TH * vdd, a, in_rising)
        tout = _cross(t, vout, DELAY_TH * vdd, a, out_rising)
        lo = _cross(t, vout, SLEW_LO * vdd if out_rising else SLEW_HI * vdd, a, out_rising)
        hi = _cross(t, vout, SLEW_HI * vdd if out_rising else SLEW_LO * vdd, a, out_rising)
        if None in (tin, tout, lo, hi):
            raise SpiceError(f"{path}: a threshold crossing is missing on the {edge} edge")
        e_vdd = _integral(t, -ivdd * vdd, a, b) * 1e-9 * 1e12           # pJ
        e_vss = _integral(t, ivss * vdd, a, b) * 1e-9 * 1e12           # pJ
        q_in = _integral(t, -ivin, a, a + tm["T"]) * 1e-9 * 1e12       # pC
        res[edge] = dict(out_rising=bool(out_rising), delay=tout - tin, trans=hi - lo,
                         energy=(e_vdd + e_vss) / 2 - load * vdd * vdd / 2,
                         cap=abs(q_in) / vdd, span=(lo, hi),
                         samples=int(np.count_nonzero((t > lo) & (t < hi))))
    return res


def _run_slew(args):
    """Every load of one arc at input transition SLEWS[i], in one ngspice run. A point whose output
    edge got fewer than MIN_EDGE_SAMPLES time points inside its 20-80 % span (a slow input into a
    small load: a fast edge inside a long window) runs again with breakpoints around its edges."""
    net, spec, arc, i, corner, run_dir = args
    waves = [f"wave_{j}.txt" for j in range(len(LOADS))]
    deck, tms = _sweep_deck(net, spec, arc, SLEWS[i], LOADS, corner, waves)
    state = "".join(str(v) for v in arc.side.values()) if arc.when else "u"
    d = Path(run_dir) / f"{arc.pin}_{arc.out}_{state}_{i}"
    spice.run(deck, d, "points")
    res = [(i, j, measure_wave(d / w, tm, load)) for j, (w, tm, load) in enumerate(zip(waves, tms, LOADS))]
    again = [j for _i, j, m in res if min(e["samples"] for e in m.values()) < MIN_EDGE_SAMPLES]
    if again:
        spans = [[(lo - (hi - lo), hi + (hi - lo)) for lo, hi in (sorted(e["span"]) for e in res[j][2].values())]
                 for j in again]
        waves = [f"dense_{j}.txt" for j in again]
        loads = [LOADS[j] for j in again]
        deck, tms = _sweep_deck(net, spec, arc, SLEWS[i], loads, corner, waves, spans)
        spice.run(deck, d, "dense")
        for j, w, tm, load in zip(again, waves, tms, loads):
            res[j] = (i, j, dict(measure_wave(d / w, tm, load), refined=True))
    return res


def leakage(net: CellNetlist, spec: CellSpec, corner: str, run_dir: Path) -> list[tuple[str, float]]:
    """(when, pW) for every input state, from DC operating points in one ngspice run."""
    section, vdd, temp = spice.CORNERS[corner]
    states = list(spec.vectors())
    lines = [f"* leakage {spec.name} {corner}", spice.model_line(section),
             f".include {net.path}", f".temp {temp}", f"Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    conn = {"VDD": "vdd", "VSS": "vss", **{o: f"o_{o}" for o in spec.outputs}}
    for p in spec.inputs:
        conn[p] = f"i_{p}"
        lines.append(f"Vi_{p} i_{p} 0 0")
    lines += [net.instance("dut", conn), ".control", "option numdgt=12"]
    for k, st in enumerate(states):
        lines += [f"alter Vi_{p} dc = {vdd if st[p] else 0}" for p in spec.inputs]
        lines += ["op", "let lk = i(vdd)", f"echo LEAK {k} $&lk"]
    lines += [".endc", ".end", ""]
    log = spice.run("\n".join(lines), Path(run_dir) / "leakage", "leakage")
    vals = {}
    for ln in log.splitlines():
        tok = ln.split()
        if len(tok) == 3 and tok[0] == "LEAK":
            vals[int(tok[1])] = -float(tok[2]) * vdd * 1e12
    if len(vals) != len(states):
        raise SpiceError(f"{run_dir}/leakage: expected {len(states)} operating points, got {len(vals)}")
    out = []
    for k, st in enumerate(states):
        out.append((when_text(st), vals[k]))
    return out


def largest_caps(entries) -> dict:
    """{pin: {"rise": pF, "fall": pF}}: per pin and input edge the largest capacitance over the pin's
    arcs (every output and sensitising state), from (pin, "rise" | "fall", pF) entries."""
    out: dict = {}
    for pin, edge, cap in entries:
        c = out.setdefault(pin, {})
        c[edge] = max(c.get(edge, cap), cap)
    for pin, c in out.items():
        if set(c) != {"rise", "fall"}:
            raise SpiceError(f"pin {pin}: capacitance measured for {sorted(c)} edges only")
    return out


def worst_arc(arcs: list[dict]) -> dict:
    """The unconditional arc of a pair with several conditional arcs: every table entry the largest
    of theirs; sense the common one, else non_unate."""
    senses = {a["sense"] for a in arcs}
    res = dict(related_pin=arcs[0]["related_pin"], pin=arcs[0]["pin"],
               sense=senses.pop() if len(senses) == 1 else "non_unate", when=None, sdf_cond=None,
               side=None, states=[a["side"] for a in arcs])
    for t in TABLES:
        res[t] = np.max([np.array(a[t]) for a in arcs], axis=0).tolist()
    return res


def characterize_cell(net: CellNetlist, spec: CellSpec, run_dir: Path, corner: str = "tt",
                      jobs: int = 2) -> dict:
    """All NLDM tables, pin capacitances, internal energies and leakage of one cell.

    Returns a JSON-ready dict; also written to run_dir/char.json. Its "arcs" list holds, per pair
    (input, output) in spec order, the unconditional arc first, then its conditional arcs (if any).
    """
    t0 = time.monotonic()
    run_dir = Path(run_dir)
    arcs = spec.arcs()
    tasks = [(net, spec, arc, i, corner, run_dir) for arc in arcs for i in range(len(SLEWS))]
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, spice.SLOTS))) as ex:
        per_task = list(ex.map(_run_slew, tasks))
    results = [r for rs in per_task for r in rs]
    dense_runs = sum(any(m.get("refined") for _i, _j, m in rs) for rs in per_task)
    n = len(SLEWS) * len(LOADS)
    section, vdd, temp = spice.CORNERS[corner]
    out = dict(cell=spec.name, corner=corner, voltage=vdd, temperature=temp,
               netlist=str(net.path), slews=list(SLEWS), loads=list(LOADS),
               functions=dict(spec.outputs), arcs=[], pins={}, leakage=[])
    caps: list = []
    groups: dict = {}
    refined = 0
    for k, arc in enumerate(arcs):
        pin, o = arc.pin, arc.out
        tab = {key: np.zeros((len(SLEWS), len(LOADS))) for key in TABLES}
        for i, j, m in results[k * n:(k + 1) * n]:
            refined += bool(m.get("refined"))
            for edge in ("in_rise", "in_fall"):
                e = m[edge]
                observed = "positive_unate" if e["out_rising"] == (edge == "in_rise") else "negative_unate"
                if observed != arc.sense:
                    state = f" with {arc.side}" if arc.side else ""
                    raise SpiceError(f"{net.path}: {pin}->{o}{state} switches {observed} but "
                                     f"{spec.path} says {arc.sense}")
                r = "rise" if e["out_rising"] else "fall"
                tab[f"cell_{r}"][i, j] = e["delay"]
                tab[f"{r}_transition"][i, j] = e["trans"]
                tab[f"{r}_power"][i, j] = e["energy"]
                if (i, j) == CAP_POINT:
                    caps.append((pin, "rise" if edge == "in_rise" else "fall", e["cap"]))
        groups.setdefault((pin, o), []).append(
            dict(related_pin=pin, pin=o, sense=arc.sense, when=arc.when, sdf_cond=arc.sdf_cond,
                 side=arc.side, **{key: v.tolist() for key, v in tab.items()}))
    for conds in groups.values():
        out["arcs"] += [worst_arc(conds), *conds] if conds[0]["when"] else conds
    for p, c in largest_caps(caps).items():
        out["pins"][p] = dict(rise_capacitance=c["rise"], fall_capacitance=c["fall"],
                              capacitance=(c["rise"] + c["fall"]) / 2)
    out["leakage"] = leakage(net, spec, corner, run_dir)
    out["seconds"] = round(time.monotonic() - t0, 1)
    out["runs"] = len(tasks) + dense_runs
    out["transients"] = len(results) + refined
    out["refined"] = refined
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "char.json").write_text(json.dumps(out, indent=1))
    return out
