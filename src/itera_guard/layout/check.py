"""Judge a generated cell against the template (tech/template.yaml): height, width on the site grid,
rails, NWell/pSD edges, guard rings continuous across both vertical edges and contacted, pins labelled.
Returns a list of faults (empty = conforms)."""
from __future__ import annotations

import klayout.db as db

from itera_guard.template import Template, um2dbu as d


def _region(ly: db.Layout, cell: db.Cell, t: Template, name: str) -> db.Region:
    ln, dt = t.layer(name)
    li = ly.find_layer(ln, dt)
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li)).merged()


def _covers(r: db.Region, box: db.Box) -> bool:
    return (db.Region(box) - r).is_empty()


def check_cell(ly: db.Layout, cell: db.Cell, t: Template, pins: list[str] | None = None) -> list[str]:
    f: list[str] = []
    n = cell.name
    bnd = _region(ly, cell, t, "prBoundary")
    if bnd.count() != 1 or not bnd.is_box():
        return [f"{n}: prBoundary (189/4) must be one box, found {bnd.count()} shapes"]
    b = bnd.bbox()
    w, h, site = b.width(), b.height(), d(t.site_width)
    if (b.left, b.bottom) != (0, 0):
        f.append(f"{n}: prBoundary origin {b.p1} is not (0,0)")
    if h != d(t.height):
        f.append(f"{n}: height {h / 1000} um, template {t.height}")
    if w % site:
        f.append(f"{n}: width {w / 1000} um is not a multiple of the site width {t.site_width}")

    m1 = _region(ly, cell, t, "Metal1")
    rw = d(t["rails"]["width"])
    for net, y in (("VSS", t["rails"]["VSS_y"]), ("VDD", t["rails"]["VDD_y"])):
        yy = d(y)
        rail = db.Box(0, yy - rw // 2, w, yy + rw // 2)
        if not _covers(m1, rail):
            f.append(f"{n}: {net} rail (Metal1 {rw / 1000} um at y={y}) not full width")
        beyond = m1 & db.Region(db.Box(-10**5, yy - rw // 2 - 1, 10**5, yy + rw // 2 + 1)) - \
            db.Region(db.Box(0, -10**6, w, 10**6))
        if not beyond.is_empty():
            f.append(f"{n}: Metal1 crosses a vertical edge off the {net} rail")
        # the rail's own edge: nothing of Metal1 may widen it at the cell edges (abutment)
        for x in (0, w - 1):
            col = m1 & db.Region(db.Box(x, yy - rw, x + 1, yy + rw))
            if col.bbox().height() != rw:
                f.append(f"{n}: {net} rail is {col.bbox().height() / 1000} um wide at the edge x={x / 1000}")

    act = _region(ly, cell, t, "Activ")
    cont = _region(ly, cell, t, "Cont")
    aw = d(t["rings"]["activ_width"])
    for ring in ("ptap", "ntap"):
        yy = d(t["rings"][ring]["y"])
        band = db.Box(0, yy - aw // 2, w, yy + aw // 2)
        if not _covers(act, band):
            f.append(f"{n}: {ring} ring Activ not continuous across the cell at y={yy / 1000}")
        if (cont & db.Region(band)).is_empty():
            f.append(f"{n}: {ring} ring has no contact")

    wl = t["wells"]
    nw = _region(ly, cell, t, "NWell")
    nx = d(wl["nwell_side_ext"])
    nwb = db.Box(-nx, d(wl["nwell_bottom"]), w + nx, h + d(wl["nwell_top_ext"]))
    if not _covers(nw, nwb):
        f.append(f"{n}: NWell band {nwb} not covered")
    if not (nw & db.Region(db.Box(-10**5, -10**5, 10**5, d(wl["nwell_bottom"])))).is_empty():
        f.append(f"{n}: NWell below its template edge y={wl['nwell_bottom']}")
    psd = _region(ly, cell, t, "pSD")
    px = d(wl["psd_side_ext"])
    if not _covers(psd, db.Box(-px, d(wl["psd_bottom"]), w + px, d(wl["psd_top"]))):
        f.append(f"{n}: pSD band over the PMOS not as the template")
    enc = d(t["rings"]["ptap"]["psd_enclosure"])
    if not _covers(psd, db.Box(-px, -aw // 2 - enc, w + px, aw // 2 + enc)):
        f.append(f"{n}: pSD band over the ptap ring not as the template")
    ntap_band = db.Region(db.Box(-10**5, h - aw // 2, 10**5, h + aw // 2))
    if not (psd & ntap_band).is_empty():
        f.append(f"{n}: pSD over the ntap ring")

    ln, dt = t.layer("Metal1_label")
    li = ly.find_layer(ln, dt)
    labels = {}
    if li is not None:
        for s in cell.shapes(li).each():
            if s.is_text():
                labels[s.text.string] = s.text.trans.disp
    pin_r = _region(ly, cell, t, "Metal1_pin")
    for p in (pins or []) + ["VDD", "VSS"]:
        if p not in labels:
            f.append(f"{n}: pin {p} has no Metal1 label (8/25)")
        elif not pin_r.interacting(db.Region(db.Box(labels[p], labels[p]).enlarged(1))).count():
            f.append(f"{n}: label {p} is not on a pin shape (8/2)")
    if not (pin_r - m1).is_empty():
        f.append(f"{n}: pin shapes (8/2) outside Metal1 drawing")
    return f
