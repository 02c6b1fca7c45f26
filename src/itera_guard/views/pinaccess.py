"""Pin access of the library: every signal pin on Metal1 can take a Via1 at two positions on the
Metal2 tracks, and the LEF says what the GDS says.

Access point: a Via1 cut (V1.a square) centred on a Metal2 track (x = offset + k * pitch,
cell-relative, tech/template.yaml tracks.vertical) at a y on the manufacturing grid, whose Metal1
landing lies wholly inside the pin's Metal1: enclosure V1.c on all sides and V1.c1 (end cap) on
one opposite pair (kit rules V1.c/V1.c1, sg13g2_maximal.drc: a 0.21 x 0.29 landing either way).
A pin passes with at least two such positions that could both hold a via (cut spacing >= V1.b).
The rule values are read from the kit's DRC rule table (sg13g2_tech_default.json).

LEF-vs-GDS: each macro's SIZE, pins (per layer, as regions) and OBS equal those read from the GDS.

    python -m itera_guard.views.pinaccess [--gds-dir DIR] [--lef FILE]
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

from ..kit import kit_root
from ..template import load as load_template
from .lef import CELLS_DIR, GDS_DIR, LEF_FILE, METALS, SUPPLIES, LefError, cell_list, fmt, read_cell, read_lef

M2_B = 210                      # M2.b: the block router's Metal2 landing to the cell's own Metal2
RULES_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def template_min_points() -> int:
    """The least access points a signal pin needs: tech/template.yaml signal_metal1.min_access_points."""
    return int(load_template()["signal_metal1"]["min_access_points"])


def via1_rules(kit: Path | None = None) -> dict[str, int]:
    """V1.a, V1.b, V1.c, V1.c1 in dbu (nm) from the kit's DRC rule table."""
    path = Path(kit or kit_root()) / RULES_JSON
    try:
        rules = json.loads(path.read_text())["drc_rules"]
        return {k: int(round(float(rules[k]) * 1000)) for k in ("V1_a", "V1_b", "V1_c", "V1_c1")}
    except (FileNotFoundError, KeyError, ValueError) as e:
        raise LefError(f"{path}: cannot read the Via1 rules ({e})") from None


def _region(rects) -> db.Region:
    r = db.Region()
    for a, b, c, d in rects:
        r.insert(db.Box(a, b, c, d))
    return r.merged()


def access_points(pin: db.Region, width: int, height: int, rules: dict, grid: int = 5,
                  m2_obs: db.Region | None = None,
                  tracks: tuple[int, int] | None = None) -> list[tuple[int, int]]:
    """Via1 centres (dbu) on Metal2 tracks whose Metal1 landing (0.21 x 0.29, either way) lies inside
    `pin` and whose Metal2 landing (either way, chosen apart from the Metal1 one) keeps M2.b from the
    cell's own Metal2 (OBS), chosen so that every
    pair could hold a via at once (V1.b). Greedy bottom-up per track; tracks are 1 pitch apart.
    tracks: (pitch, offset) in dbu of another cell's Metal2 grid; default the template's."""
    if tracks is None:
        t = load_template()
        tracks = (round(t["tracks"]["vertical"]["pitch"] * 1000), round(t["tracks"]["vertical"]["offset"] * 1000))
    pitch, off = tracks
    h = rules["V1_a"] // 2
    landings = ((h + rules["V1_c"], h + rules["V1_c1"]),   # end caps top and bottom
                (h + rules["V1_c1"], h + rules["V1_c"]))   # end caps left and right
    min_dy = rules["V1_a"] + rules["V1_b"]
    if pitch - rules["V1_a"] < rules["V1_b"]:
        raise LefError("Metal2 track pitch too small for two Via1 on neighbouring tracks")
    pin = pin.merged()
    bb = pin.bbox()
    blocked = None if m2_obs is None or m2_obs.is_empty() else m2_obs.merged().sized(M2_B - 1)
    out = []
    x = off
    while x < width:
        ys = []
        for y in range((bb.bottom // grid) * grid, bb.top + grid, grid):
            # the via's Metal1 landing and its Metal2 landing each take either orientation
            m1_ok = any((db.Region(db.Box(x - dx, y - dy, x + dx, y + dy)) - pin).is_empty()
                        for dx, dy in landings)
            m2_ok = blocked is None or any(
                blocked.interacting(db.Region(db.Box(x - dx, y - dy, x + dx, y + dy))).is_empty()
                for dx, dy in landings)
            if m1_ok and m2_ok:
                ys.append(y)
        last = None
        for y in ys:
            if last is None or y - last >= min_dy:
                out.append((x, y))
                last = y
        x += pitch
    return out


def check_lef_vs_gds(gds_dir: Path = GDS_DIR, lef: Path = LEF_FILE, cells_dir: Path = CELLS_DIR) -> list[str]:
    """Every LEF macro agrees with its GDS: SIZE, the pin set, each pin's shapes and the OBS."""
    faults = []
    try:
        L = read_lef(lef)
    except LefError as e:
        return [str(e)]
    metas = {m["name"]: m for m in cell_list(cells_dir)}
    for name in sorted(set(metas) | set(L["macros"])):
        if name not in L["macros"]:
            faults.append(f"{lef}: no MACRO {name} (cells/{name}/cell.yaml lists it)")
            continue
        if name not in metas:
            faults.append(f"{lef}: MACRO {name} has no cells/{name}/cell.yaml")
            continue
        mac = L["macros"][name]
        try:
            cv = read_cell(Path(gds_dir) / f"{name}.gds", metas[name])
        except LefError as e:
            faults.append(str(e))
            continue
        if mac["size"] != (cv.width, cv.height):
            faults.append(f"{lef}: {name} SIZE {mac['size']} != GDS prBoundary ({cv.width}, {cv.height}) nm")
        if set(mac["pins"]) != set(cv.pins):
            faults.append(f"{lef}: {name} pins {sorted(mac['pins'])} != GDS pins {sorted(cv.pins)}")
        for pin in sorted(set(mac["pins"]) & set(cv.pins)):
            lp, gp = mac["pins"][pin]["rects"], cv.pins[pin]
            for m in sorted(set(lp) | set(gp)):
                diff = _region(lp.get(m, [])) ^ _region(gp.get(m, []))
                if not diff.is_empty():
                    b = diff.bbox()
                    faults.append(f"{lef}: {name} pin {pin} {m} differs from the GDS pin shapes near "
                                  f"({fmt(b.left)}, {fmt(b.bottom)}; {fmt(b.right)}, {fmt(b.top)})")
            want_dir = cv.directions[pin]
            if mac["pins"][pin]["direction"] != want_dir:
                faults.append(f"{lef}: {name} pin {pin} DIRECTION {mac['pins'][pin]['direction']} != {want_dir}")
        for m in sorted(set(mac["obs"]) | set(cv.obs)):
            diff = _region(mac["obs"].get(m, [])) ^ _region(cv.obs.get(m, []))
            if not diff.is_empty():
                b = diff.bbox()
                faults.append(f"{lef}: {name} OBS {m} differs from the GDS near ({fmt(b.left)}, {fmt(b.bottom)})")
    return faults


def check_pin_access(lef: Path = LEF_FILE, kit: Path | None = None,
                     min_points: int | None = None) -> tuple[list[str], dict]:
    """Every signal pin with Metal1 shapes has >= min_points access points (default: the template's
    signal_metal1.min_access_points), none under the macro's own Metal2. Returns (faults, points)."""
    if min_points is None:
        min_points = template_min_points()
    rules = via1_rules(kit)
    L = read_lef(lef)
    faults, points = [], {}
    for name, mac in sorted(L["macros"].items()):
        w, h = mac["size"] or (0, 0)
        for pin, p in sorted(mac["pins"].items()):
            if pin in SUPPLIES or p["use"] in ("POWER", "GROUND"):
                continue
            if "Metal1" not in p["rects"]:
                continue  # a pin on a higher layer is reached from above
            pts = access_points(_region(p["rects"]["Metal1"]), w, h, rules,
                                m2_obs=_region(mac["obs"].get("Metal2", [])))
            points[f"{name}/{pin}"] = pts
            if len(pts) < min_points:
                where = ", ".join(f"({fmt(x)}, {fmt(y)})" for x, y in pts) or "none"
                faults.append(f"{lef}: {name} pin {pin}: {len(pts)} Via1 access point(s) on the Metal2 "
                              f"tracks ({where}), need {min_points}")
    return faults, points


def gate(gds_dir: Path = GDS_DIR, lef: Path = LEF_FILE, cells_dir: Path = CELLS_DIR, kit: Path | None = None) -> dict:
    """The pin-access gate: LEF-vs-GDS consistency and access points. {'ok', 'faults', 'points'}."""
    faults = check_lef_vs_gds(gds_dir, lef, cells_dir)
    acc, points = check_pin_access(lef, kit)
    faults += acc
    return {"ok": not faults, "faults": faults, "points": points}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds-dir", type=Path, default=GDS_DIR)
    ap.add_argument("--lef", type=Path, default=LEF_FILE)
    a = ap.parse_args(argv)
    try:
        r = gate(a.gds_dir, a.lef)
    except LefError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for k, pts in r["points"].items():
        print(f"{k}: {len(pts)} access points " + " ".join(f"({fmt(x)},{fmt(y)})" for x, y in pts))
    for f in r["faults"]:
        print(f"FAIL {f}")
    if r["ok"]:
        print("PASS pin access and LEF-vs-GDS")
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
