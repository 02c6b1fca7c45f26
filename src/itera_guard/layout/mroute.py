"""In-cell router of the row-cell generator (layout/row.py): Metal1 and Metal2 in both directions (Metal2
cheapest vertically on its tracks, since the block router uses those), joined by Via1, on a grid whose
x lines are the cell's contact and gate columns plus the Metal2 tracks and whose y lines run at half the
horizontal track pitch (the channel's from the first row clear of the contact columns).

Every piece a route can use is an element drawn as boxes exactly as it will be in the GDS: a Metal1
wire between two neighbouring nodes (0.16 wide, square ends), a via (Via1 0.19, Metal1 and Metal2
landings with V1.c1 end caps), a Metal2 wire between two nodes (0.21 wide, V1.c1 end caps), a gate
contact's Metal1 pad. Two elements conflict when they would break the kit spacing (M1.b 0.18, M2.b 0.21,
V1.b 0.22, euclidean) if owned by different nets; that table is computed once per cell. Fixed shapes
(contact columns, rails, the edge keep-out) are hard obstacles for every other net.

Nets are routed by negotiated congestion (PathFinder): each net as a tree grown by Dijkstra from the
terminals reached to the nearest one not reached, other nets' elements costing more each round and
each element's history growing while it is fought over, until no two nets conflict (a bounded number
of rounds) and no same-net gap or neck is left that cannot be filled clear of the other nets. A terminal
is a fixed Metal1 shape (every node inside it), a gate column (a set of candidate contact spots in the
channel: the contact goes where the route lands), or a pin's access spot (any Via1 spot on a Metal2 track,
reached on Metal1, whose Metal2 landing no Metal2 of the cell, of any net, comes near).
"""
from __future__ import annotations

import heapq
import math
from collections import defaultdict
from dataclasses import dataclass, field

from itera_guard.layout.lcgen import LayoutError

SPACING = {"Metal1": 180, "Metal2": 210, "Via1": 220}     # M1.b, M2.b, V1.b
W1 = 80                                 # half width of a routed Metal1 wire (M1.a 0.16)
W2 = 105                                # half width of Metal2 (0.21: V1.c 0.01 around the via)
VIA = 95                                # half Via1 (V1.a 0.19)
LAND1 = 145                             # Metal1 around a via: V1.c1 0.05 end caps both ways
CAP2 = 145                              # Metal2 beyond its last via centre (V1.c1 0.05)
PAD1 = (130, 80)                        # Metal1 over a gate contact: 0.26 x 0.16 (M1.c1 along x)
COST_M2 = 2                             # per nm, against 1 for Metal1
COST_M2_OFF = 3                         # per nm of Metal2 off the Metal2 tracks
COST_M2_H = 1.2                         # per nm of horizontal Metal2
COST_VIA = 800
ROUNDS = 60                             # negotiation rounds at most
PRES_GROWTH = 1.8                       # present-congestion factor per round
HIST_STEP = 1000.0                      # history cost added to a fought-over element per round
BUCKET = 1000
VIA_KINDS = (("v", "v"), ("v", "h"), ("h", "v"), ("h", "h"))


Box = tuple  # (left, bottom, right, top) in nm


def _dist(a: Box, b: Box) -> float:
    dx = max(0, a[0] - b[2], b[0] - a[2])
    dy = max(0, a[1] - b[3], b[1] - a[3])
    if dx == 0 and dy == 0:
        return -1.0          # touching or overlapping
    return math.hypot(dx, dy)


@dataclass
class Term:
    net: str
    nodes: list = field(default_factory=list)    # (xi, yi) nodes inside a fixed shape
    gate: int | None = None                      # gate column index
    cands: list = field(default_factory=list)    # candidate (xi, yi) contact spots of a gate
    access: bool = False                         # a pin's access spot: any free Via1 spot on a track


@dataclass
class NetRoute:
    net: str
    elems: set = field(default_factory=set)
    pads: dict = field(default_factory=dict)     # gate index -> (xi, yi)
    access: list = field(default_factory=list)   # (xi, yi) Via1 access spots kept free (pins)


class Owners(defaultdict):
    """element -> set of nets owning it (route_all's table), with the counts _cost needs kept as
    elements are taken and given up: for each element e and net, how many of e's conflicting
    elements that net owns (all, and of them access spots), and how many of its Via1 neighbours;
    and the number of (element, owner) pairs among e's conflicting elements. _cost reads these
    instead of walking e's conflict set; the cost is the same number either way."""

    def __init__(self, conf, vconf):
        super().__init__(set)
        self.conf, self.vconf = conf, vconf
        self.tot = defaultdict(int)                          # e -> pairs (f, owner) over f in conf[e]
        self.near = defaultdict(lambda: defaultdict(int))    # e -> net -> f in conf[e] owned by net
        self.near_acc = defaultdict(lambda: defaultdict(int))  # ... of them access spots
        self.vnear = defaultdict(lambda: defaultdict(int))   # e -> net -> f in vconf[e] owned by net

    def _count(self, f, net, k: int) -> None:
        acc = f[0] == "acc"
        for e in self.conf.get(f, ()):     # conf and vconf are symmetric
            self.tot[e] += k
            self.near[e][net] += k
            if acc:
                self.near_acc[e][net] += k
        for e in self.vconf.get(f, ()):
            self.vnear[e][net] += k

    def take(self, e, net) -> None:
        if net not in self[e]:
            self[e].add(net)
            self._count(e, net, 1)

    def give_up(self, e, net) -> None:
        if net in self.get(e, ()):
            self[e].discard(net)
            self._count(e, net, -1)


class Router:
    """xs, ys: grid lines (nm); m2_x: the x of the Metal2 tracks; fixed: {net: [(layer, box)]} hard
    shapes; keepout: no signal Metal1 within this distance of the vertical edges x=0 and x=width."""

    def __init__(self, xs, ys, m2_x, width: int, keepout: int, fixed: dict, pad_cands: dict):
        self.xs, self.ys = list(xs), list(ys)
        self.on_track = {i for i, x in enumerate(self.xs) if x in m2_x}
        # Metal2 may run on any column (a via straight onto a contact column or a gate contact);
        # off the Metal2 tracks it costs more, since it blocks two of the block router's tracks
        self.m2_xi = list(range(len(self.xs)))
        self.width, self.keepout = width, keepout
        self.fixed = fixed
        self.pad_cands = pad_cands                  # gate index -> [(xi, yi)]
        self.acc_nodes = [(i, j) for i in sorted(self.on_track) for j in range(len(self.ys))]
        self.shapes: dict = {}                      # element -> [(layer, box)]
        self._make_elements()
        self._conflicts()

    # ------------------------------------------------------------ elements
    def pt(self, n):
        return self.xs[n[0]], self.ys[n[1]]

    def _make_elements(self) -> None:
        nx, ny = len(self.xs), len(self.ys)
        for i in range(nx):
            for j in range(ny):
                x, y = self.xs[i], self.ys[j]
                if i + 1 < nx:
                    x2 = self.xs[i + 1]
                    self.shapes[("m1", (i, j), (i + 1, j))] = [("Metal1", (x - W1, y - W1, x2 + W1, y + W1))]
                    self.shapes[("m2", (i, j), (i + 1, j))] = [("Metal2", (x - CAP2, y - W2, x2 + CAP2, y + W2))]
                if j + 1 < ny:
                    y2 = self.ys[j + 1]
                    self.shapes[("m1", (i, j), (i, j + 1))] = [("Metal1", (x - W1, y - W1, x + W1, y2 + W1))]
                    if i in self.m2_xi:
                        self.shapes[("m2", (i, j), (i, j + 1))] = [("Metal2", (x - W2, y - CAP2, x + W2, y2 + CAP2))]
                if i in self.m2_xi:
                    # a via's Metal1 and Metal2 landings each 0.21 x 0.29, end caps along y (v) or x (h)
                    land = {"v": (VIA + 10, LAND1), "h": (LAND1, VIA + 10)}
                    for o1, (a1, b1) in land.items():
                        for o2, (a2, b2) in land.items():
                            self.shapes[("via", (i, j), o1, o2)] = [
                                ("Via1", (x - VIA, y - VIA, x + VIA, y + VIA)),
                                ("Metal1", (x - a1, y - b1, x + a1, y + b1)),
                                ("Metal2", (x - a2, y - b2, x + a2, y + b2))]
                self.shapes[("node", (i, j))] = [("Metal1", (x - W1, y - W1, x + W1, y + W1))]
        for i in self.on_track:
            for j in range(ny):
                x, y = self.xs[i], self.ys[j]
                for o, (hx, hy) in (("v", (VIA + 10, LAND1)), ("h", (LAND1, VIA + 10))):
                    self.shapes[("acc", (i, j), o)] = [    # landing 0.21 x 0.29 either way (V1.c/V1.c1)
                        ("Metal1", (x - hx, y - hy, x + hx, y + hy)),
                        ("Via1", (x - VIA, y - VIA, x + VIA, y + VIA)),
                        ("Metal2", (x - W2, y - CAP2, x + W2, y + CAP2))]
        for k, cands in self.pad_cands.items():
            for n in cands:
                x, y = self.pt(n)
                self.shapes[("pad", k, n)] = [("Metal1", (x - PAD1[0], y - PAD1[1], x + PAD1[0], y + PAD1[1]))]

    def _conflicts(self) -> None:
        """conf[e]: elements that may not belong to another net at once; hard[e]: fixed nets that e
        comes too close to (e is forbidden to every other net)."""
        import numpy as np

        def near(a, b, sp):
            """Pairwise mask: box rows of a (n x 4) closer than sp to those of b (m x 4), euclidean
            (touching or overlapping counts; integer nm, so the squares are exact)."""
            dx = np.maximum(0, np.maximum(a[:, None, 0] - b[None, :, 2], b[None, :, 0] - a[:, None, 2]))
            dy = np.maximum(0, np.maximum(a[:, None, 1] - b[None, :, 3], b[None, :, 1] - a[:, None, 3]))
            return dx * dx + dy * dy < sp * sp

        grid = defaultdict(list)
        for e, boxes in self.shapes.items():
            for ln, b in boxes:
                for bx in range((b[0] - 300) // BUCKET, (b[2] + 300) // BUCKET + 1):
                    for by in range((b[1] - 300) // BUCKET, (b[3] + 300) // BUCKET + 1):
                        grid[(ln, bx, by)].append((e, b))
        self.conf = defaultdict(set)
        for key, items in grid.items():
            boxes = np.array([b for _, b in items], dtype=np.int64)
            ids = [e for e, _ in items]
            hit = near(boxes, boxes, SPACING[key[0]])
            for a, b in zip(*np.nonzero(np.triu(hit, 1))):
                ea, eb = ids[a], ids[b]
                if ea != eb:
                    self.conf[ea].add(eb)
                    self.conf[eb].add(ea)
        # Via1 to Via1 holds within a net too (V1.b)
        self.vconf = defaultdict(set)
        for e in self.conf:
            if e[0] == "via":
                for f in self.conf[e]:
                    if f[0] == "via" and _dist(self.shapes[e][0][1], self.shapes[f][0][1]) < SPACING["Via1"]:
                        self.vconf[e].add(f)
        self.hard = defaultdict(set)
        fixed = [(net, ln, b) for net, shapes in self.fixed.items() for ln, b in shapes] + self._edge_boxes()
        for ln in sorted({ln for _, ln, _ in fixed}):
            fl = [(net, b) for net, l2, b in fixed if l2 == ln]
            mine = [(e, b) for e, boxes in self.shapes.items() for l2, b in boxes if l2 == ln]
            if not mine:
                continue
            hit = near(np.array([b for _, b in mine], dtype=np.int64), np.array([b for _, b in fl], dtype=np.int64),
                       SPACING[ln])
            for a, b in zip(*np.nonzero(hit)):
                self.hard[mine[a][0]].add(fl[b][0])

    def _edge_boxes(self) -> list:
        """The vertical-edge keep-out as fixed Metal1 of no net: kept at M1.b, so signal Metal1 stays
        `keepout` from each edge."""
        big, sp = 10 ** 6, SPACING["Metal1"]
        return [("_edge", "Metal1", (-big, -big, self.keepout - sp, big)),
                ("_edge", "Metal1", (self.width - self.keepout + sp, -big, big, big))]

    def inside(self, box: Box) -> list:
        """Nodes whose point lies inside (or on the edge of) a fixed box."""
        return [(i, j) for i, x in enumerate(self.xs) if box[0] <= x <= box[2]
                for j, y in enumerate(self.ys) if box[1] <= y <= box[3]]

    # ------------------------------------------------------------ search
    def _cost(self, e, net, base, owners, hist, pres) -> float | None:
        h = self.hard.get(e)
        if h and (len(h) > 1 or net not in h):
            return None
        c = base + hist.get(e, 0.0)
        own_keep = e[0] in ("m2", "via", "acc")
        if isinstance(owners, Owners):           # the kept counts (route_all's table)
            near = owners.near.get(e)
            same = near.get(net, 0) if near else 0
            n = owners.tot.get(e, 0) - same
            if e[0] == "via":
                vn = owners.vnear.get(e)
                n += vn.get(net, 0) if vn else 0
            if own_keep and same:
                na = owners.near_acc.get(e)
                same_acc = na.get(net, 0) if na else 0
                n += same - same_acc if e[0] == "acc" else same_acc
            return c + pres * n * (base + 200)
        n = 0
        if e[0] == "via":
            n += sum(1 for f in self.vconf.get(e, ()) if net in owners.get(f, ()))
        for f in self.conf.get(e, ()):
            for o in owners.get(f, ()):
                if o != net or (own_keep and (f[0] == "acc") != (e[0] == "acc")):
                    n += 1
        return c + pres * n * (base + 200)

    def _steps(self, node, net, owners, hist, pres):
        layer, i, j = node
        if layer == 1:
            for m in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
                if 0 <= m[0] < len(self.xs) and 0 <= m[1] < len(self.ys):
                    a, b = min((i, j), m), max((i, j), m)
                    e = ("m1", a, b)
                    (xa, ya), (xb, yb) = self.pt(a), self.pt(b)
                    c = self._cost(e, net, abs(xa - xb) + abs(ya - yb), owners, hist, pres)
                    if c is not None:
                        yield (1,) + m, c, e
        if i in self.m2_xi:
            for o in VIA_KINDS:
                e = ("via", (i, j)) + o
                c = self._cost(e, net, COST_VIA, owners, hist, pres)
                if c is not None:
                    yield (3 - layer, i, j), c, e
        if layer == 2:
            for m in ((i, j + 1), (i, j - 1), (i + 1, j), (i - 1, j)):
                if 0 <= m[0] < len(self.xs) and 0 <= m[1] < len(self.ys):
                    a, b = min((i, j), m), max((i, j), m)
                    e = ("m2", a, b)
                    if a[0] != b[0]:
                        f = COST_M2_H
                    else:
                        f = COST_M2 if i in self.on_track else COST_M2_OFF
                    (xa, ya), (xb, yb) = self.pt(a), self.pt(b)
                    c = self._cost(e, net, f * (abs(xa - xb) + abs(ya - yb)), owners, hist, pres)
                    if c is not None:
                        yield (2,) + m, c, e

    def _path(self, sources, targets, net, owners, hist, pres, entry=None, m1_only=False):
        """Cheapest path from the tree (sources: node -> cost) to a target node, the target's own
        entry cost (its gate contact or access spot) included. Returns (target node, elements)."""
        entry = entry or {}
        dist = dict(sources)
        prev = {}
        heap = [(c, n) for n, c in sources.items()]
        heapq.heapify(heap)
        done = set()
        while heap:
            c, n = heapq.heappop(heap)
            if n[0] == 9:                        # a target reached with its entry cost paid
                m, elems = n[1:], []
                while m in prev:
                    m, e = prev[m]
                    elems.append(e)
                return n[1:], elems
            if c > dist.get(n, math.inf) or n in done:
                continue
            done.add(n)
            if n in targets:
                heapq.heappush(heap, (c + entry.get(n, 0.0), (9,) + n))
            for m, w, e in self._steps(n, net, owners, hist, pres):
                if m1_only and m[0] != 1:
                    continue
                nc = c + w
                if nc < dist.get(m, math.inf):
                    dist[m] = nc
                    prev[m] = (n, e)
                    heapq.heappush(heap, (nc, m))
        return None, None

    def _entry(self, t: Term, net, owners, hist, pres, taken=()) -> dict:
        """{node: (cost, pad element or None)} where a route may join terminal t."""
        if t.access:
            out = {}
            for n in self.acc_nodes:
                x, y = self.pt(n)
                if any(abs(x - a) < 2 * VIA + SPACING["Via1"] and abs(y - b) < 2 * VIA + SPACING["Via1"]
                       for a, b in (self.pt(m[0]) for m in taken)):
                    continue
                for o in ("v", "h"):
                    e = ("acc", n, o)
                    c = self._cost(e, net, 0, owners, hist, pres)
                    if c is not None and ((1,) + n not in out or c < out[(1,) + n][0]):
                        out[(1,) + n] = (c, e)
            return out
        if t.gate is None:
            return {(1,) + n: (0.0, None) for n in t.nodes}
        out = {}
        for n in t.cands:
            e = ("pad", t.gate, n)
            c = self._cost(e, net, 0, owners, hist, pres)
            if c is not None:
                out[(1,) + n] = (c, e)
        return out

    def route_net(self, net: str, terms: list[Term], owners, hist, pres) -> NetRoute:
        r = NetRoute(net)
        first = self._entry(terms[0], net, owners, hist, pres)
        if not first:
            raise LayoutError(f"net {net}: no free spot on its first terminal")
        tree = {n: c for n, (c, _) in first.items()}
        pending_first = terms[0].gate is not None
        if len(terms) == 1:
            n = min(first, key=lambda k: (first[k][0], k))
            self._take_pad(r, terms[0], n)
            return r
        todo = list(range(1, len(terms)))
        while todo:
            targets = {}
            entries, costs = {}, {}
            real = [k for k in todo if not terms[k].access]
            # access spots last, reached on Metal1 only (the block router's via lands there), and
            # judged against this route's own Metal2 and vias too
            own = owners
            if not real:
                own = defaultdict(set, {e: set(v) for e, v in owners.items()})
                for e in r.elems:
                    own[e].add(net)
            for k in (real or todo[:1]):
                for n, (c, e) in self._entry(terms[k], net, own, hist, pres, r.access).items():
                    if n not in targets or c < costs[n]:
                        targets[n], entries[n], costs[n] = k, e, c
            end, elems = self._path(tree, targets, net, owners, hist, pres, costs, m1_only=not real)
            if end is None:
                t = terms[todo[0]]
                what = f"gate column {t.gate}" if t.gate is not None else f"contact column near {t.nodes[:1]}"
                raise LayoutError(f"net {net}: no route to its {what}")
            k = targets[end]
            todo.remove(k)
            start = end
            for e in elems:
                r.elems.add(e)
            # the path's first node: where it left the tree
            path_nodes = self._nodes_of(elems, end)
            start = path_nodes[-1]
            if pending_first:
                self._take_pad(r, terms[0], start)
                tree = {start: 0.0}
                pending_first = False
            if terms[k].access:
                r.access.append(entries[end][1:])
                r.elems.add(entries[end])
                tree[end] = 0.0
            elif terms[k].gate is not None:
                self._take_pad(r, terms[k], end)
                tree[end] = 0.0
            else:
                for n in terms[k].nodes:
                    tree[(1,) + n] = 0.0
            for n in path_nodes:
                tree[n] = 0.0
        return r

    def _nodes_of(self, elems, end) -> list:
        """Nodes along a path given by its elements from `end` backwards."""
        out, cur = [end], end
        for e in elems:
            if e[0] == "via":
                cur = (3 - cur[0],) + e[1]
            else:
                a, b = e[1], e[2]
                nxt = b if cur[1:] == a else a
                cur = (cur[0],) + nxt
            out.append(cur)
        return out

    def _take_pad(self, r: NetRoute, t: Term, node) -> None:
        n = node[1:]
        r.pads[t.gate] = n
        r.elems.add(("pad", t.gate, n))
        r.elems.add(("node", n))

    def route_all(self, terms: dict[str, list[Term]], order: list[str]) -> dict[str, NetRoute]:
        hist: dict = defaultdict(float)
        routes: dict[str, NetRoute] = {}
        owners = Owners(self.conf, self.vconf)
        pres = 0.5
        for rnd in range(ROUNDS):
            for net in order:
                if net in routes:
                    for e in routes[net].elems:
                        owners.give_up(e, net)
                routes[net] = self.route_net(net, terms[net], owners, hist, pres)
                for e in routes[net].elems:
                    owners.take(e, net)
            fights = self.fights(routes) or self.gaps(routes)
            if not fights:
                return routes
            for e in fights:
                hist[e] += HIST_STEP
            pres *= PRES_GROWTH
        worst = sorted({n for e in self.fights(routes) for n in owners.get(e, ())})
        err = LayoutError(f"nets {worst} still fight over the same room after {ROUNDS} rounds")
        err.routes = routes
        err.where_x = sorted((b[0] + b[2]) // 2 for e in self.fights(routes) for _, b in self.shapes[e][:1])
        raise err

    def regions(self, routes) -> dict:
        """{net: {layer: Region}} of every net as drawn: fixed shapes and routed elements."""
        import klayout.db as db
        out = {}
        for net in set(routes) | set(self.fixed):
            layers = defaultdict(db.Region)
            for ln, b in self.fixed.get(net, []):
                layers[ln].insert(db.Box(*b))
            if net in routes:
                for ln, bl in self.boxes(routes[net].elems).items():
                    for b in bl:
                        layers[ln].insert(db.Box(*b))
            out[net] = {ln: r.merged() for ln, r in layers.items()}
        return out

    def gaps(self, routes) -> set:
        """Elements beside a same-net gap below the spacing rule (a notch, or a near miss of two of
        the net's own pieces) that cannot be filled without coming too close to another net: they
        are fought over like a conflict, so the next round routes around them."""
        import klayout.db as db
        from itera_guard.layout.frame import close_gaps
        regs = self.regions(routes)
        bad = set()
        for ln in ("Metal1", "Metal2"):
            sp = SPACING[ln]
            for net, layers in regs.items():
                if net not in routes or ln not in layers:
                    continue
                others = db.Region()
                if ln == "Metal1":                   # a fill keeps the edge keep-out too
                    for _, fl, fb in self._edge_boxes():
                        others.insert(db.Box(*fb))
                for n2, l2 in regs.items():
                    if n2 != net and ln in l2:
                        others += l2[ln]
                least = {"Metal1": 160, "Metal2": 200}[ln]                   # M1.a / M2.a
                done = close_gaps(layers[ln], sp, others, least=least)
                left = done.space_check(sp, False, db.Metrics.Euclidian) + \
                    done.width_check(least, False, db.Metrics.Euclidian)
                for ep in left.each():
                    probe = (ep.first.bbox() + ep.second.bbox()).enlarged(sp)
                    for e in routes[net].elems:
                        if any(l == ln and probe.overlaps(db.Box(*b)) for l, b in self.shapes[e]):
                            bad.add(e)
        return bad

    def fights(self, routes) -> set:
        own = defaultdict(set)
        for net, r in routes.items():
            for e in r.elems:
                own[e].add(net)
        bad = set()
        for e, nets in own.items():
            if len(nets) > 1:
                bad.add(e)
            for f in self.conf.get(e, ()):
                if own.get(f) and (own[f] - nets or nets - own[f]):
                    bad.add(e)
                elif e[0] == "acc" and f[0] in ("m2", "via") and own.get(f):
                    bad.add(e)          # a pin's own Metal2 may not cover its access spot either
            if e[0] == "via" and any(own.get(f) for f in self.vconf.get(e, ())):
                bad.add(e)

        return bad

    def boxes(self, elems) -> dict[str, list]:
        out = defaultdict(list)
        for e in elems:
            for ln, b in self.shapes[e]:
                if e[0] != "acc" or ln == "Metal1":    # an access spot draws its landing only
                    out[ln].append(b)
        return out
