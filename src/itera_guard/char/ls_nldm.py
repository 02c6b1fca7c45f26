"""Two-supply NLDM characterisation of the level shifters (pins A Y VddL VddH VSS, Y = A).

The single-supply generator (nldm.py) with the changes two supplies need; its conventions and helpers
(thresholds, ramp segments, threshold crossings, trapezoid integrals, the load index) are reused here.
Conventions (also written into the Liberty header by itera_guard.views.liberty.ls_liberty_text):
  * input A is in the VddL domain: a linear ramp 0..VddL whose 20-80 % time is the input transition
    (full ramp = transition / 0.6), in RAMP_SEGMENTS PWL segments; delay = 50 % of VddL at A to 50 %
    of VddH at Y; output transition = 20-80 % of VddH at Y.
  * periodic operation: A is a square wave of half period HALF_PERIOD (1 MHz), starting from the DC
    operating point with A = 0. The first PRE_PERIODS periods settle the diode-connected nodes (they
    creep during a long hold: at VddL 0.40 V the first rising edge after a long hold is 3 % and the
    first falling edge 10 % slower than a periodic one, reports/ls_diode.md); the tables hold the rising
    and the falling edge of the next period (period 2 equals period 3 within 0.01 %).
    Y must sit within SETTLE_TOL of a rail when each measured edge starts and a half period later.
  * one ngspice run per input transition, the loads altered between its transients (nldm.py), time
    step at most HALF_PERIOD / STEP_DIV, its time points placed by ngspice's truncation-error control
    (STEP_OPTIONS: a charge tolerance below these femtofarad nodes' charge, which the default
    1e-14 C is not, so that the internal nodes that set the delay are followed); a load whose output
    edge got fewer than MIN_EDGE_SAMPLES time points in its 20-80 % span runs again with breakpoints
    over that edge (EDGE_POINTS per transition; one PWL source driving a resistor, its vector altered
    per load). Before issue 15 a second run of every load stepped every 0.25 ns by breakpoints from
    each input edge to the end of its output edge; against those tables (lib/ig13_ls_*.lib at a4b706c)
    every delay, transition and energy entry of the three files moved by at most 0.5 % (the 0.60 V
    file's rising edge), the pin capacitances by at most 0.32 %; the lslib stage's CPU fell from 34.7 to
    12.4 core-minutes (`make bench-ci` at 8f9d30e and f5f588c).
  * internal energy (pJ) per output edge, over the half period from the edge start (ENERGY WINDOW):
    E = E_VddH + E_VddL - P_leak(state after the edge) * window - E_load, where E_Vx = Vx * charge
    drawn from supply Vx, P_leak the DC leakage (both supplies) of the state the edge ends in, and
    E_load = C_load * VddH^2 on a rising Y (the energy drawn to charge the load: half stored, half
    dissipated while charging; STA adds C VddH^2 / 2 per transition itself), 0 on a falling Y (the
    stored half is dissipated then, again counted by STA). This is the single-supply convention
    (E_VDD + E_VSS) / 2 - C VDD^2 / 2 of nldm.py, written with supply charges only, since the ground
    current mixes the two supply voltages. The input's own charge is the driver's, not counted.
  * input capacitance = charge into A during its ramp (0-100 %) / VddL at CAP_POINT, rise and fall.
  * leakage (pW) per input state and supply: Vx * I(Vx) at the DC operating point (A = 0 or VddL);
    Y must sit at its rail there. cell_leakage_power is the mean over the states of their sum.
Before a cell is characterised at a VddL it must convert there on the conversion bench
(itera_guard.shifters.bench.convert: tt, VddH 1.2 V, 1 MHz, first edges after 10 us holds), else
LsCharError names the cell, the VddL and the bench's faults.
"""
from __future__ import annotations

import json
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import nldm, spice
from .logic import load_cell
from .spice import CellNetlist, SpiceError

CORNER = ("mos_tt", 1.20, 25.0)            # model section, VddH (V), temperature (C): the library's
VDDH = CORNER[1]
SLEWS = (0.1, 0.3, 1.0, 2.0, 5.0, 10.0, 20.0)    # ns, index_1: input transitions of VddL-domain logic
LOADS = nldm.LOADS                                 # pF, index_2: as the library's X1 outputs
CAP_POINT = (2, 2)          # (slew index, load index) of pin capacitance (and the Verilog delays)
HALF_PERIOD = 500.0         # ns: A is a 1 MHz square wave
PRE_PERIODS = 1             # periods before the measured one
T_START = 1.0               # ns: the first edge starts here
STEP_DIV = 500              # largest time step = HALF_PERIOD / STEP_DIV (1 ns), both runs
STEP_OPTIONS = ".option chgtol=1e-18 trtol=0.5 reltol=1e-4"   # second run's truncation-error control
EDGE_POINTS = 20            # second run: time points per output transition around the output edge
EDGE_MARGIN = 0.02          # breakpoint spans widened by 2 % of the edge's time from its input edge
SETTLE_TOL = 0.01           # Y within 1 % of VddH of its rail at each measured edge's start and end
PINS = ("A", "Y", "VddL", "VddH", "VSS")
TABLES = nldm.TABLES


class LsCharError(SpiceError):
    """A level shifter cannot be characterised as asked (the message names the cell and why)."""


def ramp_time(slew: float) -> float:
    return nldm.ramp_time(slew)


def edge_starts() -> list[tuple[float, bool]]:
    """(start ns, A rising) of every input edge: PRE_PERIODS periods, then the measured one."""
    return [(T_START + k * HALF_PERIOD, k % 2 == 0) for k in range(2 * PRE_PERIODS + 2)]


def measured() -> tuple[int, int]:
    """Indices (in edge_starts) of the measured rising and falling edge."""
    return 2 * PRE_PERIODS, 2 * PRE_PERIODS + 1


def t_stop() -> float:
    return T_START + (2 * PRE_PERIODS + 2) * HALF_PERIOD


def input_pwl(slew: float, vddl: float) -> str:
    """PWL points (s, V) of A: every edge a linear ramp of RAMP_SEGMENTS segments."""
    T, n = ramp_time(slew), nldm.RAMP_SEGMENTS
    pts, level = [(0.0, 0.0)], 0.0
    for a, up in edge_starts():
        new = vddl if up else 0.0
        pts += [(a + T * k / n, level + (new - level) * k / n) for k in range(n + 1)]
        level = new
    return " ".join(f"{t * 1e-9:.9g} {v:.9g}" for t, v in pts)


def _conn(net: CellNetlist) -> dict:
    net.require(PINS)
    return {"A": "a", "Y": "y", "VddL": "vddl", "VddH": "vddh", "VSS": "vss"}


def sweep_deck(net: CellNetlist, vddl: float, slew: float, loads, waves, dense=None,
               step_options: bool = False) -> str:
    """One ngspice run: a transient per load (the load altered between them), each to its wave file.
    dense: per load, (from, to, step) spans in ns where a breakpoint source steps the solver finely
    (its PWL vector altered per load; ngspice ignored `alter` of a vector of 1000 points or more, so
    a vector that long is refused here). With dense or step_options the run has the truncation-error
    control of STEP_OPTIONS."""
    section, vddh, temp = CORNER
    step = HALF_PERIOD / STEP_DIV
    lines = [f"* level-shifter NLDM points {net.name} VddL {vddl} V slew {slew} ns loads {list(loads)} pF",
             spice.model_line(section), f".include {net.path}", f".temp {temp}",
             f"VH vddh 0 {vddh}", f"VL vddl 0 {vddl}", "Vss vss 0 0",
             f"Vin a 0 PWL({input_pwl(slew, vddl)})"]
    vectors = [breaks_pwl(sp) for sp in dense] if dense else []
    if dense:
        if len(dense) != len(loads):
            raise SpiceError(f"{net.name}: {len(dense)} breakpoint lists for {len(loads)} loads")
        long = [len(v.split()) // 2 for v in vectors if len(v.split()) // 2 >= 1000]
        if long:
            raise SpiceError(f"{net.name}: a breakpoint vector of {long[0]} points (ngspice ignores "
                             "`alter` of one with 1000 or more)")
        lines += [f"Vbreak brk 0 PWL({vectors[0]})", "Rbreak brk 0 1e6"]
    if dense or step_options:
        lines.append(STEP_OPTIONS)
    lines += [net.instance("dut", _conn(net)), f"Cload y 0 {loads[0]}p",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "save a y vh#branch vl#branch vin#branch"]
    for k, (load, wave) in enumerate(zip(loads, waves)):
        if k:
            lines += ["destroy all", f"alter cload = {load * 1e-12:.9g}"]
            if dense:
                lines.append(f"alter @vbreak[pwl] = [ {vectors[k]} ]")
        lines += [f"tran {step:.6g}n {t_stop():.6g}n 0 {step:.6g}n",
                  f"wrdata {wave} v(a) v(y) i(vh) i(vl) i(vin)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure_wave(path: Path, vddl: float, slew: float, load: float, leak: dict) -> dict:
    """Both measured edges of one point (times ns, energy pJ, capacitance pF).
    leak: {0/1 (A): pW total over both supplies} from leakage()."""
    try:
        d = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as e:
        raise SpiceError(f"{path}: unreadable waveform: {e}") from None
    t, va, vy, ih, il, iin = d[:, 0] * 1e9, d[:, 1], d[:, 2], d[:, 3], d[:, 4], d[:, 5]
    vddh = VDDH
    starts = edge_starts()
    res = {}
    for k in measured():
        a, in_rising = starts[k]
        b = a + HALF_PERIOD
        edge = "in_rise" if in_rising else "in_fall"
        v_before, v_after = np.interp([a, b], t, vy)
        for v, when in ((v_before, "at its start"), (v_after, "a half period after it")):
            if min(abs(v), abs(v - vddh)) > SETTLE_TOL * vddh:
                raise SpiceError(f"{path}: Y not settled at a rail ({v:.4f} V) {when} ({edge} edge at "
                                 f"{a:.4g} ns): the shifter is too slow for the {HALF_PERIOD:g} ns half period")
        if (v_before > vddh / 2) == (v_after > vddh / 2):
            raise SpiceError(f"{path}: Y did not switch on the {edge} edge")
        out_rising = bool(v_after > vddh / 2)
        tin = nldm._cross(t, va, nldm.DELAY_TH * vddl, a, in_rising)
        tout = nldm._cross(t, vy, nldm.DELAY_TH * vddh, a, out_rising)
        lo = nldm._cross(t, vy, (nldm.SLEW_LO if out_rising else nldm.SLEW_HI) * vddh, a, out_rising)
        hi = nldm._cross(t, vy, (nldm.SLEW_HI if out_rising else nldm.SLEW_LO) * vddh, a, out_rising)
        if None in (tin, tout, lo, hi):
            raise SpiceError(f"{path}: a threshold crossing is missing on the {edge} edge")
        e_h = nldm._integral(t, -ih * vddh, a, b) * 1e-9 * 1e12          # pJ
        e_l = nldm._integral(t, -il * vddl, a, b) * 1e-9 * 1e12          # pJ
        e_leak = leak[int(out_rising)] * 1e-12 * HALF_PERIOD * 1e-9 * 1e12   # pW * ns -> pJ
        e_load = load * vddh * vddh if out_rising else 0.0
        q_in = nldm._integral(t, -iin, a, a + ramp_time(slew)) * 1e-9 * 1e12   # pC
        res[edge] = dict(out_rising=out_rising, delay=tout - tin, trans=hi - lo,
                         energy=e_h + e_l - e_leak - e_load, e_vddh=e_h, e_vddl=e_l,
                         cap=abs(q_in) / vddl, span=(lo, hi),
                         samples=int(np.count_nonzero((t > lo) & (t < hi))))
    return res


def leakage(net: CellNetlist, vddl: float, run_dir: Path) -> dict:
    """{0/1 (A): {"VddH": pW, "VddL": pW}} at the DC operating point; Y must sit at its rail."""
    section, vddh, temp = CORNER
    lines = [f"* level-shifter leakage {net.name} VddL {vddl} V", spice.model_line(section),
             f".include {net.path}", f".temp {temp}", f"VH vddh 0 {vddh}", f"VL vddl 0 {vddl}",
             "Vss vss 0 0", "Vin a 0 0", net.instance("dut", _conn(net)),
             ".control", "option numdgt=12"]
    for a in (0, 1):
        lines += [f"alter Vin dc = {vddl if a else 0}", "op",
                  "let lh = i(vh)", "let ll = i(vl)", "let vy = v(y)",
                  f"echo LEAK {a} $&lh $&ll $&vy"]
    lines += [".endc", ".end", ""]
    d = Path(run_dir) / "leakage"
    log = spice.run("\n".join(lines), d, "leakage")
    out = {}
    for ln in log.splitlines():
        tok = ln.split()
        if len(tok) == 5 and tok[0] == "LEAK":
            a, ih, il, vy = int(tok[1]), float(tok[2]), float(tok[3]), float(tok[4])
            if abs(vy - (vddh if a else 0.0)) > SETTLE_TOL * vddh:
                raise SpiceError(f"{d}/leakage.log: DC operating point with A={a} has Y = {vy:.4f} V, "
                                 f"not the rail Y = A: no leakage state")
            out[a] = {"VddH": -ih * vddh * 1e12, "VddL": -il * vddl * 1e12}
    if sorted(out) != [0, 1]:
        raise SpiceError(f"{d}/leakage.log: expected two operating points, got {sorted(out)}")
    return out


def fine_spans(edges: dict) -> list[tuple[float, float, float]]:
    """Where a load's second run has breakpoints, from its first run's measured edges: (from, to, step)
    ns. Each measured output edge from one transition before to one after, widened on each side by
    EDGE_MARGIN of the time from the input edge's start to the output edge's end (the two runs step
    alike, so an edge moves far less between them), in EDGE_POINTS steps a transition."""
    starts = edge_starts()
    res = []
    for k in measured():
        a, in_rising = starts[k]
        lo, hi = sorted(edges["in_rise" if in_rising else "in_fall"]["span"])
        span = max(hi - lo, 1e-3)
        m = EDGE_MARGIN * (hi - a)
        res.append((max(a, lo - span - m), hi + span + m, span / EDGE_POINTS))
    return res


def breaks_pwl(spans) -> str:
    """PWL points (s, 0 V) of a breakpoint source: every `step` ns over each (from, to, step)."""
    pts = set()
    for a, b, dt in spans:      # a grid aligned on `a`: equal steps of several loads share their points
        pts.update(round(a + dt * k, 6) for k in range(int(np.ceil((b - a) / dt - 1e-9)) + 1))
    return " ".join(f"{t * 1e-9:.9g} 0" for t in sorted(pts))


def _run_slew(args):
    """Every load at input transition SLEWS[i] in one ngspice run with the truncation-error control of
    STEP_OPTIONS (its time points follow the edges); the loads whose output edge got fewer than
    MIN_EDGE_SAMPLES time points inside its 20-80 % span run again, in a second run, with breakpoints
    over their own output edges (fine_spans). An edge that still has too few is an error."""
    net, vddl, i, leak, run_dir = args
    d = Path(run_dir) / f"slew_{i}"
    waves = [f"wave_{j}.txt" for j in range(len(LOADS))]
    spice.run(sweep_deck(net, vddl, SLEWS[i], LOADS, waves, step_options=True), d, "points")
    res = [measure_wave(d / w, vddl, SLEWS[i], load, leak) for w, load in zip(waves, LOADS)]
    few = [j for j, m in enumerate(res) if min(v["samples"] for v in m.values()) < nldm.MIN_EDGE_SAMPLES]
    if few:
        loads = [LOADS[j] for j in few]
        dense = [fine_spans(res[j]) for j in few]           # each load's own spans
        dwaves = [f"dense_{j}.txt" for j in few]
        spice.run(sweep_deck(net, vddl, SLEWS[i], loads, dwaves, dense), d, "dense")
        for j, w in zip(few, dwaves):
            res[j] = measure_wave(d / w, vddl, SLEWS[i], LOADS[j], leak)
    for j, m in enumerate(res):
        low = {e: v["samples"] for e, v in m.items() if v["samples"] < nldm.MIN_EDGE_SAMPLES}
        if low:
            raise SpiceError(f"{d}: load {LOADS[j]} pF: output edges {low} got fewer than "
                             f"{nldm.MIN_EDGE_SAMPLES} time points inside their 20-80 % span")
    return res


def check_converts(net: CellNetlist, vddl: float, run_dir: Path) -> None:
    """The conversion bench at (tt, VddH 1.2 V, VddL): a shifter that fails it is refused."""
    from itera_guard.shifters import bench
    section, vddh, temp = CORNER
    r = bench.convert(net, Path(run_dir) / f"convert_{vddl * 1000:.0f}mV", section, vddl, vddh, temp)
    if not r.converts:
        raise LsCharError(f"{net.path}: {net.name} does not convert at VddL {vddl:g} V (tt, VddH {vddh:g} V, "
                          f"25 C, conversion bench at 1 MHz): {'; '.join(r.faults[:3])}; it cannot be "
                          f"characterised for a Liberty file at VddL {vddl:g} V")


def characterize_ls(net: CellNetlist, vddl: float, run_dir: Path, jobs: int = 2,
                    converts_checked: bool = False, pool=None) -> dict:
    """Every table, the pin capacitance of A, internal energies and leakage of one shifter at one
    VddL (tt, VddH 1.2 V, 25 C). JSON-ready dict, also written to run_dir/char.json.
    pool: an executor shared with other cells (its workers bound the ngspice runs); else `jobs`."""
    t0 = time.monotonic()
    run_dir = Path(run_dir)
    spec = load_cell(net.name)
    if list(spec.inputs) != ["A"] or spec.outputs != {"Y": "A"}:
        raise LsCharError(f"{spec.path}: a level shifter here has input A and output Y = A "
                          f"(found inputs {list(spec.inputs)}, outputs {spec.outputs})")
    if not converts_checked:
        check_converts(net, vddl, run_dir)
    leak = leakage(net, vddl, run_dir)
    leak_total = {a: sum(v.values()) for a, v in leak.items()}
    tasks = [(net, vddl, i, leak_total, run_dir) for i in range(len(SLEWS))]
    if pool is not None:
        per_slew = list(pool.map(_run_slew, tasks))
    else:
        with ThreadPoolExecutor(max_workers=max(1, min(jobs, spice.SLOTS))) as ex:
            per_slew = list(ex.map(_run_slew, tasks))
    tab = {key: np.zeros((len(SLEWS), len(LOADS))) for key in TABLES}
    caps = {}
    for i, row in enumerate(per_slew):
        for j, m in enumerate(row):
            for edge in ("in_rise", "in_fall"):
                e = m[edge]
                if e["out_rising"] != (edge == "in_rise"):
                    raise SpiceError(f"{net.path}: A->Y switches negative_unate but {spec.path} says Y = A")
                r = "rise" if e["out_rising"] else "fall"
                tab[f"cell_{r}"][i, j] = e["delay"]
                tab[f"{r}_transition"][i, j] = e["trans"]
                tab[f"{r}_power"][i, j] = e["energy"]
                if (i, j) == CAP_POINT:
                    caps["rise_capacitance" if edge == "in_rise" else "fall_capacitance"] = e["cap"]
    caps["capacitance"] = (caps["rise_capacitance"] + caps["fall_capacitance"]) / 2
    section, vddh, temp = CORNER
    out = dict(cell=net.name, corner=section, vddl=vddl, vddh=vddh, voltage=vddh, temperature=temp,
               netlist=str(net.path), slews=list(SLEWS), loads=list(LOADS),
               functions={"Y": "A"},
               arcs=[dict(related_pin="A", pin="Y", sense="positive_unate", when=None, sdf_cond=None,
                          side={}, **{k: v.tolist() for k, v in tab.items()})],
               pins={"A": caps},
               leakage=[("!A", leak[0]), ("A", leak[1])])
    out["seconds"] = round(time.monotonic() - t0, 1)
    out["runs"] = len(tasks) + 1              # one per input transition (a second for edges with few
                                              # time points), one for leakage
    out["transients"] = 2 * len(SLEWS) * len(LOADS)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "char.json").write_text(json.dumps(out, indent=1))
    return out
