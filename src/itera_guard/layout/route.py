"""A small grid router for generated cells: Metal2 runs vertically on the Metal2 tracks, Metal3
horizontally on the Metal3 tracks, Via1 drops onto a net's Metal1 (its terminals), Via2 joins the two.

Every wire is drawn from its nodes with the kit's numbers, so a route that the grid allows is clean:
  Metal2 0.21 wide (V1.c/M2.c), ends 0.145 beyond the last via centre (M2.c1/V2.c1 end caps 0.05);
  Metal3 0.20 high, ends 0.145 beyond (M3.c1). Two nets may use one Metal2 track only with their
  nodes >= 0.50 apart (0.29 of end caps + M2.b 0.21); likewise one Metal3 track. Metal2/Metal3
  pieces are lengthened to their minimum area (M2.d/M3.d 0.144 um2).
Nets are routed one at a time (Dijkstra from the growing tree to the nearest unconnected
terminal); a net that finds no path makes the whole order retry with that net first.
"""
from __future__ import annotations

import heapq
from dataclasses import dataclass, field

import klayout.db as db

from itera_guard.layout.lcgen import LayoutError

SEP = 500          # nm: least distance between nodes of two nets on one track
M2_HW, M3_HH = 105, 100    # half widths
CAP = 145          # wire end beyond the last node (0.095 half via + 0.05 end cap)
VIA = 190
VIA_COST = 700     # nm-equivalent cost of one Via2
MIN_RUN = {2: 400, 3: 430}  # least node span of a piece for its minimum area


@dataclass
class Terminal:
    net: str
    m1: db.Region                          # the Metal1 it lands on
    m2: list = field(default_factory=list)  # candidate (i, y) Via1 positions
    m3: list = field(default_factory=list)  # candidate (i, y) Metal3 nodes it already owns (a strap)


@dataclass
class Routed:
    net: str
    m2: set = field(default_factory=set)    # (i, y)
    m3: set = field(default_factory=set)
    via1: set = field(default_factory=set)
    via2: set = field(default_factory=set)
    xcap: set = field(default_factory=set)  # Metal2 nodes whose end cap runs along x


class Grid:
    """Nodes: Metal2 (i, y) for y in m2_ys[i]; Metal3 (i, y) for y in m3_ys; x = xs[i]."""

    def __init__(self, xs: list[int], m2_ys: list[int], m3_ys: list[int], tracks: range,
                 xcap_ys: set = frozenset()):
        self.xs, self.m2_ys, self.m3_ys, self.tracks = xs, sorted(m2_ys), sorted(m3_ys), tracks
        self.xcap_ys = set(xcap_ys)   # Metal2 ends here run their end cap along x (next to a cell edge)
        self.own2: dict[tuple, str] = {}
        self.own3: dict[tuple, str] = {}

    def free2(self, i: int, y: int, net: str) -> bool:
        if i not in self.tracks:
            return False
        for (ii, yy), n in self._near2(i, y):
            if n != net:
                return False
        if y in self.xcap_ys:         # two x end caps on neighbouring tracks: 0.19 apart
            for ii in (i - 1, i + 1):
                for yy in self.xcap_ys:
                    n = self.own2.get((ii, yy))
                    if n is not None and n != net and abs(yy - y) < 2 * M3_HH + 210:
                        return False
        return True

    def _near2(self, i, y):
        for yy in self.m2_ys:
            if abs(yy - y) < SEP and (i, yy) in self.own2:
                yield (i, yy), self.own2[(i, yy)]

    def free3(self, i: int, y: int, net: str) -> bool:
        if i not in self.tracks:
            return False
        for ii in (i - 1, i, i + 1):
            n = self.own3.get((ii, y))
            if n is not None and n != net and abs(self.xs[ii] - self.xs[i]) < SEP:
                return False
        return True

    def neighbours(self, node, net):
        layer, i, y = node
        if layer == 2:
            k = self.m2_ys.index(y)
            for kk in (k - 1, k + 1):
                if 0 <= kk < len(self.m2_ys) and self.free2(i, self.m2_ys[kk], net):
                    yield (2, i, self.m2_ys[kk]), abs(self.m2_ys[kk] - y)
            if y in self.m3_ys and self.free3(i, y, net):
                yield (3, i, y), VIA_COST
        else:
            for ii in (i - 1, i + 1):
                if 0 <= ii < len(self.xs) and self.free3(ii, y, net):
                    yield (3, ii, y), abs(self.xs[ii] - self.xs[i])
            if self.free2(i, y, net):
                yield (2, i, y), VIA_COST


def _path(grid: Grid, net: str, sources: dict, targets: dict):
    """Cheapest path from any source node to any target node; returns (nodes, target key)."""
    dist, prev, heap = {}, {}, []
    for n, c in sources.items():
        dist[n] = c
        heapq.heappush(heap, (c, n))
    while heap:
        c, n = heapq.heappop(heap)
        if c > dist.get(n, 1e18):
            continue
        if n in targets:
            out = [n]
            while out[-1] in prev:
                out.append(prev[out[-1]])
            return out[::-1], targets[n]
        for m, w in grid.neighbours(n, net):
            nc = c + w
            if nc < dist.get(m, 1e18):
                dist[m], prev[m] = nc, n
                heapq.heappush(heap, (nc, m))
    return None, None


def _cands(grid: Grid, t: Terminal, net: str) -> dict:
    out = {}
    for i, y in t.m2:
        if grid.free2(i, y, net):
            out[(2, i, y)] = 0
    for i, y in t.m3:
        out[(3, i, y)] = 0
    return out


def route_net(grid: Grid, net: str, terms: list[Terminal]) -> Routed:
    r = Routed(net)
    if len(terms) < 2:
        return r
    tree = _cands(grid, terms[0], net)
    if not tree:
        raise LayoutError(f"net {net}: no free Via1 position on its first terminal")
    tree_is_virtual = True
    todo = list(range(1, len(terms)))
    while todo:
        targets = {}
        for k in todo:
            for n in _cands(grid, terms[k], net):
                targets.setdefault(n, k)
        nodes, k = _path(grid, net, tree, targets)
        if nodes is None:
            raise LayoutError(f"net {net}: no route to the terminal at {terms[todo[0]].m1.bbox()}")
        todo.remove(k)
        start, end = nodes[0], nodes[-1]
        if tree_is_virtual:       # the first terminal's via is where the first path starts
            tree = {}
            tree_is_virtual = False
            if start[0] == 2 and start[1:] in terms[0].m2:
                r.via1.add(start[1:])
        if end[0] == 2 and end[1:] in terms[k].m2:
            r.via1.add(end[1:])
        for a, b in zip(nodes, nodes[1:]):
            if a[0] != b[0]:
                r.via2.add(a[1:])
        for n in nodes:
            (r.m2 if n[0] == 2 else r.m3).add(n[1:])
            tree[n] = 0
        _claim(grid, r)
    fixed = {n for t in terms for n in t.m3}      # a strap the net already owns is drawn elsewhere
    r.m3 -= fixed
    _min_area(grid, r)
    r.xcap = {v for v in r.m2 if v[1] in grid.xcap_ys}
    return r


def _claim(grid: Grid, r: Routed) -> None:
    for n in r.m2:
        grid.own2[n] = r.net
    for n in r.m3:
        grid.own3[n] = r.net


def _runs(nodes: set, key, order) -> list[list]:
    """Maximal runs of consecutive nodes on one line (same key), in `order` of the line's positions."""
    lines: dict = {}
    for n in nodes:
        lines.setdefault(key(n), []).append(n)
    out = []
    for k, ns in lines.items():
        pos = sorted(ns, key=order)
        run = [pos[0]]
        for n in pos[1:]:
            if order(n)[1] == order(run[-1])[1] + 1:
                run.append(n)
            else:
                out.append(run)
                run = [n]
        out.append(run)
    return out


def m2_runs(grid: Grid, nodes: set) -> list[list]:
    return _runs(nodes, lambda n: n[0], lambda n: (n[0], grid.m2_ys.index(n[1])))


def m3_runs(grid: Grid, nodes: set) -> list[list]:
    return _runs(nodes, lambda n: n[1], lambda n: (n[1], n[0]))


def _min_area(grid: Grid, r: Routed) -> None:
    """Lengthen each Metal2 piece shorter than its minimum area by free nodes of its track."""
    for run in m2_runs(grid, r.m2):
        i = run[0][0]
        lo, hi = grid.m2_ys.index(run[0][1]), grid.m2_ys.index(run[-1][1])
        while grid.m2_ys[hi] - grid.m2_ys[lo] < MIN_RUN[2]:
            for k in (hi + 1, lo - 1):
                if 0 <= k < len(grid.m2_ys) and grid.free2(i, grid.m2_ys[k], r.net):
                    lo, hi = min(lo, k), max(hi, k)
                    r.m2.add((i, grid.m2_ys[k]))
                    grid.own2[(i, grid.m2_ys[k])] = r.net
                    break
            else:
                raise LayoutError(f"net {r.net}: Metal2 piece at x={grid.xs[i] / 1000} um cannot reach "
                                  "its minimum area (M2.d)")
    for run in m3_runs(grid, r.m3):
        if len(run) == 1:
            raise LayoutError(f"net {r.net}: a one-node Metal3 piece at {run[0]}")


def route_all(grid: Grid, terms: dict[str, list[Terminal]], order: list[str],
              tries: int = 6) -> dict[str, Routed]:
    """Route every net of `order`; on a failure retry with the failing net first (bounded count)."""
    base2, base3 = dict(grid.own2), dict(grid.own3)
    order = list(order)
    last = None
    for _ in range(tries):
        grid.own2, grid.own3 = dict(base2), dict(base3)
        done = {}
        try:
            for net in order:
                done[net] = route_net(grid, net, terms[net])
            return done
        except LayoutError as e:
            last = e
            failed = str(e).split(":")[0].removeprefix("net ")
            if failed not in order or order[0] == failed:
                break
            order.remove(failed)
            order.insert(0, failed)
    raise LayoutError(f"routing failed: {last}")


def draw(grid: Grid, routed: dict[str, Routed]) -> dict[str, db.Region]:
    """Metal2, Metal3, Via1 and Via2 shapes of every routed net: {'Metal2': Region, ...}."""
    out = {k: db.Region() for k in ("Metal2", "Metal3", "Via1", "Via2")}
    h = VIA // 2
    for r in routed.values():
        for run in m2_runs(grid, r.m2):
            x = grid.xs[run[0][0]]
            y0, y1 = run[0][1], run[-1][1]
            lo = y0 - (M3_HH if run[0] in r.xcap else CAP)
            hi = y1 + (M3_HH if run[-1] in r.xcap else CAP)
            out["Metal2"].insert(db.Box(x - M2_HW, lo, x + M2_HW, hi))
            for n in (run[0], run[-1]):
                if n in r.xcap:
                    out["Metal2"].insert(db.Box(x - CAP, n[1] - M3_HH, x + CAP, n[1] + M3_HH))
        for run in m3_runs(grid, r.m3):
            y = run[0][1]
            out["Metal3"].insert(db.Box(grid.xs[run[0][0]] - CAP, y - M3_HH, grid.xs[run[-1][0]] + CAP,
                                        y + M3_HH))
        for i, y in r.via1:
            out["Via1"].insert(db.Box(grid.xs[i] - h, y - h, grid.xs[i] + h, y + h))
        for i, y in r.via2:
            out["Via2"].insert(db.Box(grid.xs[i] - h, y - h, grid.xs[i] + h, y + h))
    for k in out:
        out[k].merge()
    return out
