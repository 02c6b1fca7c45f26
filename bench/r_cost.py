"""Measurement: what leaving resistance out of the extraction costs, on FA_X1 (and LS_DIODE_X1).

    PYTHONPATH=src .venv/bin/python bench/r_cost.py          # FA_X1, about 2.5 min on two cores
    PYTHONPATH=src .venv/bin/python bench/r_cost.py --ls     # and LS_DIODE_X1, about 5 min more

The library's figures come from C-only netlists. This script takes one extraction engine that can
write both kinds, klayout-pex (`.venv-kpex/bin/kpex`, or $KPEX) with its 2.5D engine, and extracts
the same GDS twice: `--mode CC` (capacitances only, every coupling) and `--mode RC` (each net split
into a resistor network, the couplings attached to its pieces). Same engine, same capacitance model:
the difference between the two is the effect of R. What it runs:

  1. kpex CC and kpex RC of FA_X1 (the row cell with the longest wires; with --ls also LS_DIODE_X1),
     from the build's build/pex/<cell>/<cell>.magic.gds (copied first), one thread each, two at a
     time. kpex writes names with '$' (`\\$12`, `A.$3.Metal1`, `X$1`) that ngspice cannot read:
     every `\\$` / `$` becomes `kn_` (checked to be one-to-one, nothing of it left). Every
     capacitance is summed per net (a piece `A.kn_3.Metal1` counts to net A) in both netlists and the
     largest per-net difference printed (named nets by name, internal nets by rank: kpex numbers
     them differently from run to run), so a difference in capacitance would show; capacitors
     between two pieces of one net (RC only: the VSS rail's pieces to the substrate node, which kpex
     names VSS) are printed apart.
  2. FA_X1 on both netlists with the characterisation bench itself (itera_guard.char.nldm._run_slew:
     one ngspice run per arc at one input transition, every load of nldm.LOADS, the same PWL ramps,
     settle windows, refinement and measurement as the Liberty): arcs A->S, CI->S, A->CO, CI->CO,
     each in its first sensitising state (counting order of the other inputs), tt, input transition
     0.08 ns, loads 0.002 and 0.03 pF; cell_rise, cell_fall, rise_transition, fall_transition.
  3. With --ls: LS_DIODE_X1 on both netlists with the conversion bench (itera_guard.shifters.sweep.
     point, i.e. shifters.bench.convert: tt, VddL 300 mV, VddH 1.2 V, 27 C, the extracted INV_X1 of
     build/pex/INV_X1 as load): tplh, tphl (last periodic cycle) and the shifter's energy per
     transition. Its RC transient alone takes about 5 min, so it is not run by default.

Prints one table (CC value, RC value, (RC - CC) / CC in %) and the largest difference; writes every
netlist, run folder and build/r_cost/r_cost.json under build/r_cost/ only. A measurement, not a test:
nothing is judged against a limit. At most two processes (kpex or ngspice) run at once.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
os.environ["OMP_NUM_THREADS"] = "1"

from itera_guard.char import nldm, spice  # noqa: E402
from itera_guard.char.logic import load_cell  # noqa: E402

OUT = ROOT / "build" / "r_cost"
KPEX = os.environ.get("KPEX") or str(ROOT / ".venv-kpex" / "bin" / "kpex")
JOBS = 2
MODES = ("CC", "RC")
FA = "FA_X1"
LS = "LS_DIODE_X1"
PAIRS = (("A", "S"), ("CI", "S"), ("A", "CO"), ("CI", "CO"))
SLEW = 0.08                      # ns, input transition
LOADS = (0.002, 0.03)            # pF
FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
LS_MV = 300
GDS_WAIT_S = 300                 # a running build may rewrite build/pex/<cell>/ for a moment


def _index(values, x) -> int:
    """Index of the table value nearest to x."""
    return min(range(len(values)), key=lambda k: abs(values[k] - x))


# ---------------------------------------------------------------- extraction

def _copy_gds(cell: str, dst: Path) -> Path:
    src = ROOT / "build" / "pex" / cell / f"{cell}.magic.gds"
    t0 = time.monotonic()
    while not src.is_file():
        if time.monotonic() - t0 > GDS_WAIT_S:
            raise SystemExit(f"{src}: not found (run `make lib` first)")
        time.sleep(5)
    dst.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(src, dst)
    return dst


_NAME = re.compile(r"\\?\$")


def clean(text: str) -> str:
    """kpex SPICE -> ngspice names: every `\\$` and `$` becomes `kn_`; the mapping must be one-to-one."""
    if "kn_" in text:
        raise SystemExit("kpex output already holds 'kn_': the renaming would not be one-to-one")
    out = []
    for ln in text.splitlines():
        if ln.startswith("*"):
            out.append(ln)
            continue
        out.append(_NAME.sub("kn_", ln))
    res = "\n".join(out) + "\n"
    before = {t.replace("\\$", "$") for ln in text.splitlines() if not ln.startswith("*") for t in ln.split()}
    after = {t for ln in res.splitlines() if not ln.startswith("*") for t in ln.split()}
    if len(before) != len(after) or "$" in "".join(after) or "\\" in "".join(after):
        raise SystemExit("renaming kpex names was not one-to-one")
    return res


def extract(cell: str, mode: str) -> dict:
    """kpex 2.5D in `mode` (CC or RC) on the copied GDS -> build/r_cost/<cell>/<mode>/<cell>.spice."""
    d = OUT / cell / mode
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    gds = OUT / cell / f"{cell}.gds"
    cmd = [KPEX, "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--schematic",
           str(ROOT / "cells" / cell / f"{cell}.cdl"), "--cell", cell, "--2.5D", "--mode", mode,
           "--threads", "1", "--out-dir", str(d / "out"), "--cache-lvs", "False"]
    t0 = time.monotonic()
    p = subprocess.run(cmd, cwd=d, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                       env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=900)
    (d / "kpex.out").write_text(" ".join(cmd) + f"\n# exit {p.returncode}\n" + p.stdout + p.stderr)
    found = sorted((d / "out").glob(f"*__{cell}/{cell}_k25d_pex_netlist.spice"))
    if p.returncode != 0 or len(found) != 1:   # kpex's own exit code is not trusted alone
        raise SystemExit(f"kpex {mode} of {cell}: exit {p.returncode}, {len(found)} netlists (see {d}/kpex.out)")
    path = d / f"{cell}.spice"
    path.write_text(f"* kpex 2.5D --mode {mode} of {gds.name}, '$' names renamed (bench/r_cost.py)\n"
                    + clean(found[0].read_text()))
    return dict(cell=cell, mode=mode, path=path, seconds=time.monotonic() - t0, **census(path))


_SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6, "": 1.0}


def _value(tok: str) -> float:
    """A SPICE number with an optional scale suffix (0.0028f, 1.2e-16)."""
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[afpnum]?)[a-z]*", tok.lower())
    if not m:
        raise SystemExit(f"cannot read value {tok}")
    return float(m.group(1)) * _SCALE[m.group(2)]


def census(path: Path) -> dict:
    """Resistor and capacitor counts, and the capacitance per net (fF; a piece `NET.kn_3.Metal1` or
    `NET.P0.nSD` counts to NET; a coupling counts to both of its nets, VSS included). A capacitor
    between two pieces of one net (in RC: the VSS rail's pieces to the substrate node, which kpex
    names VSS) is summed apart in `c_self`: in CC it joins a node to itself and is not written."""
    n_r, n_c, per_net, self_c = 0, 0, {}, {}
    for ln in spice._logical_lines(path.read_text()):
        tok = ln.split()
        if not tok or tok[0][0] not in "RrCc" or len(tok) < 4:
            continue
        if tok[0][0] in "Rr":
            n_r += 1
            continue
        n_c += 1
        c = _value(tok[3]) * 1e15
        nets = {t.split(".")[0] for t in tok[1:3]}
        into = self_c if len(nets) == 1 else per_net
        for net in nets:
            into[net] = into.get(net, 0.0) + c
    return dict(resistors=n_r, capacitors=n_c, c_net=per_net, c_self=self_c)


def _internal(c_net: dict) -> list:
    return sorted((v for n, v in c_net.items() if n.startswith("kn_")), reverse=True)


def c_diffs(cc: dict, rc: dict) -> dict:
    """Per-net capacitance RC - CC (fF). Named nets (pins, supplies) by name; internal nets by rank of
    their capacitance (largest with largest): kpex numbers internal nets differently from run to run
    (seen on LS_DIODE_X1: the same values under permuted `$N`)."""
    res = {n: rc.get(n, 0.0) - cc.get(n, 0.0) for n in set(cc) | set(rc) if not n.startswith("kn_")}
    a, b = _internal(cc), _internal(rc)
    if len(a) != len(b):
        raise SystemExit(f"kpex CC has {len(a)} internal nets, RC {len(b)}")
    res.update({f"internal #{k + 1}": y - x for k, (x, y) in enumerate(zip(a, b))})
    return res


# ---------------------------------------------------------------- simulation

def fa_arcs(spec):
    res = []
    for pin, out in PAIRS:
        arcs = [a for a in spec.arcs() if a.pin == pin and a.out == out]
        res.append(arcs[0])   # first sensitising state in counting order
    return res


def fa_run(args) -> dict:
    """One arc on one netlist at SLEW through the characterisation bench (every load of nldm.LOADS
    in one ngspice run); returns {(figure, load): ns} for LOADS."""
    mode, net, spec, arc = args
    i = _index(nldm.SLEWS, SLEW)
    res = nldm._run_slew((net, spec, arc, i, "tt", OUT / FA / mode / "sim"))
    vals = {}
    for _i, j, m in res:
        load = nldm.LOADS[j]
        if load not in [nldm.LOADS[_index(nldm.LOADS, x)] for x in LOADS]:
            continue
        for edge in ("in_rise", "in_fall"):
            e = m[edge]
            observed = "positive_unate" if e["out_rising"] == (edge == "in_rise") else "negative_unate"
            if observed != arc.sense:
                raise SystemExit(f"{net.path}: {arc.pin}->{arc.out} {arc.side} is {observed}, "
                                 f"expected {arc.sense}")
            r = "rise" if e["out_rising"] else "fall"
            vals[(f"cell_{r}", load)] = e["delay"]
            vals[(f"{r}_transition", load)] = e["trans"]
    return vals


def ls_run(args) -> dict:
    from itera_guard.shifters import bench, sweep
    mode, net = args
    row = sweep.point(net, "tt", LS_MV, OUT / LS / mode / "sim", load=bench.load_netlist())
    if not row["works"]:
        raise SystemExit(f"{net.path}: LS_DIODE_X1 does not convert at {LS_MV} mV: {row['faults']}")
    return row


# ---------------------------------------------------------------- main

def _pct(cc: float, rc: float) -> float:
    return (rc - cc) / cc * 100.0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--ls", action="store_true", help="add LS_DIODE_X1 (about 5 min more)")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    cells = [FA] + ([LS] if a.ls else [])
    for cell in cells:
        _copy_gds(cell, OUT / cell / f"{cell}.gds")
    with ThreadPoolExecutor(JOBS) as ex:
        ext = list(ex.map(lambda cm: extract(*cm), [(c, m) for c in cells for m in MODES]))
    ext = {(e["cell"], e["mode"]): e for e in ext}
    t_ext = time.monotonic() - t0

    print(f"kpex 2.5D extraction ({t_ext:.0f} s), CC / RC: resistors, capacitors, C between nets, "
          f"largest per-net C difference RC - CC")
    summary = {}
    for cell in cells:
        cc, rc = ext[(cell, "CC")], ext[(cell, "RC")]
        diffs = c_diffs(cc["c_net"], rc["c_net"])
        worst = max(diffs, key=lambda n: abs(diffs[n]))
        cc_of = dict(cc["c_net"], **{f"internal #{k + 1}": v for k, v in enumerate(_internal(cc["c_net"]))})
        tot = {m: sum(e["c_net"].values()) / 2 for m, e in (("CC", cc), ("RC", rc))}  # each C counted twice
        selfc = {m: {n: round(v, 4) for n, v in e["c_self"].items()} for m, e in (("CC", cc), ("RC", rc))}
        summary[cell] = dict(resistors={m: ext[(cell, m)]["resistors"] for m in MODES},
                             capacitors={m: ext[(cell, m)]["capacitors"] for m in MODES},
                             total_c_ff=tot, c_within_one_net_ff=selfc, worst_net=worst,
                             worst_net_diff_ff=diffs[worst], worst_net_cc_ff=cc_of.get(worst, 0.0))
        print(f"  {cell}: R {cc['resistors']} / {rc['resistors']}, C {cc['capacitors']} / {rc['capacitors']}, "
              f"between nets {tot['CC']:.3f} / {tot['RC']:.3f} fF, largest per-net difference "
              f"{diffs[worst]:+.4f} fF on {worst} ({cc_of.get(worst, 0.0):.3f} fF in CC); "
              f"within one net (not between nets) "
              f"{' / '.join(', '.join(f'{n} {v:.3f}' for n, v in selfc[m].items()) or 'none' for m in MODES)} fF")

    spec = load_cell(FA)
    arcs = fa_arcs(spec)
    nets = {}
    for m in MODES:
        nets[m] = spice.read_subckt(ext[(FA, m)]["path"], FA)
        nets[m].require([*spec.inputs, *spec.outputs, "VDD", "VSS"])
    tasks = [(m, nets[m], spec, arc) for arc in arcs for m in MODES]
    t1 = time.monotonic()
    with ThreadPoolExecutor(JOBS) as ex:
        got = list(ex.map(fa_run, tasks))
    t_fa = time.monotonic() - t1
    res = {(t[0], t[3].pin, t[3].out): g for t, g in zip(tasks, got)}

    rows = []   # (label, unit, cc, rc)
    slew = nldm.SLEWS[_index(nldm.SLEWS, SLEW)]
    for arc in arcs:
        st = ",".join(f"{k}={v}" for k, v in arc.side.items())
        for load in (nldm.LOADS[_index(nldm.LOADS, x)] for x in LOADS):
            for f in FIGURES:
                cc, rc = res[("CC", arc.pin, arc.out)][(f, load)], res[("RC", arc.pin, arc.out)][(f, load)]
                rows.append((f"{FA} {arc.pin}->{arc.out} ({st}) {load:g} pF {f}", "ps", cc * 1e3, rc * 1e3))

    t_ls = 0.0
    if a.ls:
        t2 = time.monotonic()
        with ThreadPoolExecutor(JOBS) as ex:
            ls = dict(zip(MODES, ex.map(ls_run, [(m, spice.read_subckt(ext[(LS, m)]["path"], LS))
                                               for m in MODES])))
        t_ls = time.monotonic() - t2
        for key, unit, label in (("tplh_ns", "ns", "tplh"), ("tphl_ns", "ns", "tphl"),
                                 ("e_ls_fj", "fJ", "energy per transition (shifter)")):
            rows.append((f"{LS} tt {LS_MV} mV {label}", unit, ls["CC"][key], ls["RC"][key]))

    print(f"\n{FA}: tt, input transition {slew} ns (nldm bench)"
          + (f"; {LS}: tt, VddH 1.2 V, 27 C, 1 MHz (conversion bench)" if a.ls else ""))
    w = max(len(r[0]) for r in rows)
    print(f"{'figure':<{w}}  {'unit':>4}  {'kpex CC':>10}  {'kpex RC':>10}  {'RC-CC %':>8}")
    for label, unit, cc, rc in rows:
        print(f"{label:<{w}}  {unit:>4}  {cc:10.3f}  {rc:10.3f}  {_pct(cc, rc):+8.2f}")
    big = max(rows, key=lambda r: abs(_pct(r[2], r[3])))
    total = time.monotonic() - t0
    print(f"\nlargest difference: {_pct(big[2], big[3]):+.2f} % ({big[0]})")
    print(f"run time {total:.0f} s (extraction {t_ext:.0f} s, {FA} simulation {t_fa:.0f} s"
          + (f", {LS} simulation {t_ls:.0f} s" if a.ls else "") + f"; {JOBS} processes at a time)")
    (OUT / "r_cost.json").write_text(json.dumps(dict(
        slew_ns=slew, extraction=summary,
        rows=[dict(figure=r[0], unit=r[1], cc=r[2], rc=r[3], diff_pct=_pct(r[2], r[3])) for r in rows],
        largest=dict(figure=big[0], diff_pct=_pct(big[2], big[3])), seconds=round(total, 1)), indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
