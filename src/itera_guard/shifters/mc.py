"""Monte Carlo on-current spread of the shifter's input NMOS against the lognormal formula.

"An Ultra-Low Voltage and Low-Energy Level Shifter in 28 nm UTBB-FDSOI" (Sec. IV, Discussion) explains the delay variability at low VddL by
sigma_Ion/mu_Ion = (exp((sigmaVth/(n Vt))^2) - 1)^0.5. This module checks that formula on the kit's
mismatch models for the devices of cells/LS_DIODE_X1/LS_DIODE_X1.cdl (sizes parsed from the CDL):

- M1 (also M2, same size): the VddL-driven pull-down whose sub-threshold current sets the floor
  (the paper's input device). Its drain sits near VddH (1.2 V, the tt supply) when a transition
  starts, so Vds = VddH.
- M11: the VddL input inverter NMOS (gate on pin A), 0.15/0.3 um, whose smaller area gives ~5x
  the Vth spread. Its drain swings in the VddL domain, so Vds = VddL (= Vgs at each point).

Bench: one ngspice process, the kit subckt sg13_lv_nmos (d g s b, source and bulk at 0) from
section mos_tt_mismatch alone (it sets the tt parameters itself and includes the mismatch models;
mos_tt in addition would define the subckt twice), mm_ok=1 (agauss on delvto, factuo, w, l per
instance), 27 C (the paper's sweep temperature; also the kit's TNOM). One instance of M1 at
Vds = VddH and one of M11 per Vds = VddL, all on one gate source. A .control loop does
`setseed SEED` once, then `mc_source` (new draws) and a DC sweep of Vgs 0..0.7 V in 5 mV steps
for each of the N samples; the same seed gives the same numbers, the samples differ (checked).

Per device and VddL = Vgs in 0.1, 0.2, 0.3 V, over the batch of N samples:
- simulated = std(Ion)/mean(Ion), Ion = Id at Vgs = VddL (sample std, ddof=1);
- sigmaVth = std of the per-sample constant-current Vth: the Vgs where Id = ICRIT * W/L
  (ICRIT = 100 nA per square, log-interpolated on the sweep; M1 ~0.19 V, M11 ~0.27 V, the edge of
  weak inversion; the mismatch is a near-parallel shift, a tenth of ICRIT gives the same sigmaVth);
- n = (1/Vt) dVgs/d(ln Id): least-squares slope of the batch mean of ln Id over Vgs +- 20 mV
  around the point. n is local: it grows with Vgs (M1 at 0.3 V is in moderate inversion, n ~2.3),
  so a single subthreshold n would not do;
- predicted = sqrt(exp((sigmaVth/(n Vt))^2) - 1), Vt = kT/q at 27 C;
- difference = (predicted - simulated) / simulated; `judge` fails a point beyond TOL (20 %).
Seed to seed (N = 200) M1's differences move by ~1 %, M11's by ~+-10 % (at sigmaVth/(n Vt) ~0.6 the
sample std of a lognormal is tail-heavy). At N = 1000 M11 at 300 mV still reads +7 % (100/200 mV:
-3..+6 %), most likely as n grows with Vgs: the fast samples' current rises less than exponentially.
"""
from __future__ import annotations

import json
import math
import time
from pathlib import Path

import numpy as np

from itera_guard import ROOT
from itera_guard.char import spice
from itera_guard.char.spice import SpiceError

CELL = "LS_DIODE_X1"
SECTION = "mos_tt_mismatch"
SEED = 7                 # fixed seed of the stated batch (setseed)
N_SAMPLES = 500          # stated batch size
N_MIN = 100              # smaller batches are refused
TEMP_C = 27.0
VT = 1.380649e-23 * (TEMP_C + 273.15) / 1.602176634e-19   # kT/q, V
VDDH = spice.CORNERS["tt"][1]                               # 1.2 V, M1's drain at a transition start
VGS_POINTS = (0.1, 0.2, 0.3)                                # VddL, V
SWEEP = (0.0, 0.7, 0.005)                                   # Vgs start, stop, step (V)
ICRIT = 100e-9           # A per square: constant-current Vth at Id = ICRIT * W/L
FIT_HALF = 0.02          # V: half window of the local slope fit
TOL = 0.20               # largest |difference| the judge accepts
DEVICES = {"M1": "VddH", "M11": "VddL"}                     # device -> what its drain sits at
_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class McError(ValueError):
    """Unusable input for the Monte Carlo check; the message names the file or value at fault."""


def _num(text: str, where: str) -> float:
    t = text.lower()
    for suf in sorted(_SI, key=len, reverse=True):
        if t.endswith(suf):
            try:
                return float(t[: -len(suf)]) * _SI[suf]
            except ValueError:
                break
    try:
        return float(t)
    except ValueError:
        raise McError(f"{where}: not a number: {text}") from None


def device_sizes(cdl: Path, out: Path) -> dict[str, dict]:
    """Instance parameters of DEVICES, read from the cell's CDL (via its ngspice form `out`)."""
    sp = spice.cdl_to_spice(cdl, out)
    found = {}
    for ln in sp.read_text().splitlines():
        tok = ln.split()
        name = tok[0][2:].upper() if tok and tok[0].upper().startswith("XM") else None
        if name in DEVICES:
            if tok[5] != "sg13_lv_nmos" or tok[3].upper() != "VSS" or tok[4].upper() != "VSS":
                raise McError(f"{cdl}: {name} must be sg13_lv_nmos with source and bulk on VSS: {ln}")
            p = dict(t.split("=", 1) for t in tok[6:])
            if not {"w", "l"} <= p.keys():
                raise McError(f"{cdl}: {name} has no w= or l=: {ln}")
            w, l = _num(p["w"], f"{cdl}: {name} w"), _num(p["l"], f"{cdl}: {name} l")
            mult = _num(p.get("m", "1"), f"{cdl}: {name} m")
            ng = int(_num(p.get("ng", "1"), f"{cdl}: {name} ng"))
            found[name] = {"params": " ".join(tok[6:]), "w": w, "l": l, "ng": ng,
                           "m": mult, "w_over_l": w * mult / l, "gate": tok[2]}
    missing = [d for d in DEVICES if d not in found]
    if missing:
        raise McError(f"{cdl}: no device {', '.join(missing)} (expected the shifter's input NMOS)")
    return found


def _benches() -> list[tuple[str, str, float, tuple[float, ...]]]:
    """(device, instance, Vds, Vgs points read from this instance)."""
    out = []
    for dev, drain in DEVICES.items():
        if drain == "VddH":
            out.append((dev, f"{dev.lower()}_h", VDDH, VGS_POINTS))
        else:
            out += [(dev, f"{dev.lower()}_{v * 1000:.0f}", v, (v,)) for v in VGS_POINTS]
    return out


def simulate(run_dir: Path, sizes: dict, seed: int, n: int) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Run the batch; return the Vgs grid and, per instance, Id as an (n, points) array."""
    benches = _benches()
    lines = [f"* Monte Carlo Ion spread, {SECTION}, seed {seed}, N {n}", spice.model_line(SECTION),
             f".temp {TEMP_C}", "VG g 0 0"]
    for dev, inst, vds, _ in benches:
        lines += [f"VD{inst} d{inst} 0 {vds}", f"X{inst} d{inst} g 0 0 sg13_lv_nmos {sizes[dev]['params']} mm_ok=1"]
    start, stop, step = SWEEP
    lines += [".control", "set wr_singlescale", "set wr_vecnames=false", "set appendwrite",
              f"setseed {seed}", "let k = 0", f"while k < {n}", "  mc_source",
              f"  dc VG {start} {stop} {step}",
              "  wrdata ids.txt " + " ".join(f"i(vd{inst})" for _, inst, _, _ in benches),
              "  destroy all", "  let k = k + 1", "end", "quit", ".endc", ".end", ""]
    run_dir = Path(run_dir)
    (run_dir / "ids.txt").unlink(missing_ok=True)   # appendwrite: start from nothing
    spice.run("\n".join(lines), run_dir, "mc")
    data = np.loadtxt(run_dir / "ids.txt", ndmin=2)
    pts = int(round((stop - start) / step)) + 1
    if data.shape != (n * pts, 1 + len(benches)):
        raise SpiceError(f"{run_dir / 'ids.txt'}: expected {n * pts} rows of {1 + len(benches)} columns, "
                         f"got {data.shape}")
    return data[:pts, 0], {inst: -data[:, 1 + k].reshape(n, pts) for k, (_, inst, _, _) in enumerate(benches)}


def predict(sigma_vth: float, n: float, vt: float = VT) -> float:
    """sigma/mu of Ion by the lognormal formula."""
    return math.sqrt(math.expm1((sigma_vth / (n * vt)) ** 2))


def _point(vgs: np.ndarray, ids: np.ndarray, v: float, w_over_l: float, where: str) -> dict:
    if np.any(ids <= 0):
        raise SpiceError(f"{where}: non-positive drain current in the Vgs sweep (Vgs point {v} V)")
    ln = np.log(ids)
    target = math.log(ICRIT * w_over_l)
    if not (ln[:, 0] < target).all() or not (ln[:, -1] > target).all():
        raise SpiceError(f"{where}: Vth criterion {ICRIT * w_over_l:.3g} A lies outside the Vgs sweep {SWEEP[:2]}")
    vth = np.array([np.interp(target, row, vgs) for row in ln])
    k = int(np.argmin(abs(vgs - v)))
    if vth.std() < 1e-6 or np.ptp(ln[:, k]) < 1e-6:   # below 1 uV / 1 ppm: no mismatch drawn
        raise SpiceError(f"{where}: the Monte Carlo samples are identical: mismatch (mm_ok) or seeding did not take")
    win = abs(vgs - v) <= FIT_HALF + 1e-9
    slope = np.polyfit(vgs[win], ln.mean(axis=0)[win], 1)[0]
    ion = ids[:, k]
    sigma_vth, n_fit = float(vth.std(ddof=1)), float(1 / (slope * VT))
    pred, sim = predict(sigma_vth, n_fit), float(ion.std(ddof=1) / ion.mean())
    return {"vgs_v": float(vgs[k]), "vth_mean_v": float(vth.mean()), "sigma_vth_v": sigma_vth, "n": n_fit,
            "ion_mean_a": float(ion.mean()), "predicted": pred, "simulated": sim, "difference": (pred - sim) / sim}


def analyse(run_dir: Path, cells_dir: Path = ROOT / "cells", seed: int = SEED, n: int = N_SAMPLES) -> dict:
    """Simulate the batch in run_dir and return the JSON-ready result (no file outside run_dir)."""
    if int(n) != n or n < N_MIN:
        raise McError(f"Monte Carlo batch N={n}: at least {N_MIN} samples are required")
    cdl = Path(cells_dir) / CELL / f"{CELL}.cdl"
    sizes = device_sizes(cdl, Path(run_dir) / f"{CELL}.spice")
    vgs, ids = simulate(run_dir, sizes, seed, n)
    devices = {}
    for dev, inst, vds, points in _benches():
        d = devices.setdefault(dev, {**{k: sizes[dev][k] for k in ("w", "l", "ng", "m", "gate")},
                                     "drain": DEVICES[dev], "points": []})
        d["points"] += [{"vds_v": vds, **_point(vgs, ids[inst], v, sizes[dev]["w_over_l"],
                                                            f"{Path(run_dir) / 'ids.txt'} ({inst})")} for v in points]
    return {"cdl": str(cdl), "section": SECTION, "seed": seed, "n_samples": n, "temp_c": TEMP_C, "vt_v": VT,
            "vth_method": f"constant current Id = {ICRIT:g} A * W/L", "n_fit": f"local, mean ln Id, Vgs +- {FIT_HALF} V",
            "tol": TOL, "devices": devices}


def run(build_dir: Path, cells_dir: Path = ROOT / "cells", seed: int = SEED,
        n: int = N_SAMPLES) -> dict:
    """Build stage: simulate under build_dir/shifters/mc_run, write build_dir/shifters/mc.json."""
    t0 = time.monotonic()
    out = Path(build_dir) / "shifters"
    res = analyse(out / "mc_run", cells_dir, seed, n)
    res["seconds"] = round(time.monotonic() - t0, 2)
    (out / "mc.json").write_text(json.dumps(res, indent=1) + "\n")
    print(f"shifters/mc: N={n} seed={seed}: {res['seconds']:.1f} s")
    return res


def _number(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def judge(result: dict, tol: float = TOL) -> list[str]:
    """Faults (empty = pass): batch below N_MIN; a device or a (Vds, Vgs) point of the benches
    (_benches) missing, or a figure of a point missing or not a positive number; a point whose
    predicted sigma/mu (recomputed here from its sigmaVth and n) differs from the simulated one by
    more than tol (relative). An empty or partial result is a fault, never a pass."""
    faults = []
    ns = result.get("n_samples")
    if not _number(ns) or ns < N_MIN:
        faults.append(f"batch N={ns} is below {N_MIN}" if _number(ns) else f"batch size missing ({ns!r})")
    vt = result.get("vt_v")
    if not _number(vt) or vt <= 0:
        faults.append(f"vt_v missing or not positive ({vt!r})")
        vt = VT
    devices = result.get("devices")
    if not isinstance(devices, dict):
        return faults + [f"no devices in the result ({devices!r})"]
    for dev, inst, vds, points in _benches():
        pts = devices.get(dev, {}).get("points") if isinstance(devices.get(dev), dict) else None
        for v in points:
            got = [p for p in pts or () if isinstance(p, dict) and p.get("vds_v") == vds
                   and _number(p.get("vgs_v")) and abs(p["vgs_v"] - v) < 1e-9]
            if len(got) != 1:
                faults.append(f"{dev} at Vds={vds:g} V, Vgs={v * 1e3:.0f} mV: {len(got)} points in the result, "
                              f"expected 1")
    for dev, d in devices.items():
        for p in (d.get("points") or []) if isinstance(d, dict) else []:
            bad = [k for k in ("sigma_vth_v", "n", "simulated", "vgs_v") if not _number(p.get(k)) or p[k] <= 0]
            if bad:
                faults.append(f"{dev} point {p.get('vgs_v')!r}: {', '.join(bad)} missing or not a positive number")
                continue
            pred = predict(p["sigma_vth_v"], p["n"], vt)
            diff = (pred - p["simulated"]) / p["simulated"]
            if not abs(diff) <= tol:
                faults.append(f"{dev} at Vgs={p['vgs_v'] * 1e3:.0f} mV: predicted sigma/mu {pred:.4f} "
                              f"(n={p['n']:.3f}) vs simulated {p['simulated']:.4f}: "
                              f"{diff:+.1%} beyond +-{tol:.0%}")
    return faults


def report_lines(result: dict) -> list[str]:
    """A short Markdown table of the result, for reports/ls_diode.md."""
    out = [f"Monte Carlo Ion spread ({result['section']}, N = {result['n_samples']}, seed {result['seed']}, "
           f"{result['temp_c']:g} C, Vt = {result['vt_v'] * 1e3:.2f} mV; Vth: {result['vth_method']}; "
           f"n: {result['n_fit']}; limit {result['tol']:.0%}).", "",
           "| device | W/L (um) | Vds (V) | Vgs = VddL (mV) | sigmaVth (mV) | n | predicted sigma/mu "
           "| simulated sigma/mu | difference |", "|---|---|---|---|---|---|---|---|---|"]
    for dev, d in result["devices"].items():
        for p in d["points"]:
            out.append(f"| {dev} | {d['w'] * 1e6:g}/{d['l'] * 1e6:g} ng={d['ng']} | {p['vds_v']:g} "
                       f"| {p['vgs_v'] * 1e3:.0f} | {p['sigma_vth_v'] * 1e3:.2f} | {p['n']:.3f} "
                       f"| {p['predicted']:.4f} | {p['simulated']:.4f} | {p['difference']:+.1%} |")
    return out
