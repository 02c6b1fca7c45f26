"""Gate: a committed Liberty against a fresh regeneration, figure by figure.

Each number must lie within REL (1 %) of the regenerated one, or within ABS_TIME (0.5 ps) for
times (delays, transitions); indices, senses, functions and the set of cells/pins/arcs must match.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from itera_guard.views.liberty import LibertyError, read_liberty

from .check import within

REL = 0.01
ABS_TIME = 0.0005      # ns
ABS_OTHER = 1e-12      # everything else: relative only (the tiny floor absorbs exact zeros)
TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def compare_libs(committed: Path, fresh: Path) -> list[str]:
    """Faults of `committed` measured against `fresh` (empty list: the committed file stands)."""
    try:
        a, b = read_liberty(committed), read_liberty(fresh)
    except LibertyError as e:
        return [str(e)]
    faults = []

    def num(what, va, vb, time=False):
        if not within(vb, va, REL, ABS_TIME if time else ABS_OTHER):
            faults.append(f"{committed}: {what}: committed {va:.6g}, regenerated {vb:.6g}")

    if sorted(a) != sorted(b):
        faults.append(f"{committed}: cells {sorted(a)}, regenerated {sorted(b)}")
    for cell in sorted(set(a) & set(b)):
        ca, cb = a[cell], b[cell]
        num(f"{cell} area", ca["area"], cb["area"])
        num(f"{cell} cell_leakage_power", ca["cell_leakage"], cb["cell_leakage"])
        for key in ("functions", "pg_pins"):
            if ca[key] != cb[key]:
                faults.append(f"{committed}: {cell} {key} {ca[key]}, regenerated {cb[key]}")
        if sorted(ca["leakage"]) != sorted(cb["leakage"]):
            faults.append(f"{committed}: {cell} leakage states differ")
        for w in set(ca["leakage"]) & set(cb["leakage"]):
            num(f"{cell} leakage when {w}", ca["leakage"][w], cb["leakage"][w])
        if ca["pins"].keys() != cb["pins"].keys():
            faults.append(f"{committed}: {cell} input pins {sorted(ca['pins'])}, regenerated {sorted(cb['pins'])}")
        for p in set(ca["pins"]) & set(cb["pins"]):
            for k in set(ca["pins"][p]) | set(cb["pins"][p]):
                if k not in ca["pins"][p] or k not in cb["pins"][p]:
                    faults.append(f"{committed}: {cell} pin {p} {k} present in only one file")
                else:
                    num(f"{cell} pin {p} {k}", ca["pins"][p][k], cb["pins"][p][k])
        if ca["arcs"].keys() != cb["arcs"].keys():
            faults.append(f"{committed}: {cell} arcs {sorted(ca['arcs'])}, regenerated {sorted(cb['arcs'])}")
        for key in set(ca["arcs"]) & set(cb["arcs"]):
            ra, rb = ca["arcs"][key], cb["arcs"][key]
            arc = f"{cell} {key[0]}->{key[1]}"
            if ra.get("sense") != rb.get("sense"):
                faults.append(f"{committed}: {arc} timing_sense {ra.get('sense')}, regenerated {rb.get('sense')}")
            for t in sorted(set(ra) | set(rb)):
                if t == "sense":
                    continue
                if t not in ra or t not in rb:
                    faults.append(f"{committed}: {arc} {t} present in only one file")
                    continue
                ta, tb = ra[t], rb[t]
                if any(ta[i].shape != tb[i].shape or not np.allclose(ta[i], tb[i], rtol=1e-9, atol=0)
                       for i in ("index_1", "index_2")):
                    faults.append(f"{committed}: {arc} {t} indices differ")
                    continue
                if ta["values"].shape != tb["values"].shape:
                    faults.append(f"{committed}: {arc} {t} table shape {ta['values'].shape}, "
                                  f"regenerated {tb['values'].shape}")
                    continue
                for (i, j), va in np.ndenumerate(ta["values"]):
                    num(f"{arc} {t}[{i},{j}]", float(va), float(tb["values"][i, j]), t in TIME_TABLES)
    return faults
