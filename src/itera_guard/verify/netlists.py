"""Where the checks of this package take their netlists, and the limits that go with each.

The generators (char/nldm.py, char/ls_nldm.py, shifters/sweep.py) simulate the Magic extraction
build/pex/<cell>/<cell>.pex.spice (signoff.pex). The re-simulation checks (resim, ls_resim, ls_sweep)
simulate two netlists of the same GDS, each against its own limits:

  * "kpex": the klayout-pex extraction build/kpex/<cell>/<cell>.kpex.spice (signoff.kpex: 2.5D
    engine, capacitances with every coupling, no resistors), so a fault of the Magic extraction or
    of its reading cannot pass both sides unseen. The two engines' capacitance models differ (the
    extraction gate, tech/extraction.yaml), and so do the figures simulated on them: these runs are
    judged within `figures` of tech/extraction.yaml (spread_tol), each number with its reason there.
  * "magic": the generator's own netlist, judged within the checks' own tight limits (resim.TOL,
    ls_sweep.TOL): the bench, its stimulus, time step and measurement, and the Liberty writer are
    apart from the generator's, the extraction is shared (and gated on its own by signoff.netcmp
    and pex.coupling_faults).

Both extractions read the same GDS: a fault of the layout itself is shared.
"""
from __future__ import annotations

from pathlib import Path

import yaml

from itera_guard import ROOT
from itera_guard.char.spice import CellNetlist, SpiceError, read_subckt
from itera_guard.signoff.kpex import kpex_path

SOURCES = ("magic", "kpex")
SPEC = ROOT / "tech" / "extraction.yaml"
KINDS = ("delay", "transition", "power", "capacitance", "leakage", "ls_delay", "ls_transition", "ls_power",
         "sweep_delay", "sweep_energy", "sweep_static")


def netlist_path(build_dir: Path, cell: str, source: str) -> Path:
    if source == "kpex":
        return kpex_path(build_dir, cell)
    if source == "magic":
        return Path(build_dir) / "pex" / cell / f"{cell}.pex.spice"
    raise ValueError(f"unknown netlist source {source!r} (one of {SOURCES})")


def netlist(build_dir: Path, cell: str, source: str, pins=()) -> CellNetlist:
    """The `source` netlist of `cell` as ngspice reads it; every pin of `pins` must be a pin of its
    subckt. A missing file raises SpiceError naming it."""
    p = netlist_path(build_dir, cell, source)
    if not p.is_file():
        raise SpiceError(f"{p}: {source} netlist of {cell} missing (itera_guard.signoff writes it)")
    net = read_subckt(p, cell)
    if pins:
        net.require(pins)
    return net


def second_netlist(build_dir: Path, cell: str, pins=()) -> CellNetlist:
    """The klayout-pex netlist of `cell` (netlist(..., "kpex"))."""
    return netlist(build_dir, cell, "kpex", pins)


def spread_tol(path: Path = SPEC) -> dict:
    """{kind: (rel, abs) or None} of `figures` in tech/extraction.yaml: the limits of a figure
    simulated on the kpex netlist against the same figure from the Magic netlist; None where the kind
    says `judged: false` (reported, not judged). Each needs rel and abs (or judged: false) and a
    reason; a missing file, kind, number or reason raises ValueError naming the file."""
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text()) or {}
    except FileNotFoundError:
        raise ValueError(f"{path}: extraction spec not found") from None
    except yaml.YAMLError as e:
        raise ValueError(f"{path}: not valid YAML ({e})") from None
    fig = data.get("figures")
    if not isinstance(fig, dict):
        raise ValueError(f"{path}: no 'figures' mapping")
    out = {}
    for k in KINDS:
        e = fig.get(k)
        if not isinstance(e, dict) or not str(e.get("reason", "")).strip():
            raise ValueError(f"{path}: figures.{k} needs rel, abs and a reason")
        if e.get("judged", True) is False:
            out[k] = None
            continue
        try:
            out[k] = (float(e["rel"]), float(e["abs"]))
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: figures.{k}: rel and abs must be numbers") from None
    return out


def sweep_margin_mv(path: Path = SPEC) -> float:
    """sweep_margin_mv of tech/extraction.yaml (with its reason), ValueError naming the file if not."""
    path = Path(path)
    try:
        e = (yaml.safe_load(path.read_text()) or {}).get("sweep_margin_mv")
    except (FileNotFoundError, yaml.YAMLError) as ex:
        raise ValueError(f"{path}: unreadable ({ex})") from None
    if not isinstance(e, dict) or not str(e.get("reason", "")).strip():
        raise ValueError(f"{path}: sweep_margin_mv needs a value and a reason")
    try:
        return float(e["value"])
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"{path}: sweep_margin_mv.value must be a number") from None


def tolerances(source: str, group: str = "cells") -> dict | None:
    """The limits of resim.judge for runs on `source`: None (resim.TOL) for magic, spread_tol() for
    kpex; for the level shifters (group "ls") on kpex their own delay, transition and power kinds."""
    if source != "kpex":
        return None
    t = spread_tol()
    if group == "ls":
        t = dict(t, delay=t["ls_delay"], transition=t["ls_transition"], power=t["ls_power"])
    return t
