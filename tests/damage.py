"""Damage helpers for the tests (not part of the library): small, named mutations of copies of our
own layouts and netlists that each judge must catch.

Every function reads a GDS, changes one thing in cell `cell`, writes a new GDS and returns a
one-line description of what was changed (for test messages). Nothing here is committed
as GDS; the tests write the mutants under their run folders.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from itera_guard.template import load, um2dbu


class FaultError(RuntimeError):
    """The mutation could not be placed (the layout does not look as expected)."""


def _open(gds, cell: str) -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise FaultError(f"{gds}: no cell '{cell}'")
    return ly, c


def _li(ly: db.Layout, name: str) -> int:
    return ly.layer(*load().layer(name))


def _region(c: db.Cell, li: int) -> db.Region:
    return db.Region(c.begin_shapes_rec(li)).merged()


def _replace(c: db.Cell, li: int, region: db.Region) -> None:
    c.shapes(li).clear()
    c.shapes(li).insert(region)


def _pin_metal(ly, c, pin: str) -> tuple[db.Region, db.Point]:
    """Metal1 drawing polygon under the Metal1 label `pin`, and the label position."""
    m1 = _region(c, _li(ly, "Metal1"))
    for s in c.shapes(_li(ly, "Metal1_label")).each():
        if s.is_text() and s.text_string == pin:
            d = s.text_trans.disp
            pt = db.Point(d.x, d.y)
            probe = db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
            poly = m1.interacting(probe)
            if poly.is_empty():
                raise FaultError(f"{c.name}: label {pin} is not on Metal1")
            return poly, pt
    raise FaultError(f"{c.name}: no Metal1 label '{pin}'")


def _drain_contacts(ly, c, metal: db.Region) -> list[db.Region]:
    """Cont shapes under `metal` that sit on diffusion (not on poly), one Region per Activ island,
    ordered NMOS (outside NWell) first."""
    cont = db.Region(c.begin_shapes_rec(_li(ly, "Cont")))
    activ = _region(c, _li(ly, "Activ"))
    poly = _region(c, _li(ly, "GatPoly"))
    nwell = _region(c, _li(ly, "NWell"))
    on = cont.inside(metal).interacting(activ).not_interacting(poly)
    groups = []
    for isl in activ.each():
        g = on.interacting(db.Region(isl))
        if not g.is_empty():
            groups.append((not db.Region(isl).interacting(nwell).is_empty(), g.bbox().bottom, g))
    groups.sort(key=lambda t: (t[0], t[1]))
    return [g for _, _, g in groups]


def _output_drains(gds, cell: str, pin: str):
    """Open the cell flat; return (layout, cell, pin Metal1, label, drain-contact groups), two expected."""
    ly, c = _open(gds, cell)
    c.flatten(True)
    metal, label = _pin_metal(ly, c, pin)
    groups = _drain_contacts(ly, c, metal)
    if len(groups) < 2:
        raise FaultError(f"{gds}: {cell}.{pin} Metal1 reaches {len(groups)} drain(s), expected 2")
    return ly, c, metal, label, groups


def remove_output_contacts(gds, cell: str, out, pin: str = "Y") -> str:
    """Remove every Cont joining `pin`'s Metal1 to the NMOS drain (the output's only link to it)."""
    ly, c, metal, _, groups = _output_drains(gds, cell, pin)
    victim = groups[0]
    li = _li(ly, "Cont")
    _replace(c, li, db.Region(c.shapes(li)) - victim)
    ly.write(str(out))
    return f"{cell}: removed {victim.count()} Cont(s) {victim.bbox()} between {pin} and NMOS drain"


def cut_output_metal(gds, cell: str, out, pin: str = "Y", gap: float = 0.20) -> str:
    """Cut `pin`'s Metal1 between the NMOS and PMOS drain contacts; keep the label and the pin
    shape on one side only."""
    ly, c, metal, label, groups = _output_drains(gds, cell, pin)
    n, p = groups[0], groups[-1]
    g, step = um2dbu(gap), um2dbu(load()["grid"])
    bb = metal.bbox()
    for y0 in range(n.bbox().top + step, p.bbox().bottom - g, step):
        band = db.Region(db.Box(bb.left - 1, y0, bb.right + 1, y0 + g))
        rest = metal - band
        if label.y >= y0 - 1 and label.y <= y0 + g + 1:
            continue
        joined = [poly for poly in rest.each()
                  if db.Region(poly).interacting(n).count() and db.Region(poly).interacting(p).count()]
        if not joined:
            break
    else:
        raise FaultError(f"{gds}: found no place to cut {cell}.{pin} between its drains")
    cut = metal & band
    m1 = _li(ly, "Metal1")
    _replace(c, m1, _region(c, m1) - cut)
    keep = rest.interacting(db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1)))
    lost = rest - keep
    mp = _li(ly, "Metal1_pin")
    _replace(c, mp, _region(c, mp) - cut - lost)
    ly.write(str(out))
    return f"{cell}: cut {pin} Metal1 at {cut.bbox()}; label and pin kept on {keep.bbox()}"


def add_metal1_below_rail(gds, top: str, out, space: float) -> str:
    """Add a 1.00 x 0.30 um Metal1 box `space` um below the VSS rail of a row at y=0 (M1.b 0.18)."""
    ly, c = _open(gds, top)
    t = load()
    rail_bottom = t["rails"]["VSS_y"] - t["rails"]["width"] / 2
    bnd = db.Region(c.begin_shapes_rec(_li(ly, "prBoundary"))).bbox()
    if bnd.empty():
        raise FaultError(f"{gds}: {top} has no prBoundary")
    xm = (bnd.left + bnd.right) // 2
    ytop = um2dbu(rail_bottom - space)
    c.shapes(_li(ly, "Metal1")).insert(db.Box(xm - 500, ytop - 300, xm + 500, ytop))
    ly.write(str(out))
    return f"{top}: Metal1 box {space:.3f} um below the VSS rail at x={xm / 1000:.3f}"


def rewrite_cdl_width(cdl, out, old: str = "W=0.74u", new: str = "W=0.72u") -> str:
    """Copy a CDL with one device width changed."""
    return rewrite_cdl(cdl, out, old, new)


def short_rails(gds, cell: str, out, width: float = 0.16) -> str:
    """Join the VSS and VDD rails of `cell` with a vertical Metal1 bar at the cell's centre."""
    ly, c = _open(gds, cell)
    bnd = db.Region(c.begin_shapes_rec(_li(ly, "prBoundary"))).bbox()
    if bnd.empty():
        raise FaultError(f"{gds}: {cell} has no prBoundary")
    xm, w = (bnd.left + bnd.right) // 2, um2dbu(width)
    c.shapes(_li(ly, "Metal1")).insert(db.Box(xm - w // 2, bnd.bottom, xm + w // 2, bnd.top))
    ly.write(str(out))
    return f"{cell}: Metal1 bar shorting VSS to VDD at x={xm / 1000:.3f}"


def move_label(gds, cell: str, out, pin: str, dx: float, dy: float) -> str:
    """Move the Metal1 label `pin` by (dx, dy) um (off its pin shape)."""
    ly, c = _open(gds, cell)
    sh = c.shapes(_li(ly, "Metal1_label"))
    hits = [s for s in sh.each() if s.is_text() and s.text_string == pin]
    if not hits:
        raise FaultError(f"{gds}: no Metal1 label '{pin}' in {cell}")
    for s in hits:
        s.text = s.text.moved(um2dbu(dx), um2dbu(dy))
    ly.write(str(out))
    return f"{cell}: label {pin} moved by ({dx}, {dy}) um"


def copy_kit_cell(kit_gds, kit_cell: str, new_name: str, out, mirror: bool = False,
                  offset: tuple[float, float] = (0.0, 0.0)) -> str:
    """A renamed (optionally FN-mirrored, moved) flat copy of a kit cell, written to a scratch
    library `out` (tests only, never committed): what the no-kit-copy check must catch."""
    src = db.Layout()
    src.read(str(kit_gds))
    kc = src.cell(kit_cell)
    if kc is None:
        raise FaultError(f"{kit_gds}: no cell '{kit_cell}'")
    ly = db.Layout()
    ly.dbu = src.dbu
    c = ly.create_cell(new_name)
    c.copy_tree(kc)
    c.flatten(True)
    t = db.Trans(db.Vector(um2dbu(offset[0]), um2dbu(offset[1])))
    if mirror:
        t = t * db.Trans(db.Trans.M90, db.Vector(0, 0))
    c.transform(t)
    ly.write(str(out))
    return f"{new_name}: copy of kit {kit_cell}{' mirrored FN' if mirror else ''} at {offset}"


# ---------------------------------------------------------------- double-height shifters

def _boundary(ly, c) -> db.Box:
    b = db.Region(c.begin_shapes_rec(_li(ly, "prBoundary"))).bbox()
    if b.empty():
        raise FaultError(f"{c.name}: no prBoundary")
    return b


def join_vddl_to_vddh(gds, cell: str, out) -> str:
    """Join the VddL Metal3 strap to the VddH middle rail on the cell's free right margin track:
    Metal3 up from the strap, Via2, a Metal2 pad, Via1 onto the rail."""
    ly, c = _open(gds, cell)
    t = load()
    b = _boundary(ly, c)
    v = t["level_shifter"]["vddl"]
    x = b.right - um2dbu(t["tracks"]["vertical"]["offset"])
    ys, ym = um2dbu(v["y"]), b.height() // 2
    c.shapes(_li(ly, "Metal3")).insert(db.Box(x - 145, ys, x + 145, ym + 145))
    for name in ("Via2", "Via1"):
        c.shapes(_li(ly, name)).insert(db.Box(x - 95, ym - 95, x + 95, ym + 95))
    c.shapes(_li(ly, "Metal2")).insert(db.Box(x - 145, ym - 145, x + 145, ym + 145))
    ly.write(str(out))
    return f"{cell}: VddL strap joined to the VddH rail at x={x / 1000}"


def add_metal1_above_rail(gds, cell: str, out, space: float) -> str:
    """A 0.30 x 0.40 um Metal1 box `space` um above the bottom VSS rail, inside the cell, where no
    other Metal1 lies within 1 um (the first such place from the left edge)."""
    ly, c = _open(gds, cell)
    b = _boundary(ly, c)
    t = load()
    m1 = _region(c, _li(ly, "Metal1"))
    y0 = um2dbu(t["rails"]["VSS_y"] + t["rails"]["width"] / 2 + space)
    box = None
    for x in range(b.left + 500, b.right - 800, 5):
        cand = db.Box(x, y0, x + 300, y0 + 400)
        near = m1 & db.Region(cand.enlarged(1000, 1000))
        rail = db.Region(db.Box(b.left, -10**5, b.right, y0 - um2dbu(space) + 1))
        if (near - rail).is_empty():
            box = cand
            break
    if box is None:
        raise FaultError(f"{gds}: no free place for a Metal1 box above the VSS rail of {cell}")
    c.shapes(_li(ly, "Metal1")).insert(box)
    ly.write(str(out))
    return f"{cell}: Metal1 box {box} {space:.3f} um above the VSS rail"


def vddl_onto_rail(gds, cell: str, out, vddl: str = "VddL") -> str:
    """Move the low supply's pin from its Metal3 strap onto the middle Metal1 rail."""
    ly, c = _open(gds, cell)
    b = _boundary(ly, c)
    moved = 0
    for lname in ("Metal3_label", "Metal3_pin"):
        sh = c.shapes(_li(ly, lname))
        for s in list(sh.each()):
            if lname.endswith("pin") or (s.is_text() and s.text_string == vddl):
                sh.erase(s)
                moved += 1
    if not moved:
        raise FaultError(f"{gds}: {cell} has no {vddl} Metal3 pin")
    c.shapes(_li(ly, "Metal1_label")).insert(db.Text(vddl, db.Trans(db.Vector(b.center().x + 500,
                                                                              b.height() // 2))))
    ly.write(str(out))
    return f"{cell}: {vddl} pin moved from Metal3 onto the middle Metal1 rail"


def rewrite_cdl(cdl, out, old: str, new: str) -> str:
    """Copy a CDL with one text replaced (a device's net or size)."""
    text = Path(cdl).read_text()
    if old not in text:
        raise FaultError(f"{cdl}: '{old}' not found")
    Path(out).write_text(text.replace(old, new, 1))
    return f"{Path(cdl).name}: '{old}' -> '{new}'"


def swap_labels(gds, cell: str, out, a: str, b: str) -> str:
    """Swap the Metal1 labels (and pin shapes stay) of pins `a` and `b`: each names the other's net."""
    ly, c = _open(gds, cell)
    sh = c.shapes(_li(ly, "Metal1_label"))
    texts = {s.text_string: s for s in sh.each() if s.is_text()}
    for p in (a, b):
        if p not in texts:
            raise FaultError(f"{gds}: no Metal1 label '{p}' in {cell}")
    ta, tb = texts[a].text_trans, texts[b].text_trans
    texts[a].text_trans, texts[b].text_trans = tb, ta
    ly.write(str(out))
    return f"{cell}: labels {a} and {b} swapped"


def remove_gate_contact(gds, cell: str, out, column: int) -> str:
    """Remove the gate contact (Cont on GatPoly) of gate column `column`, counted from the left: the
    net that reaches that gate is cut from it."""
    ly, c = _open(gds, cell)
    li = _li(ly, "Cont")
    poly = _region(c, _li(ly, "GatPoly"))
    act = _region(c, _li(ly, "Activ"))
    gates = [p for p in db.Region(c.shapes(li)).each()
             if not poly.interacting(db.Region(p)).is_empty() and act.interacting(db.Region(p)).is_empty()]
    gates.sort(key=lambda p: p.bbox().left)
    if not 0 <= column < len(gates):
        raise FaultError(f"{gds}: {cell} has {len(gates)} gate contacts, not a column {column}")
    victim = gates[column].bbox()
    keep = db.Region(c.shapes(li)) - db.Region(victim)
    _replace(c, li, keep)
    ly.write(str(out))
    return f"{cell}: gate contact of column {column} at {victim} removed"
