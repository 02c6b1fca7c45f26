"""Gate: committed views against a fresh regeneration, figure by figure.

compare_libs: each number of a committed Liberty must lie within REL (1 %) of the regenerated one, or
within ABS_TIME (0.5 ps) for times (delays, transitions); indices, senses, functions, conditions (when,
sdf_cond) and the set of cells/pins/arcs must match; pin limits (max_capacitance, max_transition) are
compared as numbers. compare_ls_views: the same for the level-shifter Liberty files, plus their
level-shifter attributes, voltage_map, per-supply leakage and ig13_ls.v.

Shares with the generator: everything that made both files (netlists, benches, writers); it proves
only that the committed files are the ones the build makes now.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from itera_guard.views.liberty import LibertyError, read_liberty

from .resim import within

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
        if va is None or vb is None:
            if va is not vb:
                faults.append(f"{committed}: {what}: committed {va}, regenerated {vb} (one is missing)")
            return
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
        for group in ("pins", "outputs"):
            if ca[group].keys() != cb[group].keys():
                faults.append(f"{committed}: {cell} {group} {sorted(ca[group])}, regenerated {sorted(cb[group])}")
            for p in set(ca[group]) & set(cb[group]):
                for k in set(ca[group][p]) | set(cb[group][p]):
                    if k not in ca[group][p] or k not in cb[group][p]:
                        faults.append(f"{committed}: {cell} pin {p} {k} present in only one file")
                    else:
                        num(f"{cell} pin {p} {k}", ca[group][p][k], cb[group][p][k])
        for group in ("arcs", "cond_arcs"):
            if ca[group].keys() != cb[group].keys():
                faults.append(f"{committed}: {cell} {group} {sorted(ca[group])}, regenerated {sorted(cb[group])}")
            for key in sorted(set(ca[group]) & set(cb[group])):
                name = f"{cell} {key[0]}->{key[1]}" + (f" when {key[2]}" if len(key) > 2 else "")
                faults += _arc_faults(committed, name, ca[group][key], cb[group][key], num)
    return faults


def _arc_faults(committed: Path, arc: str, ra: dict, rb: dict, num) -> list[str]:
    faults = []
    for key, name in (("sense", "timing_sense"), ("sdf_cond", "sdf_cond")):
        if ra.get(key) != rb.get(key):
            faults.append(f"{committed}: {arc} {name} {ra.get(key)}, regenerated {rb.get(key)}")
    for t in sorted(set(ra) | set(rb)):
        if t in ("sense", "sdf_cond"):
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


def compare_ls_views(committed_dir: Path, fresh_dir: Path) -> list[str]:
    """Committed level-shifter views (lib/) against a regeneration (build/lib): every Liberty number
    within 1 % (0.5 ps for times; compare_libs), the level-shifter attributes,
    pg pins, voltage_map and per-supply leakage the same (leakage within 1 %), and ig13_ls.v equal to
    the regenerated text. A missing file is a fault naming the command that makes it."""
    from itera_guard.char.ls_library import VERILOG_FILE, view_files
    from itera_guard.views.liberty import voltage_map
    committed_dir, fresh_dir = Path(committed_dir), Path(fresh_dir)
    faults = []
    for name in view_files():
        a, b = committed_dir / name, fresh_dir / name
        if not b.is_file():
            faults.append(f"{b} missing: run `make lib` (its lslib stage)")
            continue
        if not a.is_file():
            faults.append(f"{a} missing: run `make views` (copies {b} into {committed_dir}) and commit")
            continue
        if name == VERILOG_FILE:
            if a.read_text() != b.read_text():
                faults.append(f"{a} differs from the regenerated {b}: run `make views` and commit")
            continue
        faults += compare_libs(a, b)
        try:
            ca, cb, va, vb = read_liberty(a), read_liberty(b), voltage_map(a), voltage_map(b)
        except LibertyError as e:
            faults.append(str(e))
            continue
        if va != vb:
            faults.append(f"{a}: voltage_map {va}, regenerated {vb}")
        for cell in sorted(set(ca) & set(cb)):
            for key in ("cell_attrs", "pin_attrs", "pg"):
                if ca[cell][key] != cb[cell][key]:
                    faults.append(f"{a}: {cell} {key} {ca[cell][key]}, regenerated {cb[cell][key]}")
            la, lb = ca[cell]["leakage_pg"], cb[cell]["leakage_pg"]
            if sorted(la, key=str) != sorted(lb, key=str):
                faults.append(f"{a}: {cell} leakage groups {sorted(la, key=str)}, regenerated {sorted(lb, key=str)}")
            for k in set(la) & set(lb):
                if not within(lb[k], la[k], REL, 1e-12):
                    faults.append(f"{a}: {cell} leakage when {k[0]} related_pg_pin {k[1]}: committed "
                                  f"{la[k]:.6g}, regenerated {lb[k]:.6g}")
    return faults
