"""TAP: one site of the template frame. Its ring contacts tie the NWell (ntap ring) to VDD and the
substrate (ptap ring) to VSS; it is also the row filler, so rings, NWell and pSD never break."""
from __future__ import annotations

import klayout.db as db

from itera_guard.layout.frame import draw_frame, draw_pin, layer
from itera_guard.template import Template, um2dbu as d


def make_tap(ly: db.Layout, t: Template, name: str = "TAP") -> db.Cell:
    cell = ly.create_cell(name)
    w = t["taps"]["width"]
    draw_frame(ly, cell, t, w)
    # A second substrate contact on a tie column above the ptap ring, strapped to the VSS rail.
    x0, x1, top = (d(v) for v in t["taps"]["ptap_tie"]["activ"])
    cs = d(t["rings"]["cont_size"])
    xc = (x0 + x1) // 2
    cell.shapes(layer(ly, t, "Activ")).insert(db.Box(x0, 0, x1, top))
    cont = db.Box(xc - cs // 2, top - 70 - cs, xc + cs // 2, top - 70)       # Cnt.c 0.07
    cell.shapes(layer(ly, t, "Cont")).insert(cont)
    cell.shapes(layer(ly, t, "Metal1")).insert(db.Box(cont.left, 0, cont.right, cont.top + 50))  # M1.c1
    px = d(t["wells"]["psd_side_ext"])
    cell.shapes(layer(ly, t, "pSD")).insert(db.Box(-px, 0, d(w) + px, d(t["taps"]["ptap_tie"]["psd_top"])))
    rw = d(t["rails"]["width"])
    for net, y in (("VSS", t["rails"]["VSS_y"]), ("VDD", t["rails"]["VDD_y"])):
        yy = d(y)
        draw_pin(ly, cell, t, "Metal1", db.Region(db.Box(0, yy - rw // 2, d(w), yy + rw // 2)), net)
    return cell
