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


def _outline(ly: db.Layout, cell: db.Cell, t: Template, height: float) -> tuple[list[str], db.Box | None]:
    """prBoundary: one box at the origin, `height` high, a whole number of sites wide."""
    n = cell.name
    bnd = _region(ly, cell, t, "prBoundary")
    if bnd.count() != 1 or not bnd.is_box():
        return [f"{n}: prBoundary (189/4) must be one box, found {bnd.count()} shapes"], None
    b, f = bnd.bbox(), []
    if (b.left, b.bottom) != (0, 0):
        f.append(f"{n}: prBoundary origin {b.p1} is not (0,0)")
    if b.height() != d(height):
        f.append(f"{n}: height {b.height() / 1000} um, template {height}")
    if b.width() % d(t.site_width):
        f.append(f"{n}: width {b.width() / 1000} um is not a multiple of the site width {t.site_width}")
    return f, b


def check_cell(ly: db.Layout, cell: db.Cell, t: Template, pins: list[str] | None = None) -> list[str]:
    n = cell.name
    f, b = _outline(ly, cell, t, t.height)
    if b is None:
        return f
    w, h = b.width(), b.height()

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
    # each pin shape carries one label: a label on another pin's shape (A on the VSS rail) is a fault
    for poly in pin_r.each():
        on = sorted(p for p in (pins or []) + ["VDD", "VSS"] if p in labels
                    and db.Region(poly).interacting(db.Region(db.Box(labels[p], labels[p]).enlarged(1))).count())
        if len(on) > 1:
            f.append(f"{n}: labels {' and '.join(on)} on one pin shape (8/2)")
    return f


def _labels(ly: db.Layout, cell: db.Cell, t: Template, lname: str) -> list[tuple[str, db.Point]]:
    ln, dt = t.layer(lname)
    li = ly.find_layer(ln, dt)
    if li is None:
        return []
    return [(s.text.string, s.text.trans.disp) for s in cell.shapes(li).each() if s.is_text()]


def check_ls_cell(ly: db.Layout, cell: db.Cell, t: Template, pins: list[str] | None = None,
                  supplies: dict | None = None) -> list[str]:
    """Judge a double-height two-supply cell against template.yaml level_shifter: height, width on the
    site grid, VSS on both outer rails and VddH on the middle one, VddL on a Metal3 strap and on no
    Metal1 shape, rings continuous and contacted, the VddL NWell NW.b1 from every VddH NWell and far
    enough from both vertical edges. Returns the faults (empty = conforms)."""
    ls = t["level_shifter"]
    sup = {"VSS": "VSS", "VDD": "VddH", "VDDL": "VddL", **(supplies or {})}
    n = cell.name
    f, b = _outline(ly, cell, t, ls["height"])
    if b is None:
        return f
    w = b.width()

    m1 = _region(ly, cell, t, "Metal1")
    rw = d(t["rails"]["width"])
    m1_labels = _labels(ly, cell, t, "Metal1_label")
    for r in ls["rails"]:
        yy = d(r["y"])
        want = sup["VSS"] if r["name"] == "VSS" else sup["VDD"]
        rail = db.Box(0, yy - rw // 2, w, yy + rw // 2)
        if r["layer"] != "Metal1" or not _covers(m1, rail):
            f.append(f"{n}: {want} rail (Metal1 {rw / 1000} um at y={r['y']}) not full width")
        on = {s for s, p in m1_labels if rail.contains(p)}
        if on != {want}:
            f.append(f"{n}: rail at y={r['y']} carries labels {sorted(on)}, template {want}")
    v = ls["vddl"]
    if v["layer"] != "Metal3":
        f.append(f"{n}: template puts VddL on {v['layer']}, not Metal3")
    vddl = sup["VDDL"]
    if any(s == vddl for s, _ in m1_labels):
        f.append(f"{n}: {vddl} has a Metal1 label: the low supply may enter on Metal3 only")
    strap = db.Box(0, d(v["y"]) - d(v["width"]) // 2, w, d(v["y"]) + d(v["width"]) // 2)
    m3 = _region(ly, cell, t, "Metal3")
    m3pin = _region(ly, cell, t, "Metal3_pin")
    m3_labels = [p for s, p in _labels(ly, cell, t, "Metal3_label") if s == vddl]
    if not _covers(m3, strap) or not _covers(m3pin, strap):
        f.append(f"{n}: {vddl} strap (Metal3 drawing and pin {v['width']} um at y={v['y']}) not full width")
    if not any(strap.contains(p) for p in m3_labels):
        f.append(f"{n}: no {vddl} Metal3 label on its strap")

    act, cont = _region(ly, cell, t, "Activ"), _region(ly, cell, t, "Cont")
    aw = d(t["rings"]["activ_width"])
    for r in ls["rails"]:
        yy = d(r["y"])
        band = db.Box(0, yy - aw // 2, w, yy + aw // 2)
        if not _covers(act, band):
            f.append(f"{n}: ring Activ not continuous across the cell at y={r['y']}")
        if (cont & db.Region(band)).is_empty():
            f.append(f"{n}: ring at y={r['y']} has no contact")

    nw = _region(ly, cell, t, "NWell")
    wl = t["wells"]
    mid = d(ls["height"]) // 2
    ring_nw = db.Box(-d(wl["nwell_side_ext"]), mid - d(wl["nwell_top_ext"]), w + d(wl["nwell_side_ext"]),
                     mid + d(wl["nwell_top_ext"]))
    if not _covers(nw, ring_nw):
        f.append(f"{n}: NWell does not cover the VddH ntap ring band {ring_nw}")
    vddh_nw = nw.interacting(db.Region(ring_nw))
    low_nw = nw - vddh_nw
    if low_nw.is_empty():
        f.append(f"{n}: no NWell of its own for the VddL PMOS")
    sp = d(ls["vddl_nwell_to_vddh_nwell"])
    if not low_nw.separation_check(vddh_nw, sp).is_empty():
        f.append(f"{n}: VddL NWell closer than {ls['vddl_nwell_to_vddh_nwell']} um to the VddH NWell (NW.b1)")
    edge = d(ls["vddl_nwell_to_cell_edge"])
    if not low_nw.is_empty():
        lb = low_nw.bbox()
        if lb.left < edge or w - lb.right < edge:
            f.append(f"{n}: VddL NWell {min(lb.left, w - lb.right) / 1000} um from a vertical edge, "
                     f"template {ls['vddl_nwell_to_cell_edge']}")

    pin_r = _region(ly, cell, t, "Metal1_pin")
    have = {s for s, _ in m1_labels}
    for p in pins or []:
        if p not in have:
            f.append(f"{n}: pin {p} has no Metal1 label (8/25)")
    if not (pin_r - m1).is_empty():
        f.append(f"{n}: pin shapes (8/2) outside Metal1 drawing")
    return f
