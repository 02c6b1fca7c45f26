"""Proof that no cell of ours is a kit standard cell: KLayout XOR of Activ, GatPoly and
Metal1 (drawing) between each of our cells and every kit cell, both aligned at the
lower-left corner of prBoundary, the kit cell taken as drawn (N) and mirrored (FN).
A cell whose three layers all XOR to nothing against some kit cell is a copy.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import read_gds
from ..kit import kit_root

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
PRB = (189, 4)
KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


class NoKitCopyError(ValueError):
    """Bad input: unreadable library or a cell without prBoundary."""


@dataclass
class CopyVerdict:
    copies: list[tuple[str, str, str]] = field(default_factory=list)   # (ours, kit, orient)
    closest: dict[str, tuple[str, str, float]] = field(default_factory=dict)  # ours -> (kit, orient, xor um2)
    compared: int = 0

    @property
    def ok(self) -> bool:
        return not self.copies


def _cell_regions(ly: db.Layout, c: db.Cell, src: str, mirror: bool) -> dict[str, db.Region]:
    prb = db.Region(c.begin_shapes_rec(ly.layer(*PRB))).bbox()
    if prb.empty():
        raise NoKitCopyError(f"{src}: cell '{c.name}' has no prBoundary {PRB[0]}/{PRB[1]}")
    if mirror:  # FN: mirror about the cell's vertical axis, keep lower-left at the origin
        t = db.Trans(db.Trans.M90, db.Vector(prb.right, -prb.bottom))
    else:
        t = db.Trans(db.Vector(-prb.left, -prb.bottom))
    regs = {}
    for name, (ln, dt) in LAYERS.items():
        li = ly.find_layer(ln, dt)
        r = db.Region() if li is None else db.Region(c.begin_shapes_rec(li))
        regs[name] = r.merged().transformed(t)
    return regs


def _read(gds) -> db.Layout:
    return read_gds(gds, NoKitCopyError, "library GDS")


def check_no_kit_copy(our_gds, cells: list[str] | None = None, kit_gds=None) -> CopyVerdict:
    """Compare `cells` (default: every top cell) of `our_gds` with every cell of the kit library."""
    kit_gds = Path(kit_gds) if kit_gds else kit_root() / KIT_GDS
    ours, kit = _read(our_gds), _read(kit_gds)
    if abs(ours.dbu - kit.dbu) > 1e-12:
        raise NoKitCopyError(f"{our_gds}: database unit {ours.dbu} differs from the kit's {kit.dbu}")
    names = cells or [c.name for c in ours.top_cells()]
    kit_regs = []
    for kc in kit.each_cell():
        if db.Region(kc.begin_shapes_rec(kit.layer(*PRB))).is_empty():
            continue  # not a standard cell (no boundary)
        for orient, mirror in (("N", False), ("FN", True)):
            kit_regs.append((kc.name, orient, _cell_regions(kit, kc, str(kit_gds), mirror)))
    v = CopyVerdict()
    for name in names:
        c = ours.cell(name)
        if c is None:
            raise NoKitCopyError(f"{our_gds}: no cell '{name}'")
        mine = _cell_regions(ours, c, str(our_gds), False)
        best = None
        for kname, orient, kr in kit_regs:
            v.compared += 1
            xor = sum((mine[n] ^ kr[n]).area() for n in LAYERS) * ours.dbu * ours.dbu
            if best is None or xor < best[2]:
                best = (kname, orient, xor)
            if xor == 0 and any(not mine[n].is_empty() for n in LAYERS):
                v.copies.append((name, kname, orient))
        v.closest[name] = best
    return v
