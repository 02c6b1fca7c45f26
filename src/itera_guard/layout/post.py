"""klayout.db post-processing of an lclayout cell: map its layers to the kit's, add the template frame,
make Metal1 end caps and Via1 landings on Metal2 tracks, check what it drew, draw pins and labels."""
from __future__ import annotations

from collections import defaultdict

import klayout.db as db

from itera_guard.layout.devices import CONT, CONT_SP, contact_centres
from itera_guard.layout.frame import close_gaps, draw_frame, draw_pin, layer
from itera_guard.layout.lcgen import LayoutError
from itera_guard.template import Template, um2dbu as d

DEVICE_MAP = {  # lclayout layer -> kit layer
    "ndiffusion": "Activ",
    "pdiffusion": "Activ",
    "poly": "GatPoly",
    "ndiff_contact": "Cont",
    "pdiff_contact": "Cont",
    "poly_contact": "Cont",
}
M1_ENDCAP = 50      # M1.c1
M1_SPACE = 180      # M1.b


def _net_regions(lc, shapes, power: dict[str, str]) -> dict[str, db.Region]:
    """Name each Metal1 polygon by connectivity (lclayout's DRC cleaner drops the net properties):
    Metal1 -> Cont -> source/drain box or gate poly of a placed transistor; rails by position."""
    diff: list[tuple[db.Region, str]] = []
    gates: list[tuple[db.Region, str]] = []
    for tl in lc._transistor_layouts.values():
        at = tl.abstract_transistor
        diff.append((db.Region(tl._source_box), at.source_net))
        diff.append((db.Region(tl._drain_box), at.drain_net))
        gates.append((db.Region(tl._gate_path.polygon()), at.gate_net))
    poly_nets: list[tuple[db.Region, str]] = []
    for p in db.Region(shapes["poly"]).merged().each():
        pr = db.Region(p)
        ns = {n for g, n in gates if not (pr & g).is_empty()}
        if len(ns) != 1:
            raise LayoutError(f"{lc.cell_name}: a GatPoly polygon joins gates of nets {sorted(ns)}")
        poly_nets.append((pr, ns.pop()))
    cont_nets: list[tuple[db.Region, str]] = []
    for lname, owners in (("ndiff_contact", diff), ("pdiff_contact", diff), ("poly_contact", poly_nets)):
        for c in db.Region(shapes[lname]).each():
            cr = db.Region(c)
            ns = {n for o, n in owners if not (cr & o).is_empty()}
            if len(ns) != 1:
                raise LayoutError(f"{lc.cell_name}: Cont at {c.bbox()} lands on nets {sorted(ns)}")
            cont_nets.append((cr, ns.pop()))
    h = lc._cell_height
    nets: dict[str, db.Region] = defaultdict(db.Region)
    for m in db.Region(shapes["metal1"]).merged().each():
        mr = db.Region(m)
        ns = {n for c, n in cont_nets if not (mr & c).is_empty()}
        b = m.bbox()
        if b.bottom <= 0 <= b.top:
            ns.add(power["VSS"])
        if b.bottom <= h <= b.top:
            ns.add(power["VDD"])
        if len(ns) != 1:
            raise LayoutError(f"{lc.cell_name}: Metal1 at {b} joins nets {sorted(ns)}")
        nets[ns.pop()].insert(m)
    return {n: r.merged() for n, r in nets.items()}


def _endcaps(metal: dict[str, db.Region], conts: db.Region) -> None:
    """M1.c1: Metal1 reaches 0.05 beyond each Cont at both ends along one axis."""
    for c in conts.each():
        b = c.bbox()
        for net, r in metal.items():
            if not (db.Region(b) - r).is_empty():
                continue  # not this net's contact
            ycap, xcap = b.enlarged(0, M1_ENDCAP), b.enlarged(M1_ENDCAP, 0)
            if (db.Region(ycap) - r).is_empty() or (db.Region(xcap) - r).is_empty():
                break
            r.insert(ycap)
            r.merge()
            break


def _more_contacts(shapes, metal: dict[str, db.Region], conts: db.Region) -> db.Region:
    """As many contacts as fit on every source/drain column (lclayout draws one): Cnt.a/b/c over the
    column's Activ span at the contact's x, joined by the net's Metal1 with M1.c1 end caps. A contact
    whose Metal1 would come within M1.b of another net is left out. Returns the added contacts."""
    act = (db.Region(shapes["ndiffusion"]) + db.Region(shapes["pdiffusion"])).merged()
    added = db.Region()
    for lname in ("ndiff_contact", "pdiff_contact"):
        for c in db.Region(shapes[lname]).each():
            b = c.bbox()
            x = b.center().x
            net = next((n for n, r in metal.items() if (db.Region(b) - r).is_empty()), None)
            if net is None:
                continue
            piece = [q.bbox() for q in (act & db.Region(db.Box(x - 80, -10**6, x + 80, 10**6))).merged().each()
                     if q.bbox().overlaps(b)]
            if not piece:
                continue
            others = db.Region()
            for n, r in metal.items():
                if n != net:
                    others += r
            raw_others = others.merged()
            others = raw_others.sized(M1_SPACE - 1)
            new = [y for y in contact_centres(piece[0].bottom, piece[0].top)
                   if abs(y - b.center().y) >= CONT + CONT_SP]
            for y in sorted(new, key=lambda y: abs(y - b.center().y)):
                cb = db.Box(x - CONT // 2, y - CONT // 2, x + CONT // 2, y + CONT // 2)
                if not (conts & db.Region(cb.enlarged(CONT_SP - 1))).is_empty():
                    continue
                lo, hi = min(y, b.center().y), max(y, b.center().y)
                # as wide as the net's Metal1 over the first contact, so no jog is left between them
                pad = (metal[net] & db.Region(db.Box(-10**6, b.bottom, 10**6, b.top))).merged()
                pad_b = [q.bbox() for q in pad.each() if q.bbox().overlaps(b)][0]
                bar = db.Box(min(pad_b.left, x - CONT // 2), lo - CONT // 2 - M1_ENDCAP,
                             max(pad_b.right, x + CONT // 2), hi + CONT // 2 + M1_ENDCAP)
                grown = close_gaps(metal[net] + db.Region(bar), M1_SPACE, raw_others)  # no notch
                if others.interacting(grown - metal[net]).is_empty():
                    metal[net] = grown
                    added.insert(cb)
                    conts = conts + db.Region(cb)
    return added


def _landing(t: Template, net: str, metal: dict[str, db.Region], width: int,
             conts: db.Region, bridge: bool) -> db.Region | None:
    """A Via1 landing column on a Metal2 track for a signal pin, as long as the pin's Metal1 is tall,
    on the nearest track whose column keeps M1.b from every other net (joined by a Metal1 bridge when
    it does not touch the pin). Raises when no track can hold one."""
    r = metal[net]
    lw = d(t["signal_metal1"]["via1_landing"][0])
    keep = d(t["signal_metal1"]["edge_keepout"])
    tr = t["tracks"]["vertical"]
    pitch, off = d(tr["pitch"]), d(tr["offset"])
    others = db.Region()
    for n, o in metal.items():
        if n != net:
            others += o
    bb = r.bbox()
    tracks = sorted(range(off, width, pitch), key=lambda x: abs(x - bb.center().x))
    for x in tracks:
        col = db.Box(x - lw // 2, bb.bottom, x + lw // 2, bb.top)
        if col.left < keep or col.right > width - keep:
            continue
        add = db.Region(col)
        if not (add & r).is_empty():
            # The column replaces the pin's own wire where it can: keep only the contact pads
            # (so the pin stays 0.21 wide and clear of M1.e, the wide-metal spacing rule).
            pads = r & conts.sized(M1_ENDCAP)
            slim = (add + pads).merged()
            if slim.count() == 1 and (add & others).is_empty() and \
                    others.separation_check(add, M1_SPACE).is_empty():
                return slim
            add += r
        elif not bridge:
            continue
        else:
            yc = (bb.center().y // 5) * 5
            lo, hi = (bb.right, col.left) if col.left > bb.right else (col.right, bb.left)
            add += db.Region(db.Box(min(lo, hi), yc - 80, max(lo, hi), yc + 80))
        if (add & others).is_empty() and others.separation_check(add, M1_SPACE).is_empty():
            return (add + r).merged()
    if not bridge:
        return None
    raise LayoutError(f"pin {net}: no Metal2 track can take a Via1 landing column clear of other nets")


def finish(ly: db.Layout, t: Template, name: str, lc, signal_pins: list[str],
           power: dict[str, str]) -> db.Cell:
    lc_shapes, width_dbu = lc.shapes, lc._cell_width
    site = d(t.site_width)
    width = -(-width_dbu // site) * site
    cell = ly.create_cell(name)
    draw_frame(ly, cell, t, width / 1000)

    for lc_name, kit_name in DEVICE_MAP.items():
        reg = db.Region(lc_shapes[lc_name])
        reg.merge()
        cell.shapes(layer(ly, t, kit_name)).insert(reg)

    metal = _net_regions(lc, lc_shapes, power)
    missing = [p for p in signal_pins + list(power.values()) if p not in metal]
    if missing:
        raise LayoutError(f"{name}: lclayout drew no Metal1 for {missing}")
    conts = db.Region(lc_shapes["ndiff_contact"]) + db.Region(lc_shapes["pdiff_contact"]) \
        + db.Region(lc_shapes["poly_contact"])
    _endcaps(metal, conts)
    # First the pins whose own Metal1 crosses a free track, then the others (with a bridge).
    todo = list(signal_pins)
    for bridge in (False, True):
        for p in list(todo):
            got = _landing(t, p, metal, width, conts, bridge)
            if got is not None:
                metal[p] = got
                todo.remove(p)

    # then as many contacts as fit on every source/drain column (after the pins' landing columns,
    # which keep only the first contact's pad of a pin's wire)
    cell.shapes(layer(ly, t, "Cont")).insert(_more_contacts(lc_shapes, metal, conts))

    keep = d(t["signal_metal1"]["edge_keepout"])
    inner = db.Region(db.Box(keep, -10**6, width - keep, 10**6))
    nets = list(metal)
    for i, a in enumerate(nets):
        if a in signal_pins and not (metal[a] - inner).is_empty():
            raise LayoutError(f"{name}: Metal1 of {a} is within {keep} nm of a vertical edge")
        for b in nets[i + 1:]:
            if not metal[a].separation_check(metal[b], M1_SPACE).is_empty() or \
                    not (metal[a] & metal[b]).is_empty():
                raise LayoutError(f"{name}: Metal1 of {a} and {b} closer than M1.b after post-processing")

    m1 = layer(ly, t, "Metal1")
    for r in metal.values():
        cell.shapes(m1).insert(r)
    merged = db.Region(cell.shapes(m1)).merged()
    cell.shapes(m1).clear()
    cell.shapes(m1).insert(merged)

    rw = d(t["rails"]["width"])
    for net_role, y in (("VSS", t["rails"]["VSS_y"]), ("VDD", t["rails"]["VDD_y"])):
        yy = d(y)
        draw_pin(ly, cell, t, "Metal1", db.Region(db.Box(0, yy - rw // 2, width, yy + rw // 2)),
                 power[net_role])
    for p in signal_pins:
        draw_pin(ly, cell, t, "Metal1", metal[p], p)
    return cell
