"""Independent check of a Liberty file against fresh simulations.

A separate code path from the table generator (nldm.py): hand-written decks (decks/*.sp) that
measure with ngspice .meas, their own time windows and solver tolerances, and the Liberty is
read back with liberty-parser and interpolated by its index values, as STA would.
Every Liberty entry type is compared: delay, transition, internal energy, pin capacitance,
leakage, and the timing sense.
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

from . import nldm, spice
from .logic import CellSpec
from .spice import CellNetlist, SpiceError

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


def simulate_arc(net: CellNetlist, spec: CellSpec, pin: str, out: str, side: dict, slew: float,
                 load: float, run_dir: Path, corner: str = "tt") -> dict:
    """One arc at one point: every Liberty figure of that point, and the observed sense."""
    section, vdd, temp = spice.CORNERS[corner]
    ramp = slew / 0.6                     # 20-80 % of a linear ramp is 60 % of it
    window = ramp + 1.0 + 60.0 * load      # ns, longer than the generator's
    t1 = 0.2
    t2 = t1 + window
    tstop = t2 + window
    sides, conn = _sides(side, vdd)
    conn.update({"VDD": "vdd", "VSS": "vss", pin: "in", out: "out"})
    for o in spec.outputs:
        conn.setdefault(o, f"nc_{o}")
    deck = _fill("arc_check.sp", MODELS=spice.model_line(section), NETLIST=net.path, TEMP=temp,
                 VDD=vdd, T1=t1, T1R=t1 + ramp, T2=t2, T2R=t2 + ramp, TSTOP=tstop, TEND=tstop - 0.01,
                 TMAX=f"{min(ramp / 100, 0.01):.6g}", LOAD=load, SIDES=sides,
                 INSTANCE=net.instance("chk", conn), VMID=vdd / 2, V20=0.2 * vdd, V80=0.8 * vdd)
    run_dir = Path(run_dir) / f"{pin}_{out}_{slew:g}_{load:g}"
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
    """{when: pW}: for each input pin sweep, every assignment of the others."""
    import itertools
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
            st = {**side, pin: lvl}
            when = "&".join(p if st[p] else f"!{p}" for p in spec.inputs)
            res[when] = -m[key] * vdd * 1e12
    return res


def simulate_all(net: CellNetlist, spec: CellSpec, run_dir: Path, points=POINTS) -> dict:
    """Every independent simulation the comparison needs (arcs at points and CAP_POINT, leakage)."""
    sims = {"arcs": {}, "leakage": simulate_leakage(net, spec, run_dir), "points": tuple(points)}
    pts = sorted(set(points) | {CAP_POINT})
    with ThreadPoolExecutor(max_workers=spice.SLOTS) as ex:
        for pin, out, _sense, side in spec.arcs():
            res = ex.map(lambda p: simulate_arc(net, spec, pin, out, side, p[0], p[1], run_dir), pts)
            sims["arcs"][(pin, out)] = dict(zip(pts, res))
    return sims


def judge(lib_path: Path, cell: str, sims: dict) -> list[str]:
    """Compare a Liberty file with the simulations of simulate_all; returns the faults."""
    from itera_guard.views.liberty import LibertyError, lookup, read_liberty
    faults: list[str] = []
    try:
        lib = read_liberty(lib_path)
    except LibertyError as e:
        return [str(e)]
    if cell not in lib:
        return [f"{lib_path}: no cell {cell}"]
    c = lib[cell]

    def check(what, sim, val):
        rel, ab = TOL[KIND[what.split()[0]]]
        if not within(sim, val, rel, ab):
            faults.append(f"{lib_path}: {cell} {what}: Liberty {val:.6g}, simulated {sim:.6g} "
                          f"(limit {rel:.0%} or {ab:g})")

    for (pin, out), by_point in sims["arcs"].items():
        arc = c["arcs"].get((pin, out))
        if not arc:
            faults.append(f"{lib_path}: {cell} has no arc {pin}->{out}")
            continue
        for (s, l), sim in by_point.items():
            if arc.get("sense") != sim["sense"]:
                faults.append(f"{lib_path}: {cell} {pin}->{out} timing_sense {arc.get('sense')}, "
                              f"simulated {sim['sense']}")
            if (s, l) in sims["points"]:
                for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                          "rise_power", "fall_power"):
                    try:
                        val = lookup(arc[t], s, l)
                    except (LibertyError, KeyError) as e:
                        faults.append(f"{lib_path}: {cell} {pin}->{out} {t}: {e!s}")
                        continue
                    check(f"{t} {pin}->{out} at ({s} ns, {l} pF)", sim[t], val)
            if (s, l) == CAP_POINT:
                sim = dict(sim, capacitance=(sim["rise_capacitance"] + sim["fall_capacitance"]) / 2)
                for t in ("rise_capacitance", "fall_capacitance", "capacitance"):
                    if t not in c["pins"].get(pin, {}):
                        faults.append(f"{lib_path}: {cell} pin {pin} has no {t}")
                    else:
                        check(f"{t} {pin}", sim[t], c["pins"][pin][t])
    leak = sims["leakage"]
    for when, v in leak.items():
        if when not in c["leakage"]:
            faults.append(f"{lib_path}: {cell} has no leakage_power when \"{when}\"")
        else:
            check(f"leakage when {when}", v, c["leakage"][when])
    check("leakage (cell_leakage_power, mean of states)", sum(leak.values()) / len(leak),
          c["cell_leakage"])
    return faults


def compare(lib_path: Path, cell: str, net: CellNetlist, spec: CellSpec, run_dir: Path,
            points=POINTS) -> list[str]:
    """Re-simulate independently and compare; returns the faults (empty: the Liberty agrees)."""
    return judge(lib_path, cell, simulate_all(net, spec, run_dir, points))
