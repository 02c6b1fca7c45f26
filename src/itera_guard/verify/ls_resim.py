"""Re-simulation check of a level-shifter Liberty file (two supplies) against fresh simulations.

A separate code path from the table generator (itera_guard.char.ls_nldm), as resim.py is for the
single-supply cells: decks of its own (decks/ls_arc_check.sp, decks/ls_leak_check.sp) measured by
ngspice .meas, with their own timeline (BENCH_PRE_PERIODS settling periods, one more than the generator's), their
own time step (largest step TMAX, no breakpoint refinement), their own solver tolerances, and a DC sweep
for leakage instead of operating points. The bench measures period BENCH_PRE_PERIODS + 1 = 3 where
the tables hold period 2: the Liberty's claim that the edges are the periodic ones is tested along
the way. The netlist and the limits are the caller's: the build gate (gate.py) runs both the
generator's Magic netlist within resim.TOL and the second extraction (klayout-pex) within
tech/extraction.yaml, where the delays, transitions and energy are reported, not judged.

Shared with the generator: the Liberty's stated definitions (the 1 MHz square wave
ls_nldm.HALF_PERIOD, the energy window of that half period, the thresholds, the corner
ls_nldm.CORNER, the pin-capacitance point ls_nldm.CAP_POINT, the index values ls_nldm.SLEWS/LOADS in
POINTS), the kit's model files and ngspice (char/spice.py runs both), and the pin names of
ls_nldm.PINS.

The comparison itself is resim.judge (every table at every simulated point, the timing sense, pin
capacitance at ls_nldm.CAP_POINT, leakage per state and cell_leakage_power, within the caller's limits),
plus per-supply leakage (related_pg_pin) and the level-shifter attributes
(itera_guard.views.liberty.level_shifter_faults).
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from itera_guard.char import ls_nldm, spice
from itera_guard.char.spice import CellNetlist, SpiceError

from . import resim
from .resim import TOL, _fill, _meas, state_key, within

BENCH_PRE_PERIODS = 2     # settling periods before the measured one (the generator uses 1)
BENCH_T1 = 0.5            # ns: first edge start (the generator's is 1 ns)
RAMP_POINTS = 50          # PWL segments per input ramp
TMAX = 0.5                # ns: largest time step; the deck's charge tolerance (chgtol 1e-18 C, trtol 1)
                          # lets ngspice's truncation-error control place the points (dense on the
                          # edges). Against the uniform 0.05 ns step used before issue 15 (itself within
                          # 1 % of a 0.02 ns step) at the 0.40 V file's four corner points and its
                          # capacitance point (`make bench-steps` at f11f000): every figure within
                          # 0.25 %, 29 s for the five against 158 s
SETTLE_TOL = 0.01         # Y within 1 % of VddH of its rail at the measured edges' starts and at the end
POINTS = tuple((s, l) for s in ls_nldm.SLEWS for l in ls_nldm.LOADS)
CAP_POINT = (ls_nldm.SLEWS[ls_nldm.CAP_POINT[0]], ls_nldm.LOADS[ls_nldm.CAP_POINT[1]])
CORNERS = (ls_nldm.SLEWS[0], ls_nldm.SLEWS[-1])


def _ramp(vddl: float, ramp: float, H: float) -> str:
    pts = ["0 0"]
    level = 0.0
    for k in range(2 * BENCH_PRE_PERIODS + 2):
        t = BENCH_T1 + k * H
        new = vddl if k % 2 == 0 else 0.0
        pts += [f"{t + ramp * i / RAMP_POINTS:.10g}n {level + (new - level) * i / RAMP_POINTS:.10g}"
                for i in range(RAMP_POINTS + 1)]
        level = new
    return " ".join(pts)


def _instance(net: CellNetlist) -> str:
    net.require(ls_nldm.PINS)
    return net.instance("chk", {"A": "in", "Y": "out", "VddL": "vddl", "VddH": "vddh", "VSS": "vss"})


def simulate_ls_leakage(net: CellNetlist, vddl: float, run_dir: Path) -> dict:
    """{0/1 (A): {"VddH": pW, "VddL": pW}} by a DC sweep of A; Y must sit at the rail Y = A."""
    section, vddh, temp = ls_nldm.CORNER
    deck = _fill("ls_leak_check.sp", MODELS=spice.model_line(section), NETLIST=net.path, TEMP=temp,
                 VDDH=vddh, VDDL=vddl, INSTANCE=_instance(net))
    d = Path(run_dir) / f"leak_{vddl * 1000:.0f}mV"
    m = _meas(spice.run(deck, d, "ls_leak_check"), d / "ls_leak_check.log")
    need = ("ivh_lo", "ivl_lo", "vy_lo", "ivh_hi", "ivl_hi", "vy_hi")
    if any(k not in m for k in need):
        raise SpiceError(f"{d}/ls_leak_check.log: measurements missing: {[k for k in need if k not in m]}")
    if abs(m["vy_lo"]) > SETTLE_TOL * vddh or abs(m["vy_hi"] - vddh) > SETTLE_TOL * vddh:
        raise SpiceError(f"{d}: DC Y = {m['vy_lo']:.4f} / {m['vy_hi']:.4f} V for A = 0 / VddL, not Y = A")
    return {a: {"VddH": -m[f"ivh_{s}"] * vddh * 1e12, "VddL": -m[f"ivl_{s}"] * vddl * 1e12}
            for a, s in ((0, "lo"), (1, "hi"))}


def simulate_ls_arc(net: CellNetlist, vddl: float, slew: float, load: float, leak: dict,
                    run_dir: Path) -> dict:
    """A->Y at one point: every Liberty figure of that point and the observed sense.
    leak: {0/1: pW total} (this bench's own DC leakage), subtracted over the energy window."""
    section, vddh, temp = ls_nldm.CORNER
    H = ls_nldm.HALF_PERIOD                   # the Liberty's definition: 1 MHz, energy window H
    ramp = slew / 0.6
    n = BENCH_PRE_PERIODS + 1
    tr = BENCH_T1 + 2 * BENCH_PRE_PERIODS * H
    tf = tr + H
    deck = _fill("ls_arc_check.sp", MODELS=spice.model_line(section), NETLIST=net.path, TEMP=temp,
                 VDDH=vddh, VDDL=vddl, RAMP=_ramp(vddl, ramp, H), INSTANCE=_instance(net), LOAD=load,
                 TSTOP=f"{tf + H + 1:.6g}", TMAX=TMAX, PRE=BENCH_PRE_PERIODS, N=n,
                 TR=f"{tr:.6g}", TF=f"{tf:.6g}", TEND=f"{tf + H:.6g}", ER=f"{tr + H:.6g}",
                 EF=f"{tf + H:.6g}", TRR=f"{tr + ramp:.10g}", TFR=f"{tf + ramp:.10g}",
                 VIN_MID=vddl / 2, VOUT_MID=vddh / 2, V20=0.2 * vddh, V80=0.8 * vddh)
    d = Path(run_dir) / f"A_Y_{vddl * 1000:.0f}mV_{slew:g}_{load:g}"
    m = _meas(spice.run(deck, d, "ls_arc_check"), d / "ls_arc_check.log")
    need = ("lvl_r", "lvl_f", "lvl_end", "dly_r", "dly_f", "tr_r", "tr_f",
            "qvh_r", "qvl_r", "qvh_f", "qvl_f", "qin_r", "qin_f")
    missing = [k for k in need if k not in m]
    if missing:
        raise SpiceError(f"{d}/ls_arc_check.log: measurements missing: {missing}")
    for k, want in (("lvl_r", 0.0), ("lvl_f", vddh), ("lvl_end", 0.0)):
        if abs(m[k] - want) > SETTLE_TOL * vddh:
            raise SpiceError(f"{d}: Y not settled ({k} = {m[k]:.4f} V, expected {want:g} V)")
    res = {"sense": "positive_unate"}   # Y low before A rises, high before A falls, low at the end
    for e, up in (("r", True), ("f", False)):
        edge = "rise" if up else "fall"
        res[f"cell_{edge}"] = m[f"dly_{e}"] * 1e9
        res[f"{edge}_transition"] = m[f"tr_{e}"] * 1e9
        e_sup = -m[f"qvh_{e}"] * vddh - m[f"qvl_{e}"] * vddl                      # J
        e_leak = leak[int(up)] * 1e-12 * H * 1e-9
        e_load = load * 1e-12 * vddh * vddh if up else 0.0
        res[f"{edge}_power"] = (e_sup - e_leak - e_load) * 1e12
        res[f"{edge}_capacitance"] = abs(m[f"qin_{e}"]) / vddl * 1e12
    return res


def leak_total(leak: dict) -> dict:
    """{0/1: pW over both supplies} of simulate_ls_leakage's result (simulate_ls_arc subtracts it)."""
    return {a: sum(v.values()) for a, v in leak.items()}


def arc_points(points=POINTS) -> list:
    """The (slew, load) points simulate_ls runs: `points` and CAP_POINT."""
    return sorted(set(points) | {CAP_POINT})


def assemble(leak: dict, pts, results, vddl: float, points=POINTS) -> dict:
    """The simulations in resim.judge's form (one arc A->Y, one state) from simulate_ls_leakage's
    result and simulate_ls_arc's results at `pts` (arc_points), plus "leakage_pg" {(when, supply): pW}
    and "cap_point"."""
    total = leak_total(leak)
    return {"arcs": {("A", "Y"): {(): dict(zip(pts, results))}},
            "leakage": {state_key({"A": a}): total[a] for a in (0, 1)},
            "leakage_pg": {("A" if a else "!A", pg): v for a, d in leak.items() for pg, v in d.items()},
            "points": tuple(points), "inputs": ("A",), "pin_states": {"A": {()}},
            "cap_point": CAP_POINT, "vddl": vddl}


def simulate_ls(net: CellNetlist, vddl: float, run_dir: Path, points=POINTS) -> dict:
    """Every simulation the comparison needs, in resim.judge's form (assemble)."""
    leak = simulate_ls_leakage(net, vddl, run_dir)
    total = leak_total(leak)
    pts = arc_points(points)
    with ThreadPoolExecutor(max_workers=spice.SLOTS) as ex:
        res = list(ex.map(lambda p: simulate_ls_arc(net, vddl, p[0], p[1], total, run_dir), pts))
    return assemble(leak, pts, res, vddl, points)


def judge_ls(lib_path: Path, cell: str, sims: dict, records: list | None = None,
             tol: dict | None = None) -> list[str]:
    """Faults of a level-shifter Liberty against simulate_ls: resim.judge (tables, sense, pin
    capacitance, leakage per state and cell), leakage per supply, and the level-shifter attributes.
    records: as resim.judge's (per-supply leakage as figure "leakage when <w> related_pg_pin <s>")."""
    from itera_guard.views.liberty import LibertyError, level_shifter_faults, read_liberty
    tol = TOL if tol is None else tol
    faults = resim.judge(lib_path, cell, sims, records, tol)
    try:
        c = read_liberty(lib_path).get(cell)
    except LibertyError as e:
        return faults + [str(e)]
    if c is not None:
        rel, ab = tol["leakage"]
        for key, sim in sorted(sims["leakage_pg"].items()):
            if key not in c["leakage_pg"]:
                faults.append(f"{lib_path}: {cell} has no leakage_power when \"{key[0]}\" related_pg_pin {key[1]}")
            else:
                val = c["leakage_pg"][key]
                ok = within(sim, val, rel, ab)
                if not ok:
                    faults.append(f"{lib_path}: {cell} leakage when {key[0]} related_pg_pin {key[1]}: Liberty "
                                  f"{val:.6g}, simulated {sim:.6g} (limit {rel:.0%} or {ab:g})")
                if records is not None:
                    records.append({"cell": cell, "arc": "leakage", "point": None,
                                    "figure": f"leakage when {key[0]} related_pg_pin {key[1]}", "lib": val,
                                    "sim": sim, "rel_error": resim.rel_error(sim, val), "limit": [rel, ab],
                                    "pass": ok})
    return faults + level_shifter_faults(lib_path, sims["vddl"], cells=[cell])
