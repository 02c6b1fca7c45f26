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
    # the label at the centre of the largest rectangle of the pin's own metal: always inside it (the
    # centre of a bent polygon's bounding box can lie on another net's metal)
    box = max((p.bbox() for p in rects.each()), key=lambda b: (b.area(), -b.left, -b.bottom))
    cell.shapes(layer(ly, t, metal + "_label")).insert(db.Text(name, db.Trans(box.center())))
