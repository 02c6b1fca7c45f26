"""Draw the template's frame in klayout.db: prBoundary, Metal1 rails, guard-ring diffusions with their
contacts, pSD and NWell bands. Every number comes from tech/template.yaml (itera_guard.template)."""
from __future__ import annotations

import klayout.db as db

from itera_guard.template import Template, um2dbu as d


def layer(ly: db.Layout, t: Template, name: str) -> int:
    ln, dt = t.layer(name)
    return ly.layer(ln, dt)


def rail_with_ring(t: Template, w: int, y: int) -> list[tuple[str, db.Box]]:
    """A Metal1 rail centred on y, full width w (dbu), over its guard-ring diffusion contacted on
    every site: (layer name, box) pairs. The ring is a ptap or an ntap by the implant drawn over it."""
    rw, rg = d(t["rails"]["width"]), t["rings"]
    aw, cs, pitch = d(rg["activ_width"]), d(rg["cont_size"]), d(rg["cont_pitch"])
    out = [("Metal1", db.Box(0, y - rw // 2, w, y + rw // 2)), ("Activ", db.Box(0, y - aw // 2, w, y + aw // 2))]
    out += [("Cont", db.Box(x - cs // 2, y - cs // 2, x + cs // 2, y + cs // 2)) for x in range(pitch // 2, w, pitch)]
    return out


def draw_frame(ly: db.Layout, cell: db.Cell, t: Template, width_um: float) -> None:
    w, h = d(width_um), d(t.height)
    site = d(t.site_width)
    if w % site:
        raise ValueError(f"{cell.name}: width {width_um} um is not a multiple of the site width")
    L = lambda n: cell.shapes(layer(ly, t, n))  # noqa: E731
    L("prBoundary").insert(db.Box(0, 0, w, h))

    for y in (d(t["rails"]["VSS_y"]), d(t["rails"]["VDD_y"])):
        for lname, box in rail_with_ring(t, w, y):
            L(lname).insert(box)
    wl = t["wells"]
    px, nx = d(wl["psd_side_ext"]), d(wl["nwell_side_ext"])
    rg = t["rings"]
    aw, enc = d(rg["activ_width"]), d(rg["ptap"]["psd_enclosure"])
    y = d(rg["ptap"]["y"])
    L("pSD").insert(db.Box(-px, y - aw // 2 - enc, w + px, y + aw // 2 + enc))
    L("pSD").insert(db.Box(-px, d(wl["psd_bottom"]), w + px, d(wl["psd_top"])))
    L("NWell").insert(db.Box(-nx, d(wl["nwell_bottom"]), w + nx, h + d(wl["nwell_top_ext"])))


def draw_pin(ly: db.Layout, cell: db.Cell, t: Template, metal: str, region: db.Region,
             name: str) -> None:
    """Pin shapes on x/2 covering the net's metal, and one x/25 text inside it."""
    # As rectangles: Magic drops a port whose pin shape is not a plain box, and LEF reads them directly.
    rects = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    cell.shapes(layer(ly, t, metal + "_pin")).insert(rects)
    # one label per piece (a pin whose pieces join on Metal2 inside the cell has several), each at the
    # centre of the piece's largest rectangle: always inside its own metal (the centre of a bent
    # polygon's bounding box can lie on another net's metal)
    for piece in region.merged().each():
        part = db.Region(piece).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
        box = max((p.bbox() for p in part.each()), key=lambda b: (b.area(), -b.left, -b.bottom))
        cell.shapes(layer(ly, t, metal + "_label")).insert(db.Text(name, db.Trans(box.center())))


def _fill_box(box: db.Box, least: int, grid: int = 5) -> db.Box:
    """`box` grown to at least `least` each way (a fill is never a sliver) and out to the grid."""
    cx, cy = box.center().x, box.center().y
    w, h = max(box.width(), least), max(box.height(), least)
    lo = lambda v: (v // grid) * grid        # noqa: E731
    hi = lambda v: -(-v // grid) * grid      # noqa: E731
    return db.Box(lo(min(box.left, cx - w // 2)), lo(min(box.bottom, cy - h // 2)),
                  hi(max(box.right, cx + (w + 1) // 2)), hi(max(box.top, cy + (h + 1) // 2)))


def close_gaps(region: db.Region, space: int, others: db.Region | None = None, rounds: int = 4,
               least: int = 160) -> db.Region:
    """Fill every gap of one net's metal narrower than `space` (the layer's spacing rule applies within
    a net too: a notch or two pieces too close), and every neck narrower than `least` (the width rule,
    where two pieces meet corner to corner): each too-close pair of edges gets the rectangle
    spanning both edges, so the result stays Manhattan and on the edges' grid (a sized-up-and-down
    closing would leave 45-degree bits). A fill that would come within `space` of `others` (the other
    nets' metal) is left out, so the caller's check still sees that gap. Repeats while a fill makes a
    new gap (a bounded count)."""
    r = region.merged()
    keep_out = None if others is None else others.merged().sized(space - 1)
    for _ in range(rounds):
        pairs = r.space_check(space, False, db.Metrics.Euclidian) + \
            r.width_check(least, False, db.Metrics.Euclidian)     # a neck below the least width too
        fill = db.Region()
        for ep in pairs.each():
            box = _fill_box(ep.first.bbox() + ep.second.bbox(), least)
            if keep_out is None or keep_out.interacting(db.Region(box)).is_empty():
                fill.insert(box)
        if fill.is_empty():
            return r
        r = (r + fill).merged()
    return r
