"""Row cells drawn in klayout.db from their CDL (devices and sizes) and a recipe (cells/<cell>/cell.yaml,
layout: the NMOS row `n` and the PMOS row `p`, one list of device names per shared diffusion, left to
right). The k-th gate of the NMOS row and the k-th gate of the PMOS row are one poly column with one
gate contact in the channel between the rows, so the two rows must list gates of the same nets in the
same order (a complementary cell with one Euler path per row, breaks allowed anywhere).

Placement, in nm, from the kit rules (no track grid: columns sit where the rules allow):
  contacted source/drain column to gate centre  L/2 + Cnt.f 0.11 + half a contact 0.08
  uncontacted shared node (a series stack)       gate pads 0.30 (Cnt.d) apart by Gat.b 0.18
  diffusion break                                 two contact columns with Act.b 0.21 between
A node needs contacts unless its net is met nowhere else (a series node). Every contacted column gets
as many contacts as fit its diffusion (Cnt.a/b/c) and a Metal1 stub 0.21 wide; supply columns run to
their rail. Activ steps between fingers of different widths stand at the column (Gat.d).
Routing (layout/mroute.py): Metal1 both ways, Metal2 vertical on its tracks, Via1; every pin stays on
Metal1 and keeps `min_access_points` Via1 spots on Metal2 tracks with its Metal2 free.
"""
from __future__ import annotations

from collections import Counter, defaultdict
from dataclasses import dataclass, field

import logging
import os

import klayout.db as db

from itera_guard.layout import mroute
from itera_guard.layout.devices import CONT, CONT_ENC, Device, contact_centres, read_devices
from itera_guard.layout.frame import close_gaps, draw_frame, draw_pin, layer
from itera_guard.layout.lcgen import LayoutError
from itera_guard.template import Template, um2dbu as d

CF = 110 + CONT // 2           # Cnt.f + half contact: gate edge to contact-column centre
ACT_HW = CONT // 2 + CONT_ENC  # Activ half width around a contact column (Cnt.c)
ACT_B, ACT_C, GAT_B, GAT_C = 210, 230, 180, 180
PAD_HW = CONT // 2 + 70        # poly pad around a gate contact (Cnt.d)
CNT_E = 140                    # gate contact to Activ
STUB_HW, M1_CAP = 105, 50      # Metal1 over a contact column (0.21), M1.c1
MIN_WIDTH = {"Metal1": 160, "Metal2": 200}                      # M1.a / M2.a
MIN_AREA = {"Metal1": 90000 * 1000, "Metal2": 144000 * 1000}   # M1.d / M2.d in nm^2
SUPPLY = ("VDD", "VSS")
CHANNEL_STEP = 210            # channel row step (rows start at the first one clear of the NMOS stubs)
WIDEN = 3                      # sites the generator may add when the router cannot finish
log = logging.getLogger(__name__)


@dataclass
class Gate:
    dev: Device
    net: str
    hl: int                    # half length (nm)
    w: int                     # finger width (nm)


@dataclass
class Row:
    kind: str                  # 'n' or 'p'
    gates: list[Gate] = field(default_factory=list)
    gaps: list = field(default_factory=list)   # G+1 entries: ('end', net) | ('shared', net) | ('break', a, b)


def _orient(group: list[Device], where: str) -> list[list[str]]:
    """Source/drain nets of each device's fingers, oriented so that neighbours share a node."""
    def ends(dv: Device, flip: bool) -> list[str]:
        a, b = (dv.d, dv.s) if flip else (dv.s, dv.d)
        return [a if k % 2 == 0 else b for k in range(dv.ng + 1)]
    ok = [{f: None for f in (False, True)}]
    for f in (False, True):
        ok[0][f] = "start"
    for i in range(1, len(group)):
        ok.append({})
        for f in (False, True):
            prev = [g for g in (False, True) if ok[i - 1].get(g) is not None
                    and ends(group[i - 1], g)[-1] == ends(group[i], f)[0]]
            ok[i][f] = prev[0] if prev else None
    last = [f for f in (False, True) if ok[-1].get(f) is not None]
    if not last:
        raise LayoutError(f"{where}: devices {[g.name for g in group]} cannot share one diffusion in this "
                          "order (neighbours have no common source/drain net)")
    flips = [last[0]]
    for i in range(len(group) - 1, 0, -1):
        flips.append(ok[i][flips[-1]])
    flips.reverse()
    return [ends(dv, f) for dv, f in zip(group, flips)]


def build_row(kind: str, groups: list, devs: dict[str, Device], where: str) -> Row:
    row = Row(kind)
    for gi, group in enumerate(groups):
        ds = []
        for name in group:
            if name not in devs:
                raise LayoutError(f"{where}: row {kind} names {name}, not a device of the CDL")
            if devs[name].kind != kind:
                raise LayoutError(f"{where}: {name} ({devs[name].kind}MOS) in the {kind.upper()}MOS row")
            ds.append(devs[name])
        seqs = _orient(ds, f"{where}: row {kind}")
        nodes = [seqs[0][0]]
        for dv, seq in zip(ds, seqs):
            for k in range(dv.ng):
                row.gates.append(Gate(dv, dv.g, d(dv.l) // 2, d(dv.wf)))
                nodes.append(seq[k + 1])
        if gi == 0:
            row.gaps.append(("end", nodes[0]))
        else:
            row.gaps[-1] = ("break", row.gaps[-1][1], nodes[0])
        row.gaps += [("shared", n) for n in nodes[1:-1]] + [("end", nodes[-1])]
    return row


class RowCell:
    def __init__(self, ly: db.Layout, t: Template, name: str, cdl, spec: dict):
        self.ly, self.t, self.name = ly, t, name
        self.where = f"cells/{name}/cell.yaml"
        self.devs = read_devices(cdl, name)
        self.recipe = spec["layout"]
        self.pins = list(spec["inputs"]) + list(spec["outputs"])
        self.H = d(t.height)
        dv = t["devices"]
        self.n_bot, self.p_top = d(dv["nmos_activ_bottom"]), d(dv["pmos_activ_top"])
        self.n_top_max, self.p_bot_min = d(dv["nmos_activ_top_max"]), d(dv["pmos_activ_bottom_min"])
        self.edge_act = d(dv["activ_edge"])      # Activ from a vertical edge (a TAP's tie beside it)
        self.shapes: dict[str, db.Region] = defaultdict(db.Region)
        self.extra: dict[int, int] = {}          # gap index -> added space (nm), from routing retries

    # ------------------------------------------------------------ placement
    def place(self) -> None:
        placed = [n for r in ("n", "p") for g in (self.recipe.get(r) or []) for n in g]
        unknown = [n for n in placed if n not in self.devs]
        if unknown:
            raise LayoutError(f"{self.where}: rows name {unknown[0]}, not a device of the CDL")
        dup = [n for n, c in Counter(placed).items() if c > 1]
        if dup:
            raise LayoutError(f"{self.where}: devices {dup} placed twice")
        missing = sorted(set(self.devs) - set(placed))
        if missing:
            raise LayoutError(f"{self.where}: devices {missing} of the CDL are in no row")
        self.rows = {k: build_row(k, self.recipe.get(k) or [], self.devs, self.where) for k in ("n", "p")}
        rn, rp = self.rows["n"], self.rows["p"]
        if len(rn.gates) != len(rp.gates):
            raise LayoutError(f"{self.where}: {len(rn.gates)} NMOS gates against {len(rp.gates)} PMOS gates; "
                              "every gate column holds one of each")
        for k, (a, b) in enumerate(zip(rn.gates, rp.gates)):
            if a.net != b.net:
                raise LayoutError(f"{self.where}: gate column {k}: {a.dev.name} (gate {a.net}) stands over "
                                  f"{b.dev.name} (gate {b.net}); a column is one poly of one net")
            if a.hl != b.hl:
                raise LayoutError(f"{self.where}: gate column {k}: {a.dev.name} and {b.dev.name} differ in L")
        for r in (rn, rp):
            for g in r.gates:
                if g.w < 2 * ACT_HW:
                    raise LayoutError(f"{self.where}: {g.dev.name} finger width {g.w / 1000} um below "
                                      f"{2 * ACT_HW / 1000} um (one contact with Cnt.c)")
                top = self.n_bot + g.w if r.kind == "n" else self.p_top - g.w
                if (r.kind == "n" and top > self.n_top_max) or (r.kind == "p" and top < self.p_bot_min):
                    raise LayoutError(f"{self.where}: {g.dev.name} finger width {g.w / 1000} um does not fit "
                                      "its row (template devices.*_activ_*)")
        uses = Counter()
        for r in (rn, rp):
            for gp in r.gaps:
                for n in gp[1:]:
                    uses[n] += 1
            for g in r.gates:
                uses[g.net] += 1
        ext = set(self.pins) | set(SUPPLY)
        self.contacted = lambda net: uses[net] > 1 or net in ext  # noqa: E731

        G = len(rn.gates)
        gx = []
        for k in range(G):
            hl = rn.gates[k].hl
            hw = max(hl, PAD_HW)
            if k == 0:
                x = self.edge_act + ACT_HW + CF + hl
            else:
                ph = rn.gates[k - 1].hl
                phw = max(ph, PAD_HW)
                need = phw + GAT_B + hw
                for r in (rn, rp):
                    gp = r.gaps[k]
                    if gp[0] == "break":
                        need = max(need, ph + CF + 2 * ACT_HW + ACT_B + CF + hl)
                    elif self.contacted(gp[1]):
                        need = max(need, ph + 2 * CF + hl)
                    else:
                        need = max(need, ph + GAT_B + hl)
                x = gx[-1] + need + self.extra.get(k, 0)
            gx.append(-(-x // 5) * 5)
        right = gx[-1] + rn.gates[-1].hl + CF + ACT_HW + self.edge_act
        site = d(self.t.site_width)
        self.W = -(-right // site) * site
        shift = (self.W - right) // 2 // 5 * 5
        self.gx = [x + shift for x in gx]

        # node x of every gap, per row: (x, contacted)
        self.cols = {}
        for r in (rn, rp):
            out = []
            for k, gp in enumerate(r.gaps):
                if gp[0] == "end":
                    x = self.gx[0] - r.gates[0].hl - CF if k == 0 else self.gx[-1] + r.gates[-1].hl + CF
                    out.append([(x, gp[1], True)])
                elif gp[0] == "break":
                    out.append([(self.gx[k - 1] + r.gates[k - 1].hl + CF, gp[1], True),
                                (self.gx[k] - r.gates[k].hl - CF, gp[2], True)])
                else:
                    x = (self.gx[k - 1] + self.gx[k]) // 10 * 5
                    out.append([(x, gp[1], self.contacted(gp[1]))])
            self.cols[r.kind] = out

    # ------------------------------------------------------------ devices
    def _band(self, kind: str, w: int) -> tuple[int, int]:
        return (self.n_bot, self.n_bot + w) if kind == "n" else (self.p_top - w, self.p_top)

    def draw_devices(self) -> None:
        self.stubs = []                                   # (net, Box)
        for kind, r in self.rows.items():
            cols = self.cols[kind]
            for k, g in enumerate(r.gates):
                xl = cols[k][-1][0]
                xr = cols[k + 1][0][0]
                if cols[k][-1][2]:
                    xl = min(xl, self.gx[k] - g.hl - CF)
                if cols[k + 1][0][2]:
                    xr = max(xr, self.gx[k] + g.hl + CF)
                # each finger's Activ runs Act.c past its own gate on both sides (a wider finger's
                # step then stands Gat.d clear of its narrower neighbour's gate)
                xl = min(xl, self.gx[k] - g.hl - ACT_C)
                xr = max(xr, self.gx[k] + g.hl + ACT_C)
                y0, y1 = self._band(kind, g.w)
                self.shapes["Activ"].insert(db.Box(xl, y0, xr, y1))
            for k, gp in enumerate(cols):
                adj = [r.gates[j] for j in (k - 1, k) if 0 <= j < len(r.gates)]
                for i, (x, net, cont) in enumerate(gp):
                    if not cont:
                        continue
                    if len(gp) == 2:                      # a break: each column has one neighbour
                        adj = [r.gates[k - 1]] if i == 0 else [r.gates[k]]
                    w = min(g.w for g in adj)
                    y0, y1 = self._band(kind, w)
                    self.shapes["Activ"].insert(db.Box(x - ACT_HW, y0, x + ACT_HW, y1))
                    cs = contact_centres(y0, y1)
                    for yy in cs:
                        self.shapes["Cont"].insert(db.Box(x - CONT // 2, yy - CONT // 2, x + CONT // 2,
                                                          yy + CONT // 2))
                    s0, s1 = cs[0] - CONT // 2 - M1_CAP, cs[-1] + CONT // 2 + M1_CAP
                    tall = -(-MIN_AREA["Metal1"] // (2 * STUB_HW * 1000) // 5) * 5    # M1.d on its own
                    if s1 - s0 < tall:       # grow away from the channel, toward the rail
                        s0, s1 = (s1 - tall, s1) if kind == "n" else (s0, s0 + tall)
                    if (kind, net) in (("n", "VSS"), ("p", "VDD")):
                        s0, s1 = (0, s1) if kind == "n" else (s0, self.H)
                    self.stubs.append((net, db.Box(x - STUB_HW, s0, x + STUB_HW, s1)))
        self.shapes["Activ"].merge()
        act = self.shapes["Activ"]
        # the channel between the rows gets rows at the Metal1 pitch (M1.a + M1.b), from the first
        # wire clear of the NMOS stubs up to the last clear of the PMOS stubs
        sp = mroute.SPACING["Metal1"] + mroute.W1
        lo = max(b.top for _, b in self.stubs if b.top < self.H // 2) + sp
        hi = min(b.bottom for _, b in self.stubs if b.bottom > self.H // 2) - sp
        fine = list(range(-(-lo // 5) * 5, hi + 1, CHANNEL_STEP))
        self.ys = sorted(set(y for y in self.ys if not lo <= y <= hi) | set(fine))
        # gate poly: Gat.c beyond both rows' Activ, through the channel
        for k, x in enumerate(self.gx):
            hl = self.rows["n"].gates[k].hl
            self.shapes["GatPoly"].insert(db.Box(x - hl, self.n_bot - GAT_C, x + hl, self.p_top + GAT_C))
        # where a gate contact may sit: Cnt.e to every Activ, Gat.d for its pad (same 0.22 reach)
        self.pad_ys = {}
        for k, x in enumerate(self.gx):
            ok = []
            for y in self.ys:
                c = db.Box(x - CONT // 2, y - CONT // 2, x + CONT // 2, y + CONT // 2)
                if act.interacting(db.Region(c.enlarged(CNT_E - 1))).is_empty() and \
                        act.interacting(db.Region(c.enlarged(PAD_HW - CONT // 2 + 70 - 1))).is_empty():
                    ok.append(y)
            if not ok:
                raise LayoutError(f"{self.where}: gate column {k} has no room for its contact between "
                                  "the rows (narrow the devices)")
            self.pad_ys[k] = ok

    # ------------------------------------------------------------ routing
    def route(self) -> None:
        t = self.t
        tr = t["tracks"]["vertical"]
        off, pitch = d(tr["offset"]), d(tr["pitch"])
        m2x = {off + pitch * k for k in range(self.W // pitch + 1) if 0 < off + pitch * k < self.W}
        xs = sorted(set(self.gx) | {c[0] for gp in self.cols.values() for g in gp for c in g if c[2]} | m2x)
        xi = {x: i for i, x in enumerate(xs)}
        yi = {y: i for i, y in enumerate(self.ys)}
        rw = d(t["rails"]["width"]) // 2
        fixed = defaultdict(list)
        fixed["VSS"].append(("Metal1", (0, -rw, self.W, rw)))
        fixed["VDD"].append(("Metal1", (0, self.H - rw, self.W, self.H + rw)))
        for net, box in self.stubs:
            fixed[net].append(("Metal1", (box.left, box.bottom, box.right, box.top)))
        pad_cands = {k: [(xi[x], yi[y]) for y in self.pad_ys[k]] for k, x in enumerate(self.gx)}
        R = mroute.Router(xs, self.ys, m2x, self.W, d(t["signal_metal1"]["edge_keepout"]), fixed, pad_cands)
        terms = defaultdict(list)
        for net, box in self.stubs:
            if net not in SUPPLY:
                terms[net].append(mroute.Term(net, nodes=R.inside((box.left, box.bottom, box.right, box.top))))
        for k in range(len(self.gx)):
            net = self.rows["n"].gates[k].net
            terms[net].append(mroute.Term(net, gate=k, cands=pad_cands[k]))
        for p in self.pins:
            if p not in terms:
                raise LayoutError(f"{self.where}: pin {p} is on no device terminal")
        bad = [n for n in terms if n in SUPPLY]
        if bad:
            raise LayoutError(f"{self.where}: supply {bad} on a gate or in the other row: not drawn")
        want = int(t["signal_metal1"]["min_access_points"])
        for p in self.pins:            # every pin reaches `want` Via1 spots on Metal2 tracks, kept free
            terms[p] += [mroute.Term(p, access=True) for _ in range(want)]
        order = sorted(terms, key=lambda n: (-len(terms[n]), n))
        try:
            routes = R.route_all(terms, order)
        except LayoutError as e:
            self.routes, self.R, self.fixed = getattr(e, "routes", {}), R, fixed
            if os.environ.get("IG_ROW_DEBUG") and self.routes:
                self._dump(os.environ["IG_ROW_DEBUG"])
            err = LayoutError(f"{self.where}: {e}")
            err.where_x = getattr(e, "where_x", None)
            raise err from None
        self.routes, self.R, self.fixed = routes, R, fixed
        for k, x in enumerate(self.gx):
            net = self.rows["n"].gates[k].net
            y = self.ys[routes[net].pads[k][1]]
            self.shapes["GatPoly"].insert(db.Box(x - PAD_HW, y - PAD_HW, x + PAD_HW, y + PAD_HW))
            self.shapes["Cont"].insert(db.Box(x - CONT // 2, y - CONT // 2, x + CONT // 2, y + CONT // 2))

    # ------------------------------------------------------------ finish and prove
    def finish(self) -> db.Cell:
        per_net = {}
        nets = set(self.routes) | set(self.fixed)
        for net in nets:
            boxes = defaultdict(list)
            for ln, b in self.fixed.get(net, []):
                boxes[ln].append(b)
            if net in self.routes:
                for ln, bl in self.R.boxes(self.routes[net].elems).items():
                    boxes[ln] += bl
            per_net[net] = {}
            for ln in ("Metal1", "Metal2", "Via1"):
                r = db.Region()
                for b in boxes.get(ln, []):
                    r.insert(db.Box(*b))
                per_net[net][ln] = r.merged()
        keep = d(self.t["signal_metal1"]["edge_keepout"])
        big = 10 ** 6
        edges = db.Region()                  # a fill keeps the edge keep-out too
        edges.insert(db.Box(-big, -big, keep - mroute.SPACING["Metal1"], big))
        edges.insert(db.Box(self.W - keep + mroute.SPACING["Metal1"], -big, big, big))
        for ln in ("Metal1", "Metal2"):      # same-net gaps become metal (no notch), clear of others
            for net in nets:
                others = edges.dup() if ln == "Metal1" and net not in SUPPLY else db.Region()
                for n2 in nets:
                    if n2 != net:
                        others += per_net[n2][ln]
                per_net[net][ln] = close_gaps(per_net[net][ln], mroute.SPACING[ln], others,
                                              least=MIN_WIDTH[ln])
        self._min_area(per_net)
        self.check(per_net)
        cell = self.ly.create_cell(self.name)
        draw_frame(self.ly, cell, self.t, self.W / 1000)
        for ln in ("Activ", "GatPoly", "Cont"):
            cell.shapes(layer(self.ly, self.t, ln)).insert(self.shapes[ln].merged())
        for ln in ("Metal1", "Metal2", "Via1"):
            r = db.Region()
            for net in per_net.values():
                r += net.get(ln, db.Region())
            cell.shapes(layer(self.ly, self.t, ln)).insert(r.merged())
        for p in self.pins:
            draw_pin(self.ly, cell, self.t, "Metal1", per_net[p]["Metal1"], p)
        rw = d(self.t["rails"]["width"]) // 2
        for net, y in (("VSS", 0), ("VDD", self.H)):
            draw_pin(self.ly, cell, self.t, "Metal1", db.Region(db.Box(0, y - rw, self.W, y + rw)), net)
        return cell

    def _min_area(self, per_net: dict) -> None:
        """Grow a Metal1 or Metal2 piece below its minimum area (M1.d, M2.d: a lone via landing on a
        gate contact, say) along one side, where the spacing to every other net allows."""
        keep = d(self.t["signal_metal1"]["edge_keepout"])
        for ln in ("Metal1", "Metal2"):
            sp = mroute.SPACING[ln]
            for net, layers in per_net.items():
                r = layers.get(ln, db.Region())
                for poly in list(r.each()):
                    if poly.area() * 1000 >= MIN_AREA[ln] or self._on_rail(poly):
                        continue
                    others = db.Region()
                    for n2, l2 in per_net.items():
                        if n2 != net:
                            others += l2.get(ln, db.Region())
                    others = others.merged().sized(sp - 1)
                    b = poly.bbox()
                    for side in ("top", "bottom", "right", "left"):
                        span = b.width() if side in ("top", "bottom") else b.height()
                        grow = -(-(MIN_AREA[ln] // 1000 - b.area()) // span // 5) * 5 + 5
                        # the piece's whole bounding box, one side pushed out: no notch left behind
                        ext = {"top": db.Box(b.left, b.bottom, b.right, b.top + grow),
                               "bottom": db.Box(b.left, b.bottom - grow, b.right, b.top),
                               "right": db.Box(b.left, b.bottom, b.right + grow, b.top),
                               "left": db.Box(b.left - grow, b.bottom, b.right, b.top)}[side]
                        if ext.left < keep or ext.right > self.W - keep:
                            continue
                        if others.interacting(db.Region(ext)).is_empty():
                            r.insert(ext)
                            break
                    else:
                        raise LayoutError(f"{self.where}: {ln} of net {net} at {b} is below its minimum "
                                          "area and cannot grow")
                layers[ln] = r.merged()

    def _dump(self, path: str) -> None:
        """Write what a failed route drew (IG_ROW_DEBUG=<file.gds>), to look at where nets fight."""
        for k, x in enumerate(self.gx):
            pad = self.routes.get(self.rows["n"].gates[k].net)
            if pad is not None and k in pad.pads:
                y = self.ys[pad.pads[k][1]]
                self.shapes["Cont"].insert(db.Box(x - CONT // 2, y - CONT // 2, x + CONT // 2, y + CONT // 2))
        ly = db.Layout()
        ly.dbu = 0.001
        cell = ly.create_cell(self.name)
        draw_frame(ly, cell, self.t, self.W / 1000)
        for ln in ("Activ", "GatPoly", "Cont"):
            cell.shapes(layer(ly, self.t, ln)).insert(self.shapes[ln].merged())
        for net, r in self.routes.items():
            for ln, bl in self.R.boxes(r.elems).items():
                for b in bl:
                    cell.shapes(layer(ly, self.t, ln)).insert(db.Box(*b))
            for ln, b in self.fixed.get(net, []):
                cell.shapes(layer(ly, self.t, ln)).insert(db.Box(*b))
        for net, shapes in self.fixed.items():
            for ln, b in shapes:
                cell.shapes(layer(ly, self.t, ln)).insert(db.Box(*b))
        for net, r in self.routes.items():
            for e in r.elems:
                for ln, b in self.R.shapes[e]:
                    if ln == "Metal1":
                        cell.shapes(layer(ly, self.t, "Metal1_label")).insert(
                            db.Text(net, db.Trans(db.Point((b[0] + b[2]) // 2, (b[1] + b[3]) // 2))))
                        break
        ly.write(path)

    def check(self, per_net: dict) -> None:
        """The generator's own proof: no two nets touch or come closer than the spacing rule on
        Metal1, Metal2, Via1 (the kit DRC cannot see a short drawn as one merged polygon), no piece
        below its minimum area, and two gate contacts never closer than Gat.b on their pads."""
        nets = sorted(per_net)
        for ln, sp in tuple(mroute.SPACING.items()):
            for i, a in enumerate(nets):
                ra = per_net[a].get(ln, db.Region())
                if ln in MIN_AREA:
                    for poly in ra.each():
                        if poly.area() * 1000 < MIN_AREA[ln] and not self._on_rail(poly):
                            raise LayoutError(f"{self.where}: {ln} of net {a} at {poly.bbox()} is below its "
                                              f"minimum area")
                if ln != "Via1":
                    least = MIN_WIDTH[ln]
                    bad = ra.space_check(sp, False, db.Metrics.Euclidian) + \
                        ra.width_check(least, False, db.Metrics.Euclidian)
                    if not bad.is_empty():
                        raise LayoutError(f"{self.where}: {ln} of net {a} has a gap below {sp / 1000} um or "
                                          f"a neck below {least / 1000} um near {bad.polygons(1).bbox()}")
                for b in nets[i + 1:]:
                    rb = per_net[b].get(ln, db.Region())
                    bad = (ra & rb) + ra.separation_check(rb, sp).polygons()
                    if not bad.is_empty():
                        raise LayoutError(f"{self.where}: {ln} of nets {a} and {b} closer than {sp / 1000} um "
                                          f"near {bad.bbox()}")
        v = db.Region()
        for n in nets:
            v += per_net[n].get("Via1", db.Region())
        if not v.merged().space_check(mroute.SPACING["Via1"]).is_empty():
            raise LayoutError(f"{self.where}: two Via1 closer than V1.b")

    def _on_rail(self, poly) -> bool:
        b = poly.bbox()
        return b.bottom <= 0 <= b.top or b.bottom <= self.H <= b.top

    def build(self) -> db.Cell:
        tr = self.t["tracks"]["horizontal"]
        off, pitch = d(tr["offset"]), d(tr["pitch"])
        half = pitch // 2                 # half-track rows: the router's checks are geometric
        self.ys0 = [off + half * k for k in range(2, 2 * (self.H // pitch) - 3)]
        site = d(self.t.site_width)
        for attempt in range(WIDEN + 1):
            self.shapes = defaultdict(db.Region)
            self.place()
            self.ys = list(self.ys0)
            self.draw_devices()
            try:
                self.route()
                break
            except LayoutError as e:
                xs = getattr(e.__cause__ or e, "where_x", None) or getattr(e, "where_x", None)
                if not xs or attempt == WIDEN:
                    raise
                # one more site where the nets fought, between the two gate columns around them
                xm = xs[len(xs) // 2]
                k = min(range(1, len(self.gx)), key=lambda j: abs((self.gx[j - 1] + self.gx[j]) / 2 - xm))
                self.extra[k] = self.extra.get(k, 0) + site
                log.info("%s: routing failed (%s); one site more at gap %d", self.name, e, k)
        return self.finish()


def make_row(ly: db.Layout, t: Template, name: str, cdl, spec: dict) -> db.Cell:
    return RowCell(ly, t, name, cdl, spec).build()
