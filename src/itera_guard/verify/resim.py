"""Re-simulation check of a Liberty file (single-supply cells) against fresh simulations.

A separate code path from the table generator (itera_guard.char.nldm): decks of its own (decks/arc_check.sp,
decks/leak_check.sp) that measure with ngspice .meas, their own time windows, steps and solver
tolerances, and the Liberty is read back with liberty-parser and interpolated by its index values, as
STA would. Every Liberty entry type is compared: delay, transition, internal energy, pin capacitance,
leakage, and the timing sense. The netlist and the limits are the caller's: the build gate (gate.py)
runs both the generator's Magic netlist within TOL and the second extraction (klayout-pex) within the
limits of tech/extraction.yaml (netlists.py says why two).

Shared with the generator: the kit's model files (cornerMOSlv.lib, the OSDI PSP models) and ngspice
(char/spice.py runs both: its .spiceinit, run folders and slots); the cell's function and pins
(cells/<cell>/cell.yaml via char/logic.py: the sensitising states are searched here, from it); the
Liberty's stated definitions: the 20-80 % / 50 % thresholds, the ramp as slew / 0.6, the energy window
(nldm.energy_window), the pin-capacitance point (nldm.CAP_POINT), the corner (char/spice.CORNERS), and
POINTS (the generator's index values, for callers that do not read them from the Liberty).

Arcs with conditions: the bench finds the sensitising states of the other inputs itself (from the
cell function) and simulates each. The judge reads each conditional arc's `when` (and `sdf_cond`),
sets the other inputs from it and compares that arc with the simulation of that state; every state
must have exactly one conditional arc; the unconditional arc of the pair must hold, entry by entry,
the largest simulated value over the states (and their common sense, else non_unate).

range_faults: max_capacitance / max_transition are the ends of the characterised range (the largest
load and input transition index of the tables they bound), neither past nor short of them.
"""
from __future__ import annotations

import itertools
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

from itera_guard.char import nldm, spice
from itera_guard.char.logic import CellSpec, CellSpecError, parse_when
from itera_guard.char.spice import CellNetlist, SpiceError

DECKS = Path(__file__).parent / "decks"
# points (input transition ns, load pF) re-simulated: every point of the table grid, so a value
# moved inside a table (swapped extremes, transposed, reversed index) is caught wherever it lands
POINTS = tuple((s, l) for s in nldm.SLEWS for l in nldm.LOADS)
CAP_POINT = (nldm.SLEWS[nldm.CAP_POINT[0]], nldm.LOADS[nldm.CAP_POINT[1]])
# (relative, absolute) limits: a figure passes if |lib - sim| <= max(rel * |sim|, abs)
TOL = {
    "delay": (0.05, 0.002),          # ns: 5 % or 2 ps
    "transition": (0.05, 0.002),     # ns: 5 % or 2 ps
    "power": (0.03, 2e-5),           # pJ
    "capacitance": (0.02, 2e-5),     # pF
    "leakage": (0.02, 0.5),          # pW
}
KIND = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
        "fall_transition": "transition", "rise_power": "power", "fall_power": "power",
        "rise_capacitance": "capacitance", "fall_capacitance": "capacitance",
        "capacitance": "capacitance", "leakage": "leakage"}
TABLES = nldm.TABLES
RAMP_POINTS = 50          # PWL segments per input ramp in the bench deck
# Time steps: the largest step is window / WINDOW_STEPS, at most MAX_STEP ns; inside it the solver's
# truncation-error control places the points (STEP_OPTIONS: a charge tolerance below these femtofarad
# nodes' charge, so that the control acts; dense on the edges, sparse while the output settles).
# Before issue 15: window / 2000, at most 10 ps, no charge tolerance. `make bench-steps` (part resim)
# runs both ways against a reference ten times finer than the old one (README: its figures and run).
WINDOW_STEPS = 500
MAX_STEP = 0.05
STEP_OPTIONS = "chgtol=1e-18 trtol=1"
RANGE_REL = 1e-9          # max_capacitance / max_transition: at the largest index passes, past fails


def within(sim: float, lib: float, rel: float, abs_: float) -> bool:
    """The gate: lib lies within max(rel * |sim|, abs_) of sim (limits inclusive)."""
    return abs(lib - sim) <= max(rel * abs(sim), abs_) * (1 + 1e-12)


def _fill(deck: str, **kw) -> str:
    return Template((DECKS / deck).read_text()).substitute(**{k: str(v) for k, v in kw.items()})


def _meas(log: str, path: Path) -> dict:
    vals = {}
    for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M):
        try:
            vals[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    if any("failed" in ln.lower() and "meas" in ln.lower() for ln in log.splitlines()):
        raise SpiceError(f"{path}: a .meas failed: see {path}")
    return vals


def _sides(side: dict, vdd: float) -> tuple[str, dict]:
    lines, conn = [], {}
    for k, (n, v) in enumerate(sorted(side.items())):
        conn[n] = f"s{k}"
        lines.append(f"Vs{k} s{k} 0 {vdd if v else 0}")
    return "\n".join(lines), conn


def _ramp(t1: float, t2: float, ramp: float, vdd: float) -> str:
    up = [(t1 + ramp * k / RAMP_POINTS, vdd * k / RAMP_POINTS) for k in range(RAMP_POINTS + 1)]
    down = [(t2 + ramp * k / RAMP_POINTS, vdd - vdd * k / RAMP_POINTS) for k in range(RAMP_POINTS + 1)]
    return " ".join(["0 0"] + [f"{t:.10g}n {v:.10g}" for t, v in up + down])


def state_key(side: dict) -> tuple:
    """A side-input state as a hashable key, independent of order."""
    return tuple(sorted(side.items()))


def states_of(spec: CellSpec, pin: str, out: str) -> list[dict]:
    """Assignments of the other inputs under which `pin` switches `out` (the bench's own search)."""
    others = [i for i in spec.inputs if i != pin]
    res = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        v = dict(zip(others, bits))
        if spec.evaluate(out, {**v, pin: 0}) != spec.evaluate(out, {**v, pin: 1}):
            res.append(v)
    return res


def simulate_arc(net: CellNetlist, spec: CellSpec, pin: str, out: str, side: dict, slew: float,
                 load: float, run_dir: Path, corner: str = "tt",
                 steps: tuple = (WINDOW_STEPS, MAX_STEP, STEP_OPTIONS)) -> dict:
    """One arc at one point: every Liberty figure of that point, and the observed sense.
    steps: (window / largest step, largest step ns, solver options): the module's (a benchmark
    compares other ways of stepping)."""
    section, vdd, temp = spice.CORNERS[corner]
    ramp = slew / 0.6                     # 20-80 % of a linear ramp is 60 % of it
    window = ramp + 1.0 + 60.0 * load      # ns, longer than the generator's
    energy_window = nldm.energy_window(slew, load)   # the Liberty's definition (stated in its header)
    if energy_window > window:
        raise SpiceError(f"energy window {energy_window} ns longer than the bench window {window} ns")
    t1 = 0.2
    t2 = t1 + window
    tstop = t2 + window
    sides, conn = _sides(side, vdd)
    conn.update({"VDD": "vdd", "VSS": "vss", pin: "in", out: "out"})
    for o in spec.outputs:
        conn.setdefault(o, f"nc_{o}")
    deck = _fill("arc_check.sp", MODELS=spice.model_line(section), NETLIST=net.path, TEMP=temp,
                 VDD=vdd, RAMP=_ramp(t1, t2, ramp, vdd), T1=t1, T1R=t1 + ramp, T2=t2, T2R=t2 + ramp,
                 TSTOP=tstop, TEND=tstop - 0.01, E1=t1 + energy_window, E2=t2 + energy_window,
                 TMAX=f"{min(window / steps[0], steps[1]):.6g}", STEP_OPTIONS=steps[2],
                 LOAD=load, SIDES=sides, INSTANCE=net.instance("chk", conn), VMID=vdd / 2,
                 V20=0.2 * vdd, V80=0.8 * vdd)
    state = "".join(f"{k}{v}" for k, v in sorted(side.items()))
    run_dir = Path(run_dir) / f"{pin}_{out}_{state}_{slew:g}_{load:g}"
    m = _meas(spice.run(deck, run_dir, "arc_check"), run_dir / "arc_check.log")
    need = ("lvl_start", "lvl_mid", "lvl_end", "dly1", "dly2", "t20_1", "t80_1", "t20_2", "t80_2",
            "qvdd1", "qvss1", "qvdd2", "qvss2", "qin1", "qin2")
    missing = [k for k in need if k not in m]
    if missing:
        raise SpiceError(f"{run_dir}/arc_check.log: measurements missing: {missing}")
    hi = [m[k] > vdd / 2 for k in ("lvl_start", "lvl_mid", "lvl_end")]
    if hi[0] == hi[1] or hi[1] == hi[2]:
        raise SpiceError(f"{run_dir}: output does not follow the input ({hi})")
    for k in ("lvl_start", "lvl_mid", "lvl_end"):
        if min(abs(m[k]), abs(m[k] - vdd)) > 0.01 * vdd:
            raise SpiceError(f"{run_dir}: output not settled ({k} = {m[k]:.4f} V)")
    res = {"sense": "negative_unate" if hi[0] else "positive_unate"}
    half_cv2 = load * 1e-12 * vdd * vdd / 2
    for n, in_rise in ((1, True), (2, False)):
        edge = "fall" if hi[n - 1] else "rise"   # output edge
        res[f"cell_{edge}"] = m[f"dly{n}"] * 1e9
        res[f"{edge}_transition"] = abs(m[f"t80_{n}"] - m[f"t20_{n}"]) * 1e9
        energy = vdd * (-m[f"qvdd{n}"] + m[f"qvss{n}"]) / 2 - half_cv2
        res[f"{edge}_power"] = energy * 1e12
        res[f"{'rise' if in_rise else 'fall'}_capacitance"] = abs(m[f"qin{n}"]) / vdd * 1e12
    return res


def simulate_leakage(net: CellNetlist, spec: CellSpec, run_dir: Path, corner: str = "tt") -> dict:
    """{state key: pW}: for each input pin sweep, every assignment of the others."""
    section, vdd, temp = spice.CORNERS[corner]
    res = {}
    pin = spec.inputs[0]
    others = spec.inputs[1:]
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        sides, conn = _sides(side, vdd)
        conn.update({"VDD": "vdd", "VSS": "vss", pin: "in"})
        for o in spec.outputs:
            conn[o] = f"nc_{o}"
        deck = _fill("leak_check.sp", MODELS=spice.model_line(section), NETLIST=net.path,
                     TEMP=temp, VDD=vdd, SIDES=sides, INSTANCE=net.instance("chk", conn))
        d = Path(run_dir) / ("leak_" + "".join(map(str, bits)))
        m = _meas(spice.run(deck, d, "leak_check"), d / "leak_check.log")
        for lvl, key in ((0, "ivdd_lo"), (1, "ivdd_hi")):
            res[state_key({**side, pin: lvl})] = -m[key] * vdd * 1e12
    return res


def arc_jobs(spec: CellSpec, points=POINTS, pairs=None) -> list[tuple]:
    """(pin, out, side state, (slew, load)) of every simulate_arc run the comparison needs: for each
    pair (input, output) of `pairs` (default: every pair of the cell) each sensitising state at
    `points` and CAP_POINT."""
    pts = sorted(set(points) | {CAP_POINT})
    if pairs is None:
        pairs = [(p, o) for o in spec.outputs for p in spec.inputs if states_of(spec, p, o)]
    return [(p, o, side, pt) for p, o in pairs for side in states_of(spec, p, o) for pt in pts]


def assemble(spec: CellSpec, leakage: dict, jobs, results, points=POINTS) -> dict:
    """The simulations in judge's form from simulate_leakage's result and the results of `jobs`
    (arc_jobs) in the same order: sims["arcs"][(pin, out)][state key][(slew, load)] = figures."""
    sims = {"arcs": {}, "leakage": leakage, "points": tuple(points), "inputs": tuple(spec.inputs),
            "pin_states": {p: {state_key(v) for o in spec.outputs for v in states_of(spec, p, o)}
                           for p in spec.inputs}}
    for (p, o, side, pt), r in zip(jobs, results):
        sims["arcs"].setdefault((p, o), {}).setdefault(state_key(side), {})[pt] = r
    return sims


def simulate_all(net: CellNetlist, spec: CellSpec, run_dir: Path, points=POINTS, pairs=None) -> dict:
    """Every simulation the comparison needs: for each pair (input, output) of `pairs` (default:
    every pair of the cell) each sensitising state at `points` and CAP_POINT; leakage.
    sims["arcs"][(pin, out)][state key][(slew, load)] = figures of simulate_arc."""
    leakage = simulate_leakage(net, spec, run_dir)
    jobs = arc_jobs(spec, points, pairs)
    with ThreadPoolExecutor(max_workers=spice.SLOTS) as ex:
        res = list(ex.map(lambda j: simulate_arc(net, spec, j[0], j[1], j[2], j[3][0], j[3][1], run_dir), jobs))
    return assemble(spec, leakage, jobs, res, points)


def worst_of_states(by_state: dict) -> dict:
    """{point: figures}: per point and figure the largest over the states (or runs); sense common or
    non_unate."""
    res = {}
    for pt in set.intersection(*(set(v) for v in by_state.values())):
        figs = [by_state[k][pt] for k in by_state]
        senses = {f["sense"] for f in figs}
        res[pt] = {"sense": senses.pop() if len(senses) == 1 else "non_unate",
                   **{t: max(f[t] for f in figs) for t in (*TABLES, "rise_capacitance", "fall_capacitance")}}
    return res


def rel_error(sim: float, lib: float) -> float | None:
    """|lib - sim| / |sim| (None where sim is 0)."""
    return abs(lib - sim) / abs(sim) if sim else None


def judge(lib_path: Path, cell: str, sims: dict, records: list | None = None, tol: dict | None = None) -> list[str]:
    """Compare a Liberty file with the simulations of simulate_all; returns the faults. tol: the
    limits {kind: (rel, abs) or None: reported, not judged} (default TOL, for a netlist from the same
    extraction as the Liberty's).
    records: if given, one dict per compared figure is appended to it: cell, arc (the arc's name, "pin
    <p>" or "leakage"), point ([slew ns, load pF] or None), figure, lib, sim, rel_error, limit
    ([rel, abs]), pass."""
    from itera_guard.views.liberty import LibertyError, lookup, read_liberty
    faults: list[str] = []
    try:
        lib = read_liberty(lib_path)
    except LibertyError as e:
        return [str(e)]
    if cell not in lib:
        return [f"{lib_path}: no cell {cell}"]
    c = lib[cell]

    tol = TOL if tol is None else tol

    def check(what, sim, val, arc=None, point=None, figure=None):
        lim = tol[KIND[what.split()[0]]]
        if lim is None:        # reported, not judged (a kind the limits say so of, with its reason)
            ok = None
        else:
            rel, ab = lim
            ok = within(sim, val, rel, ab)
            if not ok:
                faults.append(f"{lib_path}: {cell} {what}: Liberty {val:.6g}, simulated {sim:.6g} "
                              f"(limit {rel:.0%} or {ab:g})")
        if records is not None:
            records.append({"cell": cell, "arc": arc, "point": list(point) if point else None,
                            "figure": figure or what.split()[0], "lib": val, "sim": sim,
                            "rel_error": rel_error(sim, val), "limit": None if lim is None else list(lim),
                            "pass": ok})

    def compare_arc(name, arc, by_point):
        senses = {sim["sense"] for sim in by_point.values()}
        sense_ok = arc.get("sense") in senses and len(senses) == 1
        if not sense_ok:
            faults.append(f"{lib_path}: {cell} {name} timing_sense {arc.get('sense')}, "
                          f"simulated {'/'.join(sorted(senses))}")
        if records is not None:
            records.append({"cell": cell, "arc": name, "point": None, "figure": "timing_sense",
                            "lib": arc.get("sense"), "sim": "/".join(sorted(senses)), "rel_error": None,
                            "limit": None, "pass": sense_ok})
        for (s, l), sim in by_point.items():
            if (s, l) not in sims["points"]:
                continue
            for t in TABLES:
                try:
                    val = lookup(arc[t], s, l)
                except (LibertyError, KeyError) as e:
                    faults.append(f"{lib_path}: {cell} {name} {t}: {e!s}")
                    continue
                check(f"{t} {name} at ({s} ns, {l} pF)", sim[t], val, name, (s, l))

    for (pin, out), by_state in sims["arcs"].items():
        others = [i for i in sims["inputs"] if i != pin]
        conds = {k[2]: a for k, a in c["cond_arcs"].items() if k[:2] == (pin, out)}
        if len(by_state) > 1:
            if not conds:
                faults.append(f"{lib_path}: {cell} {pin}->{out} has {len(by_state)} sensitising states "
                              "but no conditional (when) arcs")
            seen: dict = {}
            for when, arc in sorted(conds.items()):
                name = f"{pin}->{out} when \"{when}\""
                try:
                    st = parse_when(when, others, f"{lib_path}: {cell} {name}")
                    sdf = parse_when(arc.get("sdf_cond", ""), others, f"{lib_path}: {cell} {name} sdf_cond")
                except CellSpecError as e:
                    faults.append(str(e))
                    continue
                if sorted(st) != sorted(others):
                    faults.append(f"{lib_path}: {cell} {name} does not fix every other input {others}")
                    continue
                if sdf != st:
                    faults.append(f"{lib_path}: {cell} {name}: sdf_cond \"{arc.get('sdf_cond')}\" "
                                  "names another state")
                key = state_key(st)
                if key not in by_state:
                    faults.append(f"{lib_path}: {cell} {name}: {pin} does not switch {out} in that "
                                  "state (simulated states: "
                                  f"{[dict(k) for k in by_state]})")
                    continue
                if key in seen:
                    faults.append(f"{lib_path}: {cell} {name}: the same state as when \"{seen[key]}\"")
                    continue
                seen[key] = when
                compare_arc(name, arc, by_state[key])
            for key in by_state:
                if conds and key not in seen:
                    faults.append(f"{lib_path}: {cell} {pin}->{out} has no conditional arc for "
                                  f"{dict(key)}")
            expect = worst_of_states(by_state)
        else:
            if conds:
                faults.append(f"{lib_path}: {cell} {pin}->{out} has conditional arcs {sorted(conds)} "
                              "but one sensitising state")
            expect = next(iter(by_state.values()))
        if (pin, out) not in c["arcs"]:
            faults.append(f"{lib_path}: {cell} has no unconditional arc {pin}->{out}")
        else:
            compare_arc(f"{pin}->{out}", c["arcs"][(pin, out)], expect)
    for pin, states in sorted(sims["pin_states"].items()):
        # pin capacitance is the largest over every arc of the pin: judged where the simulated
        # pairs of the pin cover every state in which it switches some output
        runs = {(o, k): by_point for (p, o), by_state in sims["arcs"].items() if p == pin
                for k, by_point in by_state.items()}
        if not runs or {k for _o, k in runs} != states:
            continue
        at = worst_of_states(runs)[sims.get("cap_point", CAP_POINT)]   # level shifters: their own
        at = dict(at, capacitance=(at["rise_capacitance"] + at["fall_capacitance"]) / 2)
        for t in ("rise_capacitance", "fall_capacitance", "capacitance"):
            if t not in c["pins"].get(pin, {}):
                faults.append(f"{lib_path}: {cell} pin {pin} has no {t}")
            else:
                check(f"{t} {pin}", at[t], c["pins"][pin][t], f"pin {pin}",
                      sims.get("cap_point", CAP_POINT))
    leak = sims["leakage"]
    states = {}
    for when, v in c["leakage"].items():
        try:
            st = parse_when(when, sims["inputs"], f"{lib_path}: {cell} leakage_power when")
        except CellSpecError as e:
            faults.append(str(e))
            continue
        if state_key(st) not in leak:
            faults.append(f"{lib_path}: {cell} leakage_power when \"{when}\" is no full input state")
        elif state_key(st) in states:
            faults.append(f"{lib_path}: {cell} leakage_power when \"{when}\" repeats a state")
        else:
            states[state_key(st)] = when
            check(f"leakage when {when}", leak[state_key(st)], v, "leakage", figure=f"leakage when {when}")
    for key in leak:
        if key not in states:
            faults.append(f"{lib_path}: {cell} has no leakage_power for the state {dict(key)}")
    if c["cell_leakage"] is None:
        faults.append(f"{lib_path}: {cell} has no cell_leakage_power")
    else:
        check("leakage (cell_leakage_power, mean of states)", sum(leak.values()) / len(leak),
              c["cell_leakage"], "leakage", figure="cell_leakage_power")
    return faults


def agreement(lib_path: Path, cell: str, sims: dict) -> dict:
    """{figure kind: (largest |lib/sim - 1|, largest |lib - sim|)} over every compared table entry of
    the simulated arcs (conditional arcs against their state, unconditional against the worst)."""
    from itera_guard.views.liberty import lookup, read_liberty
    c = read_liberty(lib_path)[cell]
    res: dict = {}

    def add(kind, sim, val):
        r, a = res.get(kind, (0.0, 0.0))
        res[kind] = (max(r, abs(val / sim - 1) if sim else 0.0), max(a, abs(val - sim)))

    for (pin, out), by_state in sims["arcs"].items():
        others = [i for i in sims["inputs"] if i != pin]
        pairs = [(c["arcs"][(pin, out)], worst_of_states(by_state) if len(by_state) > 1
                  else next(iter(by_state.values())))]
        for (p, o, when), arc in c["cond_arcs"].items():
            if (p, o) == (pin, out):
                pairs.append((arc, by_state[state_key(parse_when(when, others))]))
        for arc, by_point in pairs:
            for pt, sim in by_point.items():
                if pt in sims["points"]:
                    for t in TABLES:
                        add(KIND[t], sim[t], lookup(arc[t], *pt))
    return res


def compare(lib_path: Path, cell: str, net: CellNetlist, spec: CellSpec, run_dir: Path,
            points=POINTS, pairs=None) -> list[str]:
    """Re-simulate (simulate_all) and compare (judge); returns the faults (empty: the Liberty agrees)."""
    return judge(lib_path, cell, simulate_all(net, spec, run_dir, points, pairs))


# ---------------------------------------------------------------- characterised range

def range_faults(lib_path: Path) -> list[str]:
    """max_capacitance of each output pin is the largest load (index_2) of the tables of the arcs
    into it, and max_transition of an input pin (and the library's default_max_transition) the
    largest input transition (index_1) of the tables of its arcs, as the Liberty header states:
    past it STA would extrapolate, short of it STA would flag loads and slews the tables hold (a
    halved limit is a fault as much as a doubled one). A pin limit missing where the pin has tables
    is a fault too."""
    from itera_guard.views.liberty import LibertyError, library_attributes, read_liberty
    try:
        lib = read_liberty(lib_path)
        attrs = library_attributes(lib_path)
    except LibertyError as e:
        return [str(e)]
    faults = []
    top_slews = []

    def off(v, top):
        """'past' or 'short of' when v is not top (RANGE_REL relative), else None."""
        if v > top * (1 + RANGE_REL):
            return "past"
        if v < top * (1 - RANGE_REL):
            return "short of"
        return None

    for name, c in sorted(lib.items()):
        arcs = list(c["arcs"].items()) + [(k[:2], a) for k, a in c["cond_arcs"].items()]
        for o, lim in sorted(c["outputs"].items()):
            tabs = [t for (_p, to), a in arcs if to == o for k, t in a.items() if k in TABLES]
            if not tabs:
                continue
            top = min(float(t["index_2"].max()) for t in tabs)
            if "max_capacitance" not in lim:
                faults.append(f"{lib_path}: {name} pin {o} has no max_capacitance")
            elif off(lim["max_capacitance"], top):
                faults.append(f"{lib_path}: {name} pin {o} max_capacitance {lim['max_capacitance']:g} pF "
                              f"is {off(lim['max_capacitance'], top)} the largest characterised load {top:g} pF")
        for p, lim in sorted(c["pins"].items()):
            tabs = [t for (frm, _o), a in arcs if frm == p for k, t in a.items() if k in TABLES]
            if not tabs:
                continue
            top = min(float(t["index_1"].max()) for t in tabs)
            top_slews.append(top)
            if "max_transition" not in lim:
                faults.append(f"{lib_path}: {name} pin {p} has no max_transition")
            elif off(lim["max_transition"], top):
                faults.append(f"{lib_path}: {name} pin {p} max_transition {lim['max_transition']:g} ns "
                              f"is {off(lim['max_transition'], top)} the largest characterised input transition "
                              f"{top:g} ns")
    if top_slews:
        d = attrs.get("default_max_transition")
        if d is None:
            faults.append(f"{lib_path}: no default_max_transition")
        elif off(d, min(top_slews)):
            faults.append(f"{lib_path}: default_max_transition {d:g} ns is {off(d, min(top_slews))} "
                          f"the largest characterised input transition {min(top_slews):g} ns")
    return faults
