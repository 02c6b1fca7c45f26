"""reports/cells_vs_kit.md: each of our row cells beside the nearest kit cell, like for like.

Both sides take the same path:
  layout   ours: build/gds/<cell>.gds; the kit's: its cell in $KIT/.../gds/sg13g2_stdcell.gds, read in place
  extract  the same Magic C-only flow, every coupling, no R (signoff.pex: `extract` for ours,
           `extract_cell` for the kit's cell, judged against the kit's CDL: same pins, same device
           count) -> build/pex/<cell>, build/kit/pex/<cell>; each kit cell also through the second path
           (signoff.kpex) and the same extraction gate as ours (signoff.netcmp) -> build/kit/kpex/<cell>
  bench    the same ngspice bench as our NLDM tables (char.nldm) at one kit table point, one stated arc
           with its side inputs held
  access   the same pin-access judge (views.pinaccess.access_points), each cell on its own Metal2 tracks
The kit's Liberty value at the same point stands beside each simulated figure for reference: along the
arc's path through the kit cell (or the kit composition: FA_X1 has no kit cell), each stage's timing
group whose `when` holds for the held inputs, its load the next stage's pin capacitance, its input
transition the previous stage's output transition (for one cell: the table entry itself).
Our side runs on the extracted netlist where it exists, else on the CDL schematic (the report says which).
"""
from __future__ import annotations

import dataclasses
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from itera_guard import ROOT, read_gds
from itera_guard.kit import kit_root

from . import nldm, spice
from .library import netlist_for, pex_path
from .logic import _to_python, load_cell

KIT_REF = "libs.ref/sg13g2_stdcell"
KIT_GDS = f"{KIT_REF}/gds/sg13g2_stdcell.gds"
KIT_CDL = f"{KIT_REF}/cdl/sg13g2_stdcell.cdl"
KIT_LEF = f"{KIT_REF}/lef/sg13g2_stdcell.lef"
KIT_TECH_LEF = f"{KIT_REF}/lef/sg13g2_tech.lef"
KIT_LIB = f"{KIT_REF}/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
POINT = (0.0966, 0.0234)   # (input transition ns, load pF): the kit tables' index_1[1], index_2[1]
CORNER = "tt"
FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class KitCompareError(RuntimeError):
    """A kit file, cell, arc or run is unusable; the message names the file and the fault."""


@dataclass(frozen=True)
class Arc:
    pin: str            # input (our pin name)
    out: str            # output (our pin name)
    side: dict          # the other inputs, held (our pin names)

    def text(self) -> str:
        held = ", ".join(f"{k}={v}" for k, v in sorted(self.side.items()))
        return f"{self.pin}->{self.out}" + (f" ({held})" if held else "")


@dataclass(frozen=True)
class Inst:
    name: str
    cell: str
    conn: dict          # kit pin -> net (a net named as one of our cell's pins is a port)


@dataclass(frozen=True)
class Pair:
    ours: str
    kit: str            # the kit cell, or the name of the kit composition
    insts: tuple        # one instance: like for like with that kit cell; more: a composition
    arcs: tuple
    why: str = ""

    @property
    def single(self) -> bool:
        return len(self.insts) == 1

    @property
    def pinmap(self) -> dict:
        """Our pin -> the kit cell's pin (single kit cell)."""
        return {net: pin for pin, net in self.insts[0].conn.items()}

    def kit_cells(self) -> list[str]:
        return list(dict.fromkeys(i.cell for i in self.insts))

    def kit_label(self) -> str:
        n = [i.cell for i in self.insts]
        return " + ".join(f"{n.count(c)} x {c}" if n.count(c) > 1 else c for c in dict.fromkeys(n))


FA_WHY = ("the smallest kit composition of a full adder: S = (A ^ B) ^ CI from two sg13g2_xor2_1, "
          "CO = !(A & B | CI & (A ^ B)) from sg13g2_a22oi_1 (sharing P = A ^ B) and sg13g2_inv_1; "
          "12.00 um wide against 12.48 um with sg13g2_mux2_1 for CO (CO = P ? CI : A) and 13.44 um "
          "with three sg13g2_nand2_1; 30 transistors. CI, the late input of a ripple carry, takes the "
          "input nearest each output (xor2 B, a22oi B2).")

PAIRS = (
    Pair("INV_X1", "sg13g2_inv_1", (Inst("u1", "sg13g2_inv_1", {"A": "A", "Y": "Y"}),),
         (Arc("A", "Y", {}),)),
    Pair("XOR2_X1", "sg13g2_xor2_1", (Inst("u1", "sg13g2_xor2_1", {"A": "A", "B": "B", "X": "Y"}),),
         (Arc("A", "Y", {"B": 0}),)),
    Pair("FA_X1", "KIT_FA",
         (Inst("u1", "sg13g2_xor2_1", {"A": "A", "B": "B", "X": "P"}),
          Inst("u2", "sg13g2_xor2_1", {"A": "P", "B": "CI", "X": "S"}),
          Inst("u3", "sg13g2_a22oi_1", {"A1": "A", "A2": "B", "B1": "P", "B2": "CI", "Y": "CON"}),
          Inst("u4", "sg13g2_inv_1", {"A": "CON", "Y": "CO"})),
         (Arc("CI", "CO", {"A": 1, "B": 0}), Arc("A", "S", {"B": 0, "CI": 0})),
         why=FA_WHY),
)


# ---------------------------------------------------------------- the kit side: extraction, composition

def kit_extract(cell: str, build_dir: Path):
    """The kit cell's GDS through our Magic flow -> build_dir/kit/pex/<cell>/<cell>.pex.spice, and
    through kpex -> build_dir/kit/kpex/<cell>; the extraction gate between the two must pass
    (build_dir/kit/extraction/<cell>.json). Done once per cell and build folder in a process."""
    from itera_guard.signoff import extraction_gate
    from itera_guard.signoff.kpex import extract_kpex
    from itera_guard.signoff.pex import PexError, cdl_pins, extract_cell, read_netlist
    kit = kit_root()
    b = Path(build_dir) / "kit"
    key = (cell, str(b.resolve()))
    if key in _EXTRACTED:
        return _EXTRACTED[key]
    try:
        r = extract_cell(kit / KIT_GDS, cell, b / "pex" / cell, kit / KIT_CDL)
        k = extract_kpex(kit / KIT_GDS, cell, b / "kpex" / cell, kit / KIT_CDL,
                         expected_pins=cdl_pins(kit / KIT_CDL, cell), only_cell=True)
        read_netlist(k.path, cell)
    except PexError as e:
        raise KitCompareError(f"kit cell {cell}: {e}") from None
    g = extraction_gate(cell, r.path, k.path, b / "extraction")
    if not g["pass"]:
        raise KitCompareError(f"kit cell {cell}: extraction gate: {'; '.join(g['faults'][:3])}")
    _EXTRACTED[key] = r
    return r


_EXTRACTED: dict = {}


def compose(pair: Pair, build_dir: Path) -> spice.CellNetlist:
    """The composition's SPICE netlist: its kit cells, each extracted, joined in one subckt whose
    ports are our cell's pins -> build_dir/kit/compose/<name>.spice."""
    spec = load_cell(pair.ours)
    ports = [*spec.inputs, *spec.outputs, "VDD", "VSS"]
    nets = {c: spice.read_subckt(kit_extract(c, build_dir).path, c) for c in pair.kit_cells()}
    d = Path(build_dir) / "kit" / "compose"
    d.mkdir(parents=True, exist_ok=True)
    sp = [f"* {pair.kit}: nearest kit composition of {pair.ours} (generated by "
          "itera_guard.char.kit_compare): each kit cell extracted by the Magic C-only flow (every coupling, no R)",
          *[f".include {n.path}" for n in nets.values()],
          f".subckt {pair.kit} {' '.join(ports)}"]
    sp += [nets[i.cell].instance(i.name, {**i.conn, "VDD": "VDD", "VSS": "VSS"}) for i in pair.insts]
    sp += [f".ends {pair.kit}", ""]
    (d / f"{pair.kit}.spice").write_text("\n".join(sp))
    return spice.read_subckt(d / f"{pair.kit}.spice", pair.kit)


def kit_netlist(pair: Pair, build_dir: Path) -> spice.CellNetlist:
    if not pair.single:
        return compose(pair, build_dir)
    return spice.read_subckt(kit_extract(pair.kit, build_dir).path, pair.kit)


def our_netlist(cell: str, build_dir: Path, require_extracted: bool = False) -> spice.CellNetlist:
    """Our extracted netlist (build/pex/<cell>/<cell>.pex.spice), else the CDL schematic."""
    p = pex_path(build_dir, cell)
    if not p.is_file():
        if require_extracted:
            raise KitCompareError(f"{p}: no extracted netlist of {cell} (run the signoff stage)")
        p = None
    return netlist_for(cell, p, build_dir)


# ---------------------------------------------------------------- the bench (char.nldm)

def kit_spec(pair: Pair):
    """The bench's view of the kit side: our cell's description under the kit's name and pins."""
    spec = load_cell(pair.ours)
    if not pair.single:
        return dataclasses.replace(spec, name=pair.kit)
    m = pair.pinmap
    return dataclasses.replace(spec, name=pair.kit, inputs=tuple(m[p] for p in spec.inputs),
                               outputs={m[o]: f for o, f in spec.outputs.items()})


def kit_arc(pair: Pair, arc: Arc) -> Arc:
    """The arc in the kit cell's pin names."""
    if not pair.single:
        return arc
    m = pair.pinmap
    return dataclasses.replace(arc, pin=m[arc.pin], out=m[arc.out],
                               side={m[k]: v for k, v in arc.side.items()})


def bench(net: spice.CellNetlist, spec, arc: Arc, slew: float, load: float, run_dir: Path) -> dict:
    """Our NLDM bench at one point: {cell_rise, cell_fall, rise_transition, fall_transition} in ns."""
    deck, tm = nldm._deck(net, spec, (arc.pin, arc.out, None, arc.side), slew, load, CORNER)
    d = Path(run_dir) / f"{net.name}_{arc.pin}_{arc.out}_{slew:g}_{load:g}"
    spice.run(deck, d, "point")
    res = {}
    for e in nldm.measure_wave(d / "wave.txt", tm, load).values():
        if e["samples"] < nldm.MIN_EDGE_SAMPLES:   # the table bench would rerun this point refined
            raise KitCompareError(f"{d}/wave.txt: {e['samples']} time points in an output edge of "
                                  f"{net.name} (the bench needs {nldm.MIN_EDGE_SAMPLES}); choose another point")
        r = "rise" if e["out_rising"] else "fall"
        res[f"cell_{r}"], res[f"{r}_transition"] = e["delay"], e["trans"]
    if set(res) != set(FIGURES):
        raise KitCompareError(f"{d}: the output of {net.name} did not both rise and fall on {arc.text()}")
    return res


# ---------------------------------------------------------------- the kit's Liberty

def _kit_cell_group(cell: str):
    from liberty.parser import parse_liberty
    path = kit_root() / KIT_LIB
    text = path.read_text()
    m = re.search(rf"^\s*cell \({cell}\) \{{", text, re.M)
    if not m:
        raise KitCompareError(f"{path}: no cell {cell}")
    depth = 0
    for i in range(m.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            break
    lib = parse_liberty("library (kit_cell) {\n" + text[m.start():i + 1] + "\n}\n")
    return lib.get_groups("cell")[0]


def _holds(expr: str, values: dict, where: str) -> int:
    """A Liberty Boolean expression (! ' * & + | ^ and parentheses) evaluated on 0/1 values."""
    e = re.sub(r"([A-Za-z_][A-Za-z0-9_]*)\s*'", r"!\1", expr.strip().strip('"')).replace("*", "&").replace("+", "|")
    if e in ("0", "1"):
        return int(e)
    return int(eval(_to_python(e, list(values), where), {"__builtins__": {}}, {"v": values})) & 1  # noqa: S307


def _kit_cells(names) -> dict:
    """{cell: {'functions': {out: expr}, 'caps': {pin: {'rise': pF, 'fall': pF}},
    'timing': {(related, out): [(when, sense, group)]}}} from the kit Liberty."""
    res = {}
    for name in names:
        g = _kit_cell_group(name)
        c = res[name] = {"functions": {}, "caps": {}, "timing": {}}
        for pg in g.get_groups("pin"):
            p = str(pg.args[0]).strip('"')
            if "function" in pg:
                c["functions"][p] = str(pg["function"]).strip('"')
            if str(pg["direction"]).strip('"') == "input":
                cap = float(pg["capacitance"])
                c["caps"][p] = {"rise": float(pg.get("rise_capacitance", cap)),
                                "fall": float(pg.get("fall_capacitance", cap))}
            for tg in pg.get_groups("timing"):
                key = (str(tg["related_pin"]).strip('"'), p)
                c["timing"].setdefault(key, []).append((str(tg.get("when", "")).strip('"'),
                                                        str(tg["timing_sense"]).strip('"'), tg))
    return res


def _net_values(pair: Pair, cells: dict, inputs: dict) -> dict:
    """Logic value of every net of the kit netlist for the given port inputs."""
    vals = dict(inputs)
    for _ in pair.insts:
        for i in pair.insts:
            f = cells[i.cell]["functions"]
            ins = {p: vals.get(n) for p, n in i.conn.items() if p not in f}
            if None not in ins.values():
                for o, expr in f.items():
                    vals[i.conn[o]] = _holds(expr, ins, f"{KIT_LIB} {i.cell}.{o}")
    return vals


def kit_path(pair: Pair, arc: Arc, cells: dict | None = None) -> list[tuple]:
    """The arc's path through the kit netlist: [(inst, input pin, output pin, (when, sense, group))],
    each stage's timing group the one whose `when` holds for the held inputs, else the one without
    a `when` (one path, one unate group per stage, or an error)."""
    cells = cells or _kit_cells(pair.kit_cells())
    vals = _net_values(pair, cells, {**arc.side, arc.pin: 0})   # nets carry our pin names at the ports
    paths, todo = [], [(arc.pin, [])]
    while todo:
        net, path = todo.pop()
        if net == arc.out:
            paths.append(path)
            continue
        for i in pair.insts:
            f = cells[i.cell]["functions"]
            for p, n in i.conn.items():
                if n == net and p not in f:
                    todo += [(i.conn[o], path + [(i, p, o)]) for o in f if (p, o) in cells[i.cell]["timing"]]
    if len(paths) != 1:
        raise KitCompareError(f"{pair.kit}: {len(paths)} paths {arc.text()} through the kit cells, expected one")
    stages = []
    for i, p, o in paths[0]:
        state = {q: vals[n] for q, n in i.conn.items() if q not in cells[i.cell]["functions"] and q != p}
        groups = cells[i.cell]["timing"][(p, o)]
        cond = [g for g in groups if g[0] and _holds(g[0], state, f"{KIT_LIB} {i.cell} when")]
        pick = cond or [g for g in groups if not g[0]]
        if len(pick) != 1 or pick[0][1] not in ("positive_unate", "negative_unate"):
            raise KitCompareError(f"{kit_root() / KIT_LIB}: {i.cell} {p}->{o} with {state}: "
                                  f"{len(pick)} unate timing groups hold, expected one")
        stages.append((i, p, o, pick[0]))
    return stages


def kit_liberty(pair: Pair, arc: Arc, slew: float, load: float) -> tuple[dict, str]:
    """The kit Liberty's figures of the arc ({cell_rise, cell_fall, *_transition} ns) along its kit
    path, and the path as text. Stage loads: the next stages' pin capacitance (rise/fall by the net's
    edge) plus `load` on the arc's output; no wires."""
    from itera_guard.views.liberty import _read_table, lookup
    cells = _kit_cells(pair.kit_cells())
    stages = kit_path(pair, arc, cells)
    path = kit_root() / KIT_LIB
    res = {}
    for edge in ("rise", "fall"):
        e, s, total = edge, slew, 0.0
        for i, p, o, (_when, sense, tg) in stages:
            e = e if sense == "positive_unate" else ("fall" if e == "rise" else "rise")
            net = i.conn[o]
            c = load if net == arc.out else 0.0
            c += sum(cells[j.cell]["caps"][q][e] for j in pair.insts for q, n in j.conn.items()
                     if n == net and q in cells[j.cell]["caps"])
            total += lookup(_read_table(tg, f"cell_{e}", path), s, c)
            s = lookup(_read_table(tg, f"{e}_transition", path), s, c)
        res[f"cell_{e}"], res[f"{e}_transition"] = total, s
    text = "; ".join(f"{i.name} {i.cell} {p}->{o}" + (f" when {w}" if w else "") for i, p, o, (w, _, _) in stages)
    return res, text


def kit_area(cell: str) -> float:
    """The kit Liberty's area of a cell (um^2)."""
    return float(_kit_cell_group(cell)["area"])


# ---------------------------------------------------------------- area and pin access

def _gds_cell(gds: Path, cell: str):
    ly = read_gds(gds, KitCompareError, f"GDS of {cell}")
    c = ly.cell(cell)
    if c is None:
        raise KitCompareError(f"{gds}: no cell {cell}")
    return ly, c


def _layer(ly, c, layer: int, datatype: int) -> db.Region:
    li = ly.find_layer(layer, datatype)
    return db.Region() if li is None else db.Region(c.begin_shapes_rec(li)).merged()


def boundary(gds: Path, cell: str) -> tuple[int, int]:
    """(width, height) in nm of the prBoundary (189/4) of `cell` in `gds`."""
    r = _layer(*_gds_cell(gds, cell), 189, 4)
    if r.count() != 1 or not r[0].is_box():
        raise KitCompareError(f"{gds}: cell {cell} needs one prBoundary (189/4) rectangle, has {r.count()}")
    return r.bbox().width(), r.bbox().height()


def kit_lef_size(cell: str) -> tuple[int, int]:
    from itera_guard.views.lef import read_lef
    L = read_lef(kit_root() / KIT_LEF)
    if cell not in L["macros"]:
        raise KitCompareError(f"{kit_root() / KIT_LEF}: no MACRO {cell}")
    return L["macros"][cell]["size"]


def kit_tracks() -> tuple[int, int]:
    """(pitch, offset) nm of the kit's Metal2 routing tracks, from its tech LEF."""
    path = kit_root() / KIT_TECH_LEF
    m = re.search(r"^LAYER Metal2\s*$(.*?)^END Metal2", path.read_text(), re.M | re.S)
    if not m:
        raise KitCompareError(f"{path}: no LAYER Metal2")
    body = m.group(1)
    d = re.search(r"^\s*DIRECTION\s+(\w+)", body, re.M)
    p = re.search(r"^\s*PITCH\s+([0-9.]+)", body, re.M)
    o = re.search(r"^\s*OFFSET\s+([0-9.]+)", body, re.M)
    if not (d and p and o) or d.group(1) != "VERTICAL":
        raise KitCompareError(f"{path}: LAYER Metal2 needs DIRECTION VERTICAL, PITCH and OFFSET")
    return round(float(p.group(1)) * 1000), round(float(o.group(1)) * 1000)


def our_tracks() -> tuple[int, int]:
    from itera_guard.template import load as load_template
    v = load_template()["tracks"]["vertical"]
    return round(v["pitch"] * 1000), round(v["offset"] * 1000)


def gds_pin_metal1(gds: Path, cell: str) -> tuple[dict[str, db.Region], db.Region]:
    """({pin: Metal1 pin-shape region}, Metal2 drawing) of `cell` in `gds`: the 8/2 shapes named by
    the 8/25 text inside, and 10/0 (the cell's own Metal2, which a Via1 landing must keep M2.b from)."""
    ly, c = _gds_cell(gds, cell)
    pins = _layer(ly, c, 8, 2)
    texts = list(db.Texts(c.begin_shapes_rec(ly.layer(8, 25))).each())
    res: dict[str, db.Region] = {}
    for poly in pins.each():
        names = {t.string for t in texts if poly.inside(t.position())}
        if len(names) != 1:
            raise KitCompareError(f"{gds}: cell {cell} Metal1 pin shape {poly.bbox()} carries labels {sorted(names)}")
        res.setdefault(names.pop(), db.Region()).insert(poly)
    return {k: v.merged() for k, v in res.items()}, _layer(ly, c, 10, 0)


def count_access(region: db.Region, width: int, height: int, tracks: tuple[int, int], m2: db.Region) -> int:
    from itera_guard.views.pinaccess import access_points, via1_rules
    return len(access_points(region, width, height, via1_rules(), m2_obs=m2, tracks=tracks))


def pin_access(pair: Pair, build_dir: Path) -> list[dict] | str | None:
    """Access points per signal pin: ours on our tracks, on our cell as the LEF writer reads it from
    the GDS (pins and Metal2 OBS); the kit cell's LEF pins (and LEF Metal2 OBS) and its GDS pin shapes
    (and Metal2) on its own tracks. None before our layout exists; the LEF writer's refusal as text."""
    from itera_guard.views.lef import LefError, cell_list, read_cell, read_lef
    from itera_guard.views.pinaccess import _region
    gds = Path(build_dir) / "gds" / f"{pair.ours}.gds"
    if not pair.single or not gds.is_file():
        return None
    try:
        cv = read_cell(gds, next(m for m in cell_list() if m["name"] == pair.ours))
    except LefError as e:
        where, fault = str(e).split(": ", 1)
        return f"{_short(where)}: {fault}"
    kit = kit_root()
    w, h = cv.width, cv.height
    kw, kh = kit_lef_size(pair.kit)
    ours = {p: _region(v["Metal1"]) for p, v in cv.pins.items() if "Metal1" in v}
    ours_m2 = _region(cv.obs.get("Metal2", []))
    kit_gds, kit_gds_m2 = gds_pin_metal1(kit / KIT_GDS, pair.kit)
    mac = read_lef(kit / KIT_LEF)["macros"][pair.kit]
    kit_lef, kit_lef_m2 = mac["pins"], _region(mac["obs"].get("Metal2", []))
    spec = load_cell(pair.ours)
    rows = []
    for p in [*spec.inputs, *spec.outputs]:
        kp = pair.pinmap[p]
        if p not in ours or kp not in kit_gds or "Metal1" not in kit_lef.get(kp, {}).get("rects", {}):
            raise KitCompareError(f"pin {p}/{kp}: no Metal1 pin shape in {gds} or in the kit's {pair.kit}")
        rows.append(dict(pin=p, kit_pin=kp,
                         ours=count_access(ours[p], w, h, our_tracks(), ours_m2),
                         kit_lef=count_access(_region(kit_lef[kp]["rects"]["Metal1"]), kw, kh, kit_tracks(),
                                              kit_lef_m2),
                         kit_gds=count_access(kit_gds[kp], kw, kh, kit_tracks(), kit_gds_m2)))
    return rows


# ---------------------------------------------------------------- the comparison and its report

def compare(build_dir: Path, pairs=PAIRS, point=POINT, require_extracted: bool = False) -> list[dict]:
    """Every figure of the report, one dict per pair."""
    build_dir = Path(build_dir)
    run = build_dir / "kit" / "bench"
    slew, load = point
    kit = kit_root()
    res = []
    for pair in pairs:
        ours_net = our_netlist(pair.ours, build_dir, require_extracted)
        kit_net = kit_netlist(pair, build_dir)
        gds = build_dir / "gds" / f"{pair.ours}.gds"
        sizes = [kit_lef_size(c) for c in pair.kit_cells()]
        for c, size in zip(pair.kit_cells(), sizes):
            if boundary(kit / KIT_GDS, c) != size:
                raise KitCompareError(f"{kit / KIT_GDS}: {c} prBoundary differs from its LEF SIZE {size}")
        widths = [sizes[pair.kit_cells().index(i.cell)][0] for i in pair.insts]
        r = dict(pair=pair, ours_net=ours_net, kit_net=kit_net,
                 ours_size=boundary(gds, pair.ours) if gds.is_file() else None,
                 kit_size=(sum(widths), sizes[0][1]),
                 kit_lib_area=sum(kit_area(i.cell) for i in pair.insts), arcs=[],
                 access=pin_access(pair, build_dir))
        for arc in pair.arcs:
            ka = kit_arc(pair, arc)
            lib, path = kit_liberty(pair, arc, slew, load)
            r["arcs"].append(dict(arc=arc, kit_arc=ka, kit_path=path,
                                  ours=bench(ours_net, load_cell(pair.ours), arc, slew, load, run),
                                  kit=bench(kit_net, kit_spec(pair), ka, slew, load, run), kit_lib=lib))
        res.append(r)
    return res


def _um(nm: int) -> str:
    return f"{nm / 1000:.2f}"


def _short(p) -> str:
    p = Path(p).resolve()
    kit = kit_root().resolve()
    if p.is_relative_to(kit):
        return "$KIT/" + str(p.relative_to(kit))
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)


def _netlist_text(net: spice.CellNetlist) -> str:
    from itera_guard.signoff.pex import PexError, describe
    p = _short(net.path)
    try:
        return f"`{p}` (extracted, {describe(net.path)})"
    except PexError:
        return f"`{p}` (the CDL schematic: no extraction yet)"


def report_text(results: list[dict], point=POINT) -> str:
    slew, load = point
    pitch, off = kit_tracks()
    opitch, ooff = our_tracks()
    L = ["# Our cells beside the nearest kit cells, like for like (typical: mos_tt, 1.20 V, 25 C)", "",
         "Generated by `itera_guard.char.kit_compare.write_report`; times in ps, lengths in um.", "",
         "Both sides take the same path: the layout (ours from `build/gds`, the kit's cell read in place "
         f"from `$KIT/{KIT_GDS}`) extracted by the same Magic C-only flow, every coupling capacitance and no "
         "R (`itera_guard.signoff.pex`; both sides also pass the same extraction gate against klayout-pex, "
         "`itera_guard.signoff.netcmp`, `tech/extraction.yaml`; the "
         f"kit cell's netlist must carry the pins and the device count of its `$KIT/{KIT_CDL}` entry), "
         "simulated by the same bench as our NLDM tables (`itera_guard.char.nldm`: linear input ramp, "
         "50 %-50 % delay, 20-80 % output transition, the other inputs held at the stated values, "
         "nothing on the other outputs). The kit's Liberty value at the same point is given for reference.",
         "", "## Netlists simulated", "",
         "| our cell | ours | kit |", "|---|---|---|"]
    for r in results:
        L.append(f"| {r['pair'].ours} | {_netlist_text(r['ours_net'])} | {r['pair'].kit_label()}: "
                 f"`{_short(r['kit_net'].path)}` |")
    L += ["", "## Area", "",
          "| our cell | kit cell(s) | ours W x H | ours area (um^2) | kit W x H | kit area (um^2) "
          "| kit Liberty area (um^2) | ours / kit |", "|---|---|---|---|---|---|---|---|"]
    for r in results:
        p, (kw, kh) = r["pair"], r["kit_size"]
        ka = kw * kh / 1e6
        if r["ours_size"]:
            w, h = r["ours_size"]
            oa = w * h / 1e6
            ours = f"{_um(w)} x {_um(h)} | {oa:.4f}"
            ratio = f"{oa / ka:.3f}"
        else:
            ours, ratio = "no layout yet | -", "-"
        L.append(f"| {p.ours} | {p.kit_label()} | {ours} | {_um(kw)} x {_um(kh)} | {ka:.4f} | "
                 f"{r['kit_lib_area']:.4f} | {ratio} |")
    L += ["", f"Widths from each cell's prBoundary (189/4), the kit's checked against its LEF SIZE; a "
          "composition's width is the sum of its cells' widths. Row heights: ours 4.20 (10 x 0.42 "
          "tracks), the kit's 3.78.", "",
          f"## Delay and output transition at one kit table point: {slew} ns input transition, {load} pF load",
          "",
          "| our cell | arc (side inputs held) | kit | figure | ours, bench | kit, bench | kit, Liberty "
          "| ours / kit (bench) |", "|---|---|---|---|---|---|---|---|"]
    for r in results:
        p = r["pair"]
        for a in r["arcs"]:
            o, k, lib = a["ours"], a["kit"], a["kit_lib"]
            rows = [(t, o[t], k[t], lib[t]) for t in FIGURES]
            rows.append(("max delay", max(o["cell_rise"], o["cell_fall"]), max(k["cell_rise"], k["cell_fall"]),
                         max(lib["cell_rise"], lib["cell_fall"])))
            for t, vo, vk, vl in rows:
                L.append(f"| {p.ours} | {a['arc'].text()} | {p.kit} {a['kit_arc'].text()} | {t} | "
                         f"{vo * 1e3:.1f} | {vk * 1e3:.1f} | {vl * 1e3:.1f} | {vo / vk:.3f} |")
    L += ["", "- The point is one of the kit tables' own (index_1[1], index_2[1]), so a single kit cell's "
          f"Liberty value is a table entry: `$KIT/{KIT_LIB}`, the timing group whose `when` matches "
          "the held inputs (e.g. `!B` for sg13g2_xor2_1 A->X with B=0).",
          "- For a composition the Liberty column follows the arc through the kit cells (listed below): "
          "at each stage the timing group whose `when` holds for the held inputs, loaded by the next "
          "stages' input pin capacitance (rise or fall capacitance by the net's edge; no wires; the "
          "load on the measured output only) and driven by the previous stage's output transition.",
          "- The kit's Liberty was made by another tool (its input waveform and netlist unknown to us); "
          "the two bench columns are the like-for-like comparison.", ""]
    L += ["Kit Liberty path of each arc (the timing group taken at each stage):", ""]
    L += [f"- {r['pair'].ours} {a['arc'].text()}: {a['kit_path']}" for r in results for a in r["arcs"]]
    L.append("")
    for r in results:
        if r["pair"].why:
            L += [f"{r['pair'].ours} against {r['pair'].kit_label()}: {r['pair'].why}", ""]
            L += ["Composition (" + r["pair"].kit + "): " + "; ".join(
                f"{i.name} {i.cell} (" + ", ".join(f"{k}={v}" for k, v in i.conn.items()) + ")"
                for i in r["pair"].insts) + ".", ""]
    L += ["## Pin access", "",
          "Access points per signal pin by our pin-access judge (`itera_guard.views.pinaccess`: a Via1 "
          "centred on a Metal2 track, its Metal1 landing inside the pin, its Metal2 landing M2.b from "
          "the cell's own Metal2, every pair able to hold a via at once). Ours on our Metal2 tracks "
          f"(pitch {_um(opitch)}, offset {_um(ooff)}, `tech/template.yaml`), on our cell as the LEF "
          "writer reads it from the GDS (pins, Metal2 OBS); the kit's on its own Metal2 tracks "
          f"(pitch {_um(pitch)}, offset {_um(off)}, `$KIT/{KIT_TECH_LEF}`), once on its LEF "
          "pin rectangles and once on its GDS pin shapes (8/2, smaller than the LEF pins in some cells).", "",
          "| our cell | pin | ours | kit cell | kit pin | kit, LEF pins | kit, GDS pin shapes |",
          "|---|---|---|---|---|---|---|"]
    for r in results:
        p = r["pair"]
        if not p.single:
            continue
        if r["access"] is None:
            L.append(f"| {p.ours} | - | no layout yet | {p.kit} | - | - | - |")
            continue
        if isinstance(r["access"], str):
            L.append(f"| {p.ours} | - | not counted: the LEF writer refuses the cell ({r['access']}) "
                     f"| {p.kit} | - | - | - |")
            continue
        for a in r["access"]:
            L.append(f"| {p.ours} | {a['pin']} | {a['ours']} | {p.kit} | {a['kit_pin']} | {a['kit_lef']} "
                     f"| {a['kit_gds']} |")
    return "\n".join(L) + "\n"


def write_report(build_dir: Path, out: Path, require_extracted: bool = False) -> Path:
    """Compare every pair and write the report to `out` (build/reports/cells_vs_kit.md)."""
    text = report_text(compare(build_dir, require_extracted=require_extracted))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
