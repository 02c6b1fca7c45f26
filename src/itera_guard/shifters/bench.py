"""Conversion bench for a VddL -> VddH level shifter (pins A Y VddL VddH VSS, Y = A).

One transient per call: A comes from an ideal VddL-domain PWL source, Y drives one INV_X1
(schematic) on a VddH source of its own, so the shifter's supply currents exclude the load's
(whose crowbar current during a slow Y edge would otherwise more than double the energy). Timeline: settle with A=0, hold A=0, rising edge, hold A=1, falling
edge, then `cycles` periods of a 50 % square wave (1 MHz by default). Y is sampled a fixed
`settle` after every edge and again just before the next one; it must sit within 10 % of the
right rail. Delays, energy and static currents are ngspice .meas results.

At very low VddL the delay grows towards microseconds: with the default period (1 us) and settle
(0.45 period) a shifter that is merely slow fails; pass a longer period (e.g. 20 us, settle scales
with it) to find the slow-rate floor, and say which period a claimed VddL was measured at.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from itera_guard import ROOT
from itera_guard.char import spice
from itera_guard.char.spice import CellNetlist, SpiceError

PINS = ("A", "Y", "VddL", "VddH", "VSS")
LOAD_CDL = ROOT / "cells" / "INV_X1" / "INV_X1.cdl"
GRID = tuple(round(0.40 - 0.05 * k, 2) for k in range(8))  # 0.40 ... 0.05 V
MAX_STEP_DIV = 2000  # time step <= period/2000 (0.5 ns at 1 MHz): agrees with no cap within 1 %;
                     # period/200 read the delays 7 % short and the energy 2x high


@dataclass
class BenchResult:
    """Outcome of one conversion transient (delays ns, energy fJ per transition, power nW)."""
    converts: bool
    faults: list[str]
    delays: dict[str, float] = field(default_factory=dict)   # rise_hold fall_hold rise_periodic fall_periodic
    energy: dict[str, float] = field(default_factory=dict)   # VddH VddL total, per transition
    static: dict[str, dict[str, float]] = field(default_factory=dict)  # {"A=0"/"A=1": {VddH, VddL}}


def _timeline(trf, hold, settle_t, period, cycles):
    """Edges as (label, time, rising) and the square-wave start, all in seconds."""
    t_rise = settle_t + hold
    t_fall = t_rise + trf + hold
    edges = [("rise after A=0 hold", t_rise, True), ("fall after A=1 hold", t_fall, False)]
    t0 = t_fall + period / 2
    for c in range(cycles):
        edges += [(f"periodic rise {c + 1}", t0 + c * period, True),
                  (f"periodic fall {c + 1}", t0 + c * period + period / 2, False)]
    return edges, t0 + cycles * period


def _deck(net, load, section, vddl, vddh, temp, trf, hold, settle_t, period, cycles, sample):
    edges, t_end = _timeline(trf, hold, settle_t, period, cycles)
    pts, level = ["0 0"], 0.0
    for _, t, up in edges:
        new = vddl if up else 0.0
        pts += [f"{t:.6e} {level}", f"{t + trf:.6e} {new}"]
        level = new
    lines = [f"* level-shifter bench {net.name} {section} VddL={vddl} VddH={vddh} T={temp}",
             spice.model_line(section), f".include {net.path}", f".include {load.path}",
             f".temp {temp}", f"VH vddh 0 {vddh}", f"VL vddl 0 {vddl}", f"VLD vddh_ld 0 {vddh}",
             f"VA a 0 PWL({' '.join(pts)})",
             net.instance("dut", {"A": "a", "Y": "y", "VddL": "vddl", "VddH": "vddh", "VSS": "0"}),
             load.instance("ld", {"A": "y", "Y": "yb", "VDD": "vddh_ld", "VSS": "0"}),
             f".tran {trf / 4:.3e} {t_end:.6e}" + (f" 0 {min(period, hold) / MAX_STEP_DIV:.3e}"
                                                    if MAX_STEP_DIV else "")]
    checks = [("settled A=0 (before the first edge)", edges[0][1] - trf, False)]
    for k, (label, t, up) in enumerate(edges):
        nxt = edges[k + 1][1] if k + 1 < len(edges) else t_end
        checks += [(f"{label}: Y {sample * 1e9:g} ns after the edge", t + trf / 2 + sample, up),
                   (f"{label}: Y just before the next edge", nxt - trf, up)]
    for k, (_, t, _) in enumerate(checks):
        lines.append(f".meas tran y{k} FIND v(y) AT={t:.6e}")
    for k, (_, t, up) in enumerate(edges):
        # g{k} follows Y from the end of this input edge to the next edge, pinned to the start
        # rail before and the target rail after: the crossing always exists (a failed .meas is
        # an ngspice "Error"); a Y already switched gives d <= trf/2, a stuck one the window.
        s, nxt = ("rise" if up else "fall"), (edges[k + 1][1] if k + 1 < len(edges) else t_end)
        lo, hi = (0, vddh) if up else (vddh, 0)
        lines += [f"Bg{k} g{k} 0 V = time < {t + trf:.6e} ? {lo} : (time < {nxt - trf:.6e} ? v(y) : {hi})",
                  f".meas tran d{k} TRIG v(a) VAL={vddl / 2} TD={t - trf:.6e} {s}=1 "
                  f"TARG v(g{k}) VAL={vddh / 2} TD={t - trf:.6e} {s}=1"]
    for st, t in (("a0", edges[0][1]), ("a1", edges[1][1])):  # last 20 % of each hold
        for sup in ("vh", "vl"):
            lines.append(f".meas tran i_{st}_{sup} AVG i({sup}) FROM={t - 0.2 * hold:.6e} TO={t - trf:.6e}")
    w0 = edges[-2][1] - period / 4  # last full cycle: one rising and one falling edge
    for sup in ("vh", "vl"):
        lines.append(f".meas tran q_{sup} INTEG i({sup}) FROM={w0:.6e} TO={w0 + period:.6e}")
    return "\n".join(lines + [".end", ""]), edges, checks, t_end


def _meas(log: str, name: str):
    m = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
    return float(m.group(1)) if m else None


def convert(net: CellNetlist, run_dir: Path, section: str = "mos_tt", vddl: float = 0.4,
            vddh: float = 1.2, temp: float = 25.0, *, trf: float = 1e-9, period: float = 1e-6,
            cycles: int = 3, hold: float = 10e-6, settle: float | None = None,
            name: str = "bench") -> BenchResult:
    """Run the conversion transient for `net` in run_dir (the only folder written)."""
    net.require(PINS)
    run_dir = Path(run_dir)
    load = spice.read_subckt(spice.cdl_to_spice(LOAD_CDL, run_dir / "INV_X1.spice"), "INV_X1")
    sample = 0.45 * period if settle is None else settle
    if not 0 < sample < period / 2 - trf:
        raise SpiceError(f"{run_dir}: settle {sample:g} s must lie inside a half period")
    deck, edges, checks, t_end = _deck(net, load, section, vddl, vddh, temp, trf, hold, 2 * trf + 1e-7,
                                period, cycles, sample)
    log = spice.run(deck, run_dir, name)
    logf = run_dir / f"{name}.log"

    def need(key):
        v = _meas(log, key)
        if v is None:
            raise SpiceError(f"{logf}: measurement {key} missing")
        return v

    faults, wrong_rail = [], 0
    for k, (label, _, up) in enumerate(checks):
        y = need(f"y{k}")
        if (y >= 0.9 * vddh) if up else (y <= 0.1 * vddh):
            continue
        opposite = y <= 0.1 * vddh if up else y >= 0.9 * vddh
        wrong_rail += opposite
        what = f"stuck {'low' if up else 'high'}" if opposite else "not at a rail"
        faults.append(f"{label}: Y={y:.3f} V, expected {'high' if up else 'low'} ({what})")
    if wrong_rail == len(checks):
        faults.insert(0, "every sample at the opposite rail: swapped sense (Y = not A)")
    delays = {}
    for k, (label, t, up) in enumerate(edges):
        d = need(f"d{k}")
        key = ("rise" if up else "fall") + ("_hold" if k < 2 else "_periodic")
        nxt = edges[k + 1][1] if k + 1 < len(edges) else t_end
        if not trf / 2 < d < nxt - t - 2 * trf:
            faults.append(f"{label}: no 50 % crossing of Y in the right sense")
        else:
            delays[key] = d * 1e9  # periodic entries end as the last cycle's
    energy = {"VddH": -need("q_vh") * vddh * 1e15 / 2, "VddL": -need("q_vl") * vddl * 1e15 / 2}
    energy["total"] = energy["VddH"] + energy["VddL"]
    static = {st: {"VddH": -need(f"i_{s}_vh") * vddh * 1e9, "VddL": -need(f"i_{s}_vl") * vddl * 1e9}
              for st, s in (("A=0", "a0"), ("A=1", "a1"))}
    return BenchResult(not faults, faults, delays, energy, static)


def lowest_vddl(net: CellNetlist, section: str, temp: float, vddh: float, grid=GRID, *,
                run_dir: Path, **bench) -> float | None:
    """The lowest value of `grid` at which the bench converts, found by bisection (conversion is
    taken to be monotonic in VddL; the acceptance points are checked directly elsewhere). None if
    the highest value fails. One sub-folder of run_dir per value tried."""
    vals = sorted(grid, reverse=True)
    seen: dict[float, bool] = {}

    def ok(k: int) -> bool:
        v = vals[k]
        if v not in seen:
            seen[v] = convert(net, Path(run_dir) / f"vddl_{v * 1000:.0f}mV", section, v, vddh, temp,
                              **bench).converts
        return seen[v]

    if not ok(0):
        return None
    hi, lo = 0, len(vals) - 1          # vals[hi] converts; vals[lo] unknown
    if ok(lo):
        return vals[lo]
    while lo - hi > 1:                 # vals[lo] fails
        mid = (hi + lo) // 2
        hi, lo = (mid, lo) if ok(mid) else (hi, mid)
    return vals[hi]
