"""NLDM table generator: ngspice transients dumped with wrdata, measured here in Python.

Conventions (also written into the Liberty header):
  * input_net_transition = 20-80 % time of a linear input ramp (full ramp = slew / 0.6);
    output transition = 20-80 % time; delay = 50 % input to 50 % output.
  * one ngspice run per (slew, load) point and arc: the input rises, settles, then falls;
    the output direction is observed, never assumed, and must match the cell function.
  * internal energy (pJ) over the edge's window (edge start to the next edge), both rails
    averaged: (E_VDD + E_VSS) / 2 - C_load * VDD^2 / 2, where E_VDD = VDD * charge drawn from
    VDD and E_VSS = VDD * charge delivered into VSS; the load's half C V^2 is the switching
    energy STA adds itself. Leakage in the window is not subtracted (< 0.1 %).
  * input capacitance = charge delivered into the pin while it ramps (0-100 %) / VDD, at the
    table point CAP_POINT (rise: pin rising, fall: pin falling).
  * leakage (pW) = VDD * I(VDD) in DC for each input state; the cell value is their mean.
"""
from __future__ import annotations

import json
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import spice
from .logic import CellSpec
from .spice import CellNetlist, SpiceError

SLEWS = (0.01, 0.03, 0.08, 0.2, 0.5, 1.0, 2.0)          # ns, index_1 (input transition)
LOADS = (0.0005, 0.002, 0.005, 0.012, 0.03, 0.07, 0.15)  # pF, index_2 (output load)
DELAY_TH = 0.5
SLEW_LO, SLEW_HI = 0.2, 0.8
CAP_POINT = (2, 2)      # (slew index, load index) where pin capacitance is taken
T_START = 0.1           # ns, first edge starts here


def ramp_time(slew: float) -> float:
    """Full 0-100 % ramp of a linear edge whose 20-80 % time is `slew`."""
    return slew / (SLEW_HI - SLEW_LO)


def settle_time(slew: float, load: float) -> float:
    """Window after an edge start, long enough for an X1 output into `load` (checked)."""
    return ramp_time(slew) + 0.5 + 40.0 * load


def _deck(net: CellNetlist, spec: CellSpec, arc, slew, load, corner) -> tuple[str, dict]:
    pin, out, _sense, side = arc
    section, vdd, temp = spice.CORNERS[corner]
    T, W = ramp_time(slew), settle_time(slew, load)
    t1, t2 = T_START, T_START + W
    tstop = t2 + W
    conn = {"VDD": "vdd", "VSS": "vss", pin: "in", out: "out"}
    lines = [f"* NLDM point {spec.name} {pin}->{out} slew {slew} ns load {load} pF {corner}",
             spice.model_line(section), f".include {net.path}", f".temp {temp}",
             f"Vdd vdd 0 {vdd}", "Vss vss 0 0",
             f"Vin in 0 PWL(0 0 {t1}n 0 {t1 + T}n {vdd} {t2}n {vdd} {t2 + T}n 0)"]
    for k, (name, val) in enumerate(sorted(side.items())):
        conn[name] = f"side{k}"
        lines.append(f"Vside{k} side{k} 0 {vdd if val else 0}")
    for o in spec.outputs:
        if o != out:
            conn[o] = f"nc_{o}"
    lines += [net.instance("dut", conn), f"Cload out 0 {load}p",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"tran {min(T / 40, W / 400):.6g}n {tstop:.6g}n 0 {min(T / 40, W / 400):.6g}n",
              "wrdata wave.txt v(in) v(out) i(vdd) i(vin) i(vss)", ".endc", ".end", ""]
    return "\n".join(lines), dict(t1=t1, t2=t2, tstop=tstop, T=T, vdd=vdd)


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
                         cap=abs(q_in) / vdd)
    return res


def _run_point(args):
    net, spec, arc, i, j, corner, run_dir = args
    slew, load = SLEWS[i], LOADS[j]
    deck, tm = _deck(net, spec, arc, slew, load, corner)
    d = Path(run_dir) / f"{arc[0]}_{arc[1]}_{i}_{j}"
    spice.run(deck, d, "point")
    return i, j, measure_wave(d / "wave.txt", tm, load)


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
        when = "&".join(p if st[p] else f"!{p}" for p in spec.inputs)
        out.append((when, vals[k]))
    return out


def characterize_cell(net: CellNetlist, spec: CellSpec, run_dir: Path, corner: str = "tt",
                      jobs: int = 2) -> dict:
    """All NLDM tables, pin capacitances, internal energies and leakage of one cell.

    Returns a JSON-ready dict; also written to run_dir/char.json.
    """
    t0 = time.monotonic()
    run_dir = Path(run_dir)
    arcs = spec.arcs()
    tasks = [(net, spec, arc, i, j, corner, run_dir)
             for arc in arcs for i in range(len(SLEWS)) for j in range(len(LOADS))]
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, spice.SLOTS))) as ex:
        results = list(ex.map(_run_point, tasks))
    n = len(SLEWS) * len(LOADS)
    section, vdd, temp = spice.CORNERS[corner]
    out = dict(cell=spec.name, corner=corner, voltage=vdd, temperature=temp,
               netlist=str(net.path), slews=list(SLEWS), loads=list(LOADS),
               functions=dict(spec.outputs), arcs=[], pins={}, leakage=[])
    caps = {}
    for k, (pin, o, sense, side) in enumerate(arcs):
        tab = {key: np.zeros((len(SLEWS), len(LOADS))) for key in
               ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                "rise_power", "fall_power")}
        for i, j, m in results[k * n:(k + 1) * n]:
            for edge in ("in_rise", "in_fall"):
                e = m[edge]
                observed = "positive_unate" if e["out_rising"] == (edge == "in_rise") else "negative_unate"
                if sense != "non_unate" and observed != sense:
                    raise SpiceError(f"{net.path}: {pin}->{o} switches {observed} but "
                                     f"{spec.path} says {sense}")
                r = "rise" if e["out_rising"] else "fall"
                tab[f"cell_{r}"][i, j] = e["delay"]
                tab[f"{r}_transition"][i, j] = e["trans"]
                tab[f"{r}_power"][i, j] = e["energy"]
                if (i, j) == CAP_POINT:
                    caps.setdefault(pin, {})["rise" if edge == "in_rise" else "fall"] = e["cap"]
        out["arcs"].append(dict(related_pin=pin, pin=o, sense=sense, side=side,
                                **{key: v.tolist() for key, v in tab.items()}))
    for p, c in caps.items():
        out["pins"][p] = dict(rise_capacitance=c["rise"], fall_capacitance=c["fall"],
                              capacitance=(c["rise"] + c["fall"]) / 2)
    out["leakage"] = leakage(net, spec, corner, run_dir)
    out["seconds"] = round(time.monotonic() - t0, 1)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "char.json").write_text(json.dumps(out, indent=1))
    return out
