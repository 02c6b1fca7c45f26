"""Conversion bench for a VddL -> VddH level shifter (pins A Y VddL VddH VSS, Y = A).

One transient per call: A comes from an ideal VddL-domain PWL source (linear edges, 10 ns by default),
Y drives one INV_X1 (the extracted one of the build, build/pex/INV_X1) on a VddH source of its own,
so the shifter's supply currents exclude the load's (whose crowbar current during a slow Y edge would
otherwise more than double the energy); the load's supply energy is measured apart. Timeline: settle with
A=0, hold A=0 (10 us), rising edge, hold A=1 (10 us), falling edge, then `cycles` periods of a 50 % square
wave (1 MHz by default).

"Works" (BenchResult.converts): Y is within 10 % of the right rail (>= 0.9 VddH after A rises, <= 0.1 VddH
after A falls) a fixed `settle` after every edge (0.45 period: inside its half period) and again just
before the next edge: on the first edge after each 10 us hold (the slowest: the diode-connected nodes
creep during a hold) and on every edge of the `cycles` (>= 3) periods after them; and before the first edge.
Figures, all ngspice .meas results:
  delays   50 % of VddL at A to 50 % of VddH at Y; the hold edges and the last periodic cycle.
  energy   per transition: supply energy (V * charge) over the last two whole periods / 4; "VddL" and
           "VddH" of the shifter, "total" their sum (the shifter alone), "load" the INV_X1's own supply,
           "with_load" = total + load.
  static   power of each supply over the last 2 us of each hold (A=0, A=1); "pstat" = their mean
           (shifter's supplies only).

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
LOAD_PEX = ROOT / "build" / "pex" / "INV_X1" / "INV_X1.pex.spice"   # the extracted X1 load
ENERGY_PERIODS = 2
# Time steps: ngspice's truncation-error control places the time points (dense on the edges, sparse in
# the holds) once its charge tolerance is below these femtofarad nodes' charge (the default chgtol,
# 1e-14 C, is ~10x a node's whole swing, so the control never acted and the largest step set every
# point); MAX_STEP bounds the step where the control sees no charge move (a slow contention current).
# bench/step_check.py (`make bench-steps`, run at f11f000) compares this with a uniform 62.5 ps step
# (~378 000 time points) at four points of both shifters: every reported figure within 0.35 % of it,
# in 27 s of ngspice for the four against 182 s for the uniform 0.25 ns step used before (94 573
# points), which was up to 5.4 % off it (LS_DIODE_NOTD_X1's load energy at tt 600 mV).
# tests/test_shifters_sweep.py holds the figures within STEP_TOL of a run with every limit halved.
MAX_STEP = 2.5e-9
STEP_OPTIONS = ".option chgtol=1e-18 trtol=0.5"
STEP_TOL = 0.005


@dataclass
class BenchResult:
    """Outcome of one conversion transient (delays ns, energy fJ per transition, power nW)."""
    converts: bool
    faults: list[str]
    delays: dict[str, float] = field(default_factory=dict)   # rise_hold fall_hold rise_periodic fall_periodic
    energy: dict[str, float] = field(default_factory=dict)   # VddH VddL total, per transition
    static: dict[str, dict[str, float]] = field(default_factory=dict)  # {"A=0"/"A=1": {VddH, VddL}}
    pstat: float = float("nan")   # nW: mean of the settled A=0 and A=1 states, both supplies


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


def _deck(net, load, section, vddl, vddh, temp, trf, hold, settle_t, period, cycles, sample,
          max_step=MAX_STEP, step_options=STEP_OPTIONS):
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
             f".tran {trf / 4:.3e} {t_end:.6e} 0 {max_step:.3e}", step_options]
    checks = [("settled A=0 (before the first edge)", edges[0][1] - trf, False)]
    for k, (label, t, up) in enumerate(edges):
        nxt = edges[k + 1][1] if k + 1 < len(edges) else t_end
        checks += [(f"{label}: Y {sample * 1e9:g} ns after the edge", t + trf / 2 + sample, up),
                   (f"{label}: Y just before the next edge", nxt - trf, up)]
    for k, (_, t, _) in enumerate(checks):
        lines.append(f".meas tran y{k} FIND v(y) AT={t:.6e}")
    for k, (_, t, up) in enumerate(edges):
        # g{k} follows Y from the start of this input edge to the next edge, pinned to the start
        # rail before and the target rail after: the crossing always exists (a failed .meas is
        # an ngspice "Error"); a Y already switched gives d <= -trf/2 (and fails the sample just
        # before the edge), a stuck one the window. Y may cross before A's 50 % point (a fast
        # point with 10 ns input edges): pinning g until the edge's end would read that as trf/2.
        s, nxt = ("rise" if up else "fall"), (edges[k + 1][1] if k + 1 < len(edges) else t_end)
        lo, hi = (0, vddh) if up else (vddh, 0)
        lines += [f"Bg{k} g{k} 0 V = time < {t:.6e} ? {lo} : (time < {nxt - trf:.6e} ? v(y) : {hi})",
                  f".meas tran d{k} TRIG v(a) VAL={vddl / 2} TD={t - trf:.6e} {s}=1 "
                  f"TARG v(g{k}) VAL={vddh / 2} TD={t - trf:.6e} {s}=1"]
    for st, t in (("a0", edges[0][1]), ("a1", edges[1][1])):  # last 20 % of each hold
        for sup in ("vh", "vl"):
            lines.append(f".meas tran i_{st}_{sup} AVG i({sup}) FROM={t - 0.2 * hold:.6e} TO={t - trf:.6e}")
    # the last ENERGY_PERIODS whole periods, each from a quarter period before a rising edge
    w0 = edges[-2 * ENERGY_PERIODS][1] - period / 4
    for sup in ("vh", "vl", "vld"):
        lines.append(f".meas tran q_{sup} INTEG i({sup}) FROM={w0:.6e} TO={w0 + ENERGY_PERIODS * period:.6e}")
    return "\n".join(lines + [".end", ""]), edges, checks, t_end


def _meas(log: str, name: str):
    m = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
    return float(m.group(1)) if m else None


RAIL = 0.1      # a rail sample passes within this fraction of VddH of its rail (inclusive)


def judge_edges(need, checks, edges, vddh: float, trf: float, t_end: float) -> tuple[list[str], dict]:
    """The 'works' terms of one run, from its measurements (need(name) -> value, raising when one is
    missing): every rail sample (y<k>: settled A=0 before the first edge, each edge's sample after
    it, and just before the next edge) within RAIL * VddH of the rail the edge leads to; each edge's
    50 % crossing of Y (d<k>) in the right sense, after -trf/2 and before the next edge less 2 trf.
    Returns (faults, delays in ns by edge kind)."""
    faults, wrong_rail = [], 0
    for k, (label, _, up) in enumerate(checks):
        y = need(f"y{k}")
        if (y >= (1 - RAIL) * vddh) if up else (y <= RAIL * vddh):
            continue
        opposite = y <= RAIL * vddh if up else y >= (1 - RAIL) * vddh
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
        if not -trf / 2 < d < nxt - t - 2 * trf:
            faults.append(f"{label}: no 50 % crossing of Y in the right sense")
        else:
            delays[key] = d * 1e9  # periodic entries end as the last cycle's
    return faults, delays


def load_netlist(path: Path = LOAD_PEX) -> CellNetlist:
    """The bench's load: the build's extracted INV_X1 (a clear error if the build has not made it)."""
    if not Path(path).is_file():
        raise SpiceError(f"{path}: the extracted INV_X1 load is missing: run `make lib` (signoff stage) first")
    return spice.read_subckt(path, "INV_X1")


def convert(net: CellNetlist, run_dir: Path, section: str = "mos_tt", vddl: float = 0.4,
            vddh: float = 1.2, temp: float = 27.0, *, trf: float = 10e-9, period: float = 1e-6,
            cycles: int = 3, hold: float = 10e-6, settle: float | None = None,
            load: CellNetlist | None = None, name: str = "bench", max_step: float = MAX_STEP,
            step_options: str = STEP_OPTIONS) -> BenchResult:
    """Run the conversion transient for `net` in run_dir (the only folder written); max_step and
    step_options are the time-step limits (module constants; a test halves them)."""
    net.require(PINS)
    run_dir = Path(run_dir)
    load = load or load_netlist()
    sample = 0.45 * period if settle is None else settle
    if cycles < max(3, ENERGY_PERIODS):
        raise SpiceError(f"{run_dir}: {cycles} cycles: the bench needs at least 3 after the holds")
    if not 0 < sample < period / 2 - trf:
        raise SpiceError(f"{run_dir}: settle {sample:g} s must lie inside a half period")
    deck, edges, checks, t_end = _deck(net, load, section, vddl, vddh, temp, trf, hold, 2 * trf + 1e-7,
                                period, cycles, sample, max_step, step_options)
    log = spice.run(deck, run_dir, name)
    logf = run_dir / f"{name}.log"

    def need(key):
        v = _meas(log, key)
        if v is None:
            raise SpiceError(f"{logf}: measurement {key} missing")
        return v

    faults, delays = judge_edges(need, checks, edges, vddh, trf, t_end)
    per = 1e15 / (2 * ENERGY_PERIODS)   # J over the window -> fJ per transition
    energy = {"VddH": -need("q_vh") * vddh * per, "VddL": -need("q_vl") * vddl * per,
              "load": -need("q_vld") * vddh * per}
    energy["total"] = energy["VddH"] + energy["VddL"]
    energy["with_load"] = energy["total"] + energy["load"]
    static = {st: {"VddH": -need(f"i_{s}_vh") * vddh * 1e9, "VddL": -need(f"i_{s}_vl") * vddl * 1e9}
              for st, s in (("A=0", "a0"), ("A=1", "a1"))}
    pstat = sum(sum(static[st].values()) for st in ("A=0", "A=1")) / 2
    return BenchResult(not faults, faults, delays, energy, static, pstat)
