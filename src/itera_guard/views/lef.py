"""The library LEF (lib/ig13.lef), written from the final cell GDS files (build/gds/<cell>.gds).

Per cell: SIZE from prBoundary (189/4, lower-left at 0 0), PINs from the pin shapes (x/2) named by
the label texts (x/25) they touch, DIRECTION from cells/<cell>/cell.yaml, VDD/VSS as POWER/GROUND
with SHAPE ABUTMENT, OBS = metal drawing (x/0) not covered by pin shapes. Output is deterministic
(fixed cell, pin and rectangle order; numbers in nm-exact decimal), so the gate is byte equality.

    python -m itera_guard.views.lef [--check] [--gds-dir DIR] [--out FILE]
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import yaml

from .. import ROOT, read_gds
from ..template import load as load_template

GDS_DIR = ROOT / "build" / "gds"
CELLS_DIR = ROOT / "cells"
LEF_FILE = ROOT / "lib" / "ig13.lef"
METALS = ("Metal1", "Metal2", "Metal3")  # metal layers of the template that may carry pins or OBS
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}       # row cells' supplies (their rails: SHAPE ABUTMENT)
ROLE_USE = {"VDD": "POWER", "VSS": "GROUND", "VDDL": "POWER"}  # cell.yaml supplies roles


class LefError(ValueError):
    """Bad input for the LEF writer: names the file and the fault."""


@dataclass
class CellView:
    name: str
    gds: Path
    width: int  # dbu
    height: int
    pins: dict[str, dict[str, list[tuple[int, int, int, int]]]] = field(default_factory=dict)
    obs: dict[str, list[tuple[int, int, int, int]]] = field(default_factory=dict)
    cls: str = "CORE"
    directions: dict[str, str] = field(default_factory=dict)
    uses: dict[str, str] = field(default_factory=dict)      # supply pin -> POWER/GROUND
    rails: tuple[str, ...] = ("VDD", "VSS")                  # supply pins on Metal1 rails


def fmt(v: int) -> str:
    """dbu (1 nm) -> micrometres, exact, no trailing zeros."""
    s = "-" if v < 0 else ""
    q, r = divmod(abs(int(v)), 1000)
    return f"{s}{q}" if r == 0 else f"{s}{q}.{r:03d}".rstrip("0")


def cell_list(cells_dir: Path = CELLS_DIR) -> list[dict]:
    """cells/*/cell.yaml of the row cells, sorted by name."""
    out = []
    for y in sorted(Path(cells_dir).glob("*/cell.yaml")):
        try:
            d = yaml.safe_load(y.read_text())
        except yaml.YAMLError as e:
            raise LefError(f"{y}: not valid YAML: {e}") from None
        if not isinstance(d, dict) or "name" not in d:
            raise LefError(f"{y}: no 'name' key")
        if d["name"] != y.parent.name:
            raise LefError(f"{y}: name '{d['name']}' differs from its folder '{y.parent.name}'")
        d["_file"] = y
        out.append(d)
    if not out:
        raise LefError(f"{cells_dir}: no cells/*/cell.yaml found")
    return sorted(out, key=lambda d: d["name"])


def _directions(d: dict) -> dict[str, str]:
    ins = list(d.get("inputs") or [])
    outs = list((d.get("outputs") or {}).keys()) if isinstance(d.get("outputs"), dict) else list(
        d.get("outputs") or [])
    dirs = {p: "INPUT" for p in ins}
    for p in outs:
        if p in dirs:
            raise LefError(f"{d['_file']}: pin {p} is both input and output")
        dirs[p] = "OUTPUT"
    for p in supplies(d):
        if p in dirs:
            raise LefError(f"{d['_file']}: supply {p} listed as a signal")
        dirs[p] = "INOUT"
    return dirs


def supplies(d: dict) -> dict[str, str]:
    """{supply pin: LEF USE} of a cell: VDD/VSS, or the names its cell.yaml `supplies` gives the
    roles VSS, VDD (output domain, on the rail) and VDDL (input domain, on Metal3)."""
    roles = d.get("supplies") or {"VDD": "VDD", "VSS": "VSS"}
    bad = sorted(set(roles) - set(ROLE_USE))
    if bad:
        raise LefError(f"{d['_file']}: unknown supply roles {bad} (known: {sorted(ROLE_USE)})")
    return {name: ROLE_USE[role] for role, name in roles.items()}


def _rects(region: db.Region) -> list[tuple[int, int, int, int]]:
    """A Manhattan region as non-overlapping rectangles in a fixed order."""
    out = []
    for poly in region.merged().each():
        for t in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not t.is_box():
                raise LefError(f"non-Manhattan shape {poly}")
            b = t.bbox()
            out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out, key=lambda r: (r[1], r[0], r[3], r[2]))


def read_cell(gds: Path, meta: dict) -> CellView:
    """Read one cell GDS (one top cell named as the cell) into its LEF view."""
    t = load_template()
    name = meta["name"]
    gds = Path(gds)
    ly = read_gds(gds, LefError, f"GDS of cell {name}")
    if abs(ly.dbu - 0.001) > 1e-12:
        raise LefError(f"{gds}: database unit {ly.dbu} um, expected 0.001")
    tops = [c.name for c in ly.top_cells()]
    if tops != [name]:
        raise LefError(f"{gds}: top cells {tops}, expected exactly ['{name}']")
    top = ly.top_cell()

    def region(lname, dt=None):
        ln, d = t.layer(lname)
        li = ly.find_layer(ln, d if dt is None else dt)
        return db.Region() if li is None else db.Region(top.begin_shapes_rec(li))

    def texts(lname):
        ln, d = t.layer(lname)
        li = ly.find_layer(ln, d)
        return [] if li is None else list(db.Texts(top.begin_shapes_rec(li)).each())

    bnd = region("prBoundary").merged()
    if bnd.count() != 1 or not bnd[0].is_box():
        raise LefError(f"{gds}: cell {name} needs exactly one prBoundary (189/4) rectangle, has {bnd.count()}")
    b = bnd.bbox()
    if (b.left, b.bottom) != (0, 0):
        raise LefError(f"{gds}: cell {name} prBoundary lower-left is ({fmt(b.left)}, {fmt(b.bottom)}), expected (0, 0)")
    sw, sh = round(t.site_width * 1000), round(t.height * 1000)
    if meta.get("kind") == "level_shifter":
        sh = round(t["level_shifter"]["height"] * 1000)
    if b.height() != sh:
        raise LefError(f"{gds}: cell {name} height {fmt(b.height())} differs from its template height {fmt(sh)}")
    if b.width() <= 0 or b.width() % sw:
        raise LefError(f"{gds}: cell {name} width {fmt(b.width())} is not a multiple of the site width {fmt(sw)}")

    dirs = _directions(meta)
    uses = supplies(meta)
    roles = meta.get("supplies") or {}
    rails = tuple(n for r, n in roles.items() if r != "VDDL") if roles else ("VDD", "VSS")
    cv = CellView(name, gds, b.width(), b.height(), directions=dirs, uses=uses, rails=rails)
    if name == t["taps"]["cell"]:
        cv.cls = "CORE WELLTAP"
    for m in METALS:
        pin_reg = region(m + "_pin").merged()
        draw = region(m).merged()
        stray = pin_reg - draw
        if not stray.is_empty():
            bb = stray.bbox()
            raise LefError(f"{gds}: cell {name} {m} pin shape not covered by {m} drawing near "
                           f"({fmt(bb.left)}, {fmt(bb.bottom)})")
        labels = texts(m + "_label")
        named: dict[str, db.Region] = {}
        for poly in pin_reg.each():
            hit = sorted({tx.string for tx in labels if poly.inside(tx.position())})
            bb = poly.bbox()
            where = f"({fmt(bb.left)}, {fmt(bb.bottom)}; {fmt(bb.right)}, {fmt(bb.top)})"
            if not hit:
                raise LefError(f"{gds}: cell {name} {m} pin shape {where} touches no {m} label")
            if len(hit) > 1:
                raise LefError(f"{gds}: cell {name} {m} pin shape {where} carries labels {hit}")
            named.setdefault(hit[0], db.Region()).insert(poly)
        for tx in labels:
            if not any(p.inside(tx.position()) for p in pin_reg.each()):
                raise LefError(f"{gds}: cell {name} {m} label '{tx.string}' at "
                               f"({fmt(tx.x)}, {fmt(tx.y)}) touches no {m} pin shape")
        for pin, reg in named.items():
            if pin not in dirs:
                raise LefError(f"{gds}: cell {name} has pin '{pin}' that {meta['_file']} does not list")
            cv.pins.setdefault(pin, {})[m] = _rects(reg)
        obs = _rects(draw - pin_reg)
        if obs:
            cv.obs[m] = obs
    missing = [p for p in dirs if p not in cv.pins]
    if missing:
        raise LefError(f"{gds}: cell {name} has no pin shape for {missing} (listed in {meta['_file']})")
    return cv


def _order(cv: CellView) -> list[str]:
    sig = [p for p in cv.directions if p not in cv.uses]
    return sig + sorted(cv.uses, key=lambda p: (p not in cv.rails, p))


def lef_text(gds_dir: Path = GDS_DIR, cells_dir: Path = CELLS_DIR) -> str:
    t = load_template()
    s = t["site"]
    sw, sh = round(s["width"] * 1000), round(s["height"] * 1000)
    out = [
        "# ig13 (Itera-Guard) cell library, IHP SG13G2. Written by itera_guard.views.lef from",
        "# build/gds/<cell>.gds; an edit fails the gate (it compares this file byte for byte).",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"SITE {s['name']}",
        "  CLASS CORE ;",
        f"  SYMMETRY {s['symmetry']} ;",
        f"  SIZE {fmt(sw)} BY {fmt(sh)} ;",
        f"END {s['name']}",
        "",
    ]
    for meta in cell_list(cells_dir):
        cv = read_cell(Path(gds_dir) / f"{meta['name']}.gds", meta)
        out += [
            f"MACRO {cv.name}",
            f"  CLASS {cv.cls} ;",
            "  ORIGIN 0 0 ;",
            f"  FOREIGN {cv.name} 0 0 ;",
            f"  SIZE {fmt(cv.width)} BY {fmt(cv.height)} ;",
            "  SYMMETRY X Y ;",
            f"  SITE {s['name']} ;",
        ]
        for pin in _order(cv):
            out += [f"  PIN {pin}", f"    DIRECTION {cv.directions[pin]} ;",
                    f"    USE {cv.uses.get(pin, 'SIGNAL')} ;"]
            if pin in cv.rails:
                out.append("    SHAPE ABUTMENT ;")
            out.append("    PORT")
            for m in METALS:
                if m in cv.pins[pin]:
                    out.append(f"      LAYER {m} ;")
                    out += [f"        RECT {fmt(a)} {fmt(b)} {fmt(c)} {fmt(d)} ;" for a, b, c, d in cv.pins[pin][m]]
            out += ["    END", f"  END {pin}"]
        if cv.obs:
            out.append("  OBS")
            for m in METALS:
                if m in cv.obs:
                    out.append(f"    LAYER {m} ;")
                    out += [f"      RECT {fmt(a)} {fmt(b)} {fmt(c)} {fmt(d)} ;" for a, b, c, d in cv.obs[m]]
            out.append("  END")
        out += [f"END {cv.name}", ""]
    out.append("END LIBRARY")
    return "\n".join(out) + "\n"


def write_lef(gds_dir: Path = GDS_DIR, out: Path = LEF_FILE, cells_dir: Path = CELLS_DIR) -> Path:
    """Write the library LEF from the cell GDS files; returns its path."""
    text = lef_text(gds_dir, cells_dir)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def check_lef(gds_dir: Path = GDS_DIR, lef: Path = LEF_FILE, cells_dir: Path = CELLS_DIR) -> list[str]:
    """Gate: the committed LEF equals the one regenerated from the GDS, byte for byte.
    Returns a list of faults (empty = pass)."""
    lef = Path(lef)
    if not lef.is_file():
        return [f"{lef}: committed LEF not found"]
    want = lef_text(gds_dir, cells_dir).encode()
    have = lef.read_bytes()
    if have == want:
        return []
    hl, wl = have.decode(errors="replace").splitlines(), want.decode().splitlines()
    for i in range(max(len(hl), len(wl))):
        a = hl[i] if i < len(hl) else "<end of file>"
        b = wl[i] if i < len(wl) else "<end of file>"
        if a != b:
            return [f"{lef}:{i + 1}: committed '{a.strip()}' != regenerated '{b.strip()}'"]
    return [f"{lef}: differs from the regenerated LEF in bytes (line endings or final newline)"]


# --- a reader for the LEF subset written above (used by the pin-access and LEF-vs-GDS checks) ---

def read_lef(path: Path) -> dict:
    """{'sites': {name: (w, h)}, 'macros': {name: {'size': (w, h), 'class': str,
    'pins': {pin: {'direction', 'use', 'rects': {layer: [(x1, y1, x2, y2) dbu]}}},
    'obs': {layer: [...]}}}}. Raises LefError naming the file and line on a fault."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: LEF file not found")
    toks: list[tuple[int, list[str]]] = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0]
        for stmt in line.replace(";", " ; ").split(" ; "):
            w = stmt.split()
            if w:
                toks.append((n, [x for x in w if x != ";"]))
    res = {"sites": {}, "macros": {}}
    mac = pin = None
    layer = None
    in_obs = False
    site = None

    def um(n, s):
        try:
            return int(round(float(s) * 1000))
        except ValueError:
            raise LefError(f"{path}:{n}: '{s}' is not a number") from None

    for n, w in toks:
        k = w[0]
        if k == "SITE" and mac is None and len(w) == 2:
            site = w[1]
            res["sites"][site] = None
        elif k == "SIZE" and len(w) == 4 and w[2] == "BY":
            size = (um(n, w[1]), um(n, w[3]))
            if mac is not None:
                mac["size"] = size
            elif site is not None:
                res["sites"][site] = size
        elif k == "MACRO":
            mac = {"name": w[1], "size": None, "class": "", "pins": {}, "obs": {}, "site": None}
            res["macros"][w[1]] = mac
        elif k == "CLASS" and mac is not None and pin is None:
            mac["class"] = " ".join(w[1:])
        elif k == "SITE" and mac is not None:
            mac["site"] = w[1]
        elif k == "PIN" and mac is not None:
            pin = {"direction": None, "use": None, "rects": {}}
            mac["pins"][w[1]] = pin
        elif k == "DIRECTION" and pin is not None:
            pin["direction"] = w[1]
        elif k == "USE" and pin is not None:
            pin["use"] = w[1]
        elif k == "OBS" and mac is not None:
            in_obs = True
        elif k == "LAYER":
            layer = w[1]
        elif k == "RECT":
            if len(w) != 5:
                raise LefError(f"{path}:{n}: RECT needs four numbers")
            r = tuple(um(n, x) for x in w[1:])
            r = (min(r[0], r[2]), min(r[1], r[3]), max(r[0], r[2]), max(r[1], r[3]))
            if in_obs:
                mac["obs"].setdefault(layer, []).append(r)
            elif pin is not None:
                pin["rects"].setdefault(layer, []).append(r)
            else:
                raise LefError(f"{path}:{n}: RECT outside a PIN or OBS")
        elif k == "END" and len(w) == 1:
            if in_obs:
                in_obs = False
            layer = None
        elif k == "END" and len(w) == 2:
            if pin is not None and mac is not None and w[1] in mac["pins"]:
                pin = None
            elif mac is not None and w[1] == mac["name"]:
                mac = None
            elif w[1] == site:
                site = None
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds-dir", type=Path, default=GDS_DIR)
    ap.add_argument("--out", type=Path, default=LEF_FILE)
    ap.add_argument("--check", action="store_true", help="gate: committed LEF equals the regenerated one")
    a = ap.parse_args(argv)
    try:
        if a.check:
            faults = check_lef(a.gds_dir, a.out)
            for f in faults:
                print(f"FAIL {f}")
            if not faults:
                print(f"PASS {a.out} equals the LEF regenerated from {a.gds_dir}")
            return 1 if faults else 0
        print(write_lef(a.gds_dir, a.out))
        return 0
    except LefError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
