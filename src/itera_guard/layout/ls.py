"""Double-height cells with two supplies (the level shifters), drawn in klayout.db from the cell's
CDL (devices and sizes) and its layout recipe (cells/<cell>/cell.yaml, layout: which devices share a
diffusion in which band, which terminals line up). Numbers: tech/template.yaml (level_shifter).

  bottom row (y 0 .. 4.20)  VSS rail | B_N NMOS, L_P VddL PMOS | channel 1.89 | B_P PMOS, L_N NMOS | VddH
  top row    (4.20 .. 8.40) VddH rail | T_P PMOS | channel 6.51 | T_N NMOS | VSS rail
The VddL-domain devices (L_P, L_N) stand in a section of the bottom row: their PMOS in a NWell of its
own (VddL), NW.b1 from every VddH NWell, tied by an ntap two tracks left of it; VddL enters on a
Metal3 strap. Every contact column and gate contact sits on a Metal2 track (devices.py); a gate
contact sits on the first Metal1/Metal3 track clear of its own Activ, or in the row's channel where two
facing gates share one poly; same-net columns facing each other across a channel are joined in Metal1;
supply columns run to their rail; everything else is routed on Metal2/Metal3 (route.py).
"""
from __future__ import annotations

from collections import defaultdict

import klayout.db as db

from itera_guard.layout import route
from itera_guard.layout.devices import (CONT, CONT_ENC, CONT_SP, Device, Stack, build_stack, contact_centres,
                                        read_devices)
from itera_guard.layout.frame import layer, rail_with_ring
from itera_guard.layout.lcgen import LayoutError
from itera_guard.template import Template, load, um2dbu as d

_TR = load()["tracks"]
PITCH_X, OFF_X = d(_TR["vertical"]["pitch"]), d(_TR["vertical"]["offset"])        # Metal2 tracks
PITCH_Y, OFF_Y = d(_TR["horizontal"]["pitch"]), d(_TR["horizontal"]["offset"])    # Metal1/Metal3
MIN_COL = CONT + 2 * CONT_ENC              # Activ height of a contact column
COL_HW = 150                       # Activ half width around a contact column
STUB_HW = 105                      # Metal1 over a contact column (0.21: V1.c)
M1_CAP, M1_SP = 50, 180            # M1.c1, M1.b
PAD_HW = 150                       # poly pad around a gate contact (Cnt.d 0.07)
PAD_M1 = (105, 215)                # Metal1 over a gate contact: 0.21 x 0.43 (M1.d 0.09)
PAD_SEP = 840                      # least y distance of two nets' gate contacts on one track
GAT_C = 180
NWC, NWE = 310, 240                # NW.c, NW.e
PSD_C, PSD_I = 180, 300            # pSD.c, pSD.i
V_LAND = (105, 145)                # Via1 landing half sizes (V1.c 0.01 / V1.c1 0.05)
SUPPLY_ROLE = {"VSS": "VSS", "VDD": "VddH", "VDDL": "VddL"}


def X(i: float) -> int:
    """x (nm) of track i; a gate may sit half way between two tracks."""
    return int(round(OFF_X + PITCH_X * i))


class Cell:
    """Everything drawn for one cell, by layer name, plus the Metal1 of each net."""

    def __init__(self):
        self.shapes: dict[str, db.Region] = defaultdict(db.Region)
        self.m1: dict[str, db.Region] = defaultdict(db.Region)

    def add(self, lname: str, box: db.Box, net: str | None = None) -> None:
        self.shapes[lname].insert(box)
        if lname == "Metal1" and net is not None:
            self.m1[net].insert(box)


# ---------------------------------------------------------------- placement

def _stacks(spec: dict, devs: dict[str, Device], where: str) -> dict[str, list[Stack]]:
    bands = spec.get("bands") or {}
    out, seen = {}, set()
    for band, rows in bands.items():
        out[band] = []
        for row in rows:
            names = [n.rstrip("^") for n in row]
            for n in names:
                if n not in devs:
                    raise LayoutError(f"{where}: band {band} names {n}, not a device of the CDL")
                if n in seen:
                    raise LayoutError(f"{where}: device {n} placed twice")
                seen.add(n)
            flips = {n.rstrip("^"): n.endswith("^") for n in row}
            st = build_stack(band, [devs[n] for n in names], f"{where}: band {band}", flips)
            out[band].append(st)
    missing = sorted(set(devs) - seen)
    if missing:
        raise LayoutError(f"{where}: devices {missing} of the CDL are in no band")
    return out


def pad_rows(stacks: dict[str, list[Stack]], bands: dict, chan: list[int]) -> dict[str, int]:
    """y of each device's gate contact: the first Metal1/Metal3 track clear of its own Activ (Cnt.e
    0.14, Gat.d 0.07 from the pad: 0.22 from the Activ to the contact centre) on the channel side,
    but never past the channel track."""
    out = {}
    for band, ss in stacks.items():
        bd = bands[band]
        yc = chan[bd["row"]]
        for s in ss:
            for dv in s.devices:
                y0, y1 = _activ_y(bd, max(dv.wf, MIN_COL / 1000))  # its Activ, contact columns too
                if bd["keep"] == "lo":
                    y = OFF_Y + PITCH_Y * -(-(y1 + 220 - OFF_Y) // PITCH_Y)
                    out[dv.name] = min(y, yc)
                else:
                    y = OFF_Y + PITCH_Y * ((y0 - 220 - OFF_Y) // PITCH_Y)
                    out[dv.name] = max(y, yc)
    return out


def _pad_spans(stacks: dict[str, list[Stack]], bands: dict, pad_y: dict):
    """(row, net, first gate track, last gate track, stack, y) of every device: the tracks its gate
    contact (and the poly bar joining its fingers) takes, at its contact row."""
    out = []
    for band, ss in stacks.items():
        for s in ss:
            for dv in s.devices:
                trs = [g.track for g in s.gates if g.device == dv.name] + [s.contact[dv.name]]
                out.append((bands[band]["row"], dv.g, min(trs), max(trs), s, pad_y[dv.name]))
    return out


def _solve(stacks: dict[str, list[Stack]], align: list, where: str, bands: dict, pad_y: dict) -> None:
    """Least track positions meeting: a margin track at the left edge, two tracks between stacks of
    a band, the VddL section's clearances, every alignment (difference constraints), and no two
    nets' gate contacts on one channel track (the later stack moves right until none meet)."""
    extra = {}
    order = [s for ss in stacks.values() for s in ss]
    for _ in range(200):
        _solve_once(stacks, align, where, extra)
        spans = _pad_spans(stacks, bands, pad_y)
        clash = None
        for i, a in enumerate(spans):
            for b in spans[i + 1:]:
                if a[0] == b[0] and a[1] != b[1] and a[2] < b[3] + 1 and b[2] < a[3] + 1 and \
                        a[4] is not b[4] and abs(a[5] - b[5]) < PAD_SEP:
                    clash = (a, b)
                    break
            if clash:
                break
        if clash is None:
            return
        later = max(clash[0][4], clash[1][4], key=order.index)
        before = later.start
        extra[id(later)] = later.start + 1
        _solve_once(stacks, align, where, extra)
        if later.start == before:
            break
    raise LayoutError(f"{where}: gate contacts of nets {clash[0][1]} and {clash[1][1]} meet on the "
                      "channel and moving a stack cannot part them (aligned stacks?)")


def _solve_once(stacks: dict[str, list[Stack]], align: list, where: str, extra: dict) -> None:
    allst = [s for ss in stacks.values() for s in ss]
    idx = {id(s): k for k, s in enumerate(allst)}
    lo = [max(1, extra.get(id(s), 1)) for s in allst]
    edges = []                              # (a, b, c): p[b] >= p[a] + c
    for ss in stacks.values():
        for a, b in zip(ss, ss[1:]):
            edges.append((idx[id(a)], idx[id(b)], a.span + 2))
    lsec = stacks.get("L_P", [])
    if lsec:
        first, last = lsec[0], lsec[-1]
        lo[idx[id(first)]] = max(7, lo[idx[id(first)]])   # tie at -2: its NWell 2.04 from the edge
        for band, gap in (("B_N", 2), ("B_P", 6)):   # NW.d / NW.b1 + NW.c from the VddL NWell
            for s in stacks.get(band, []):
                edges.append((idx[id(last)], idx[id(s)], last.span + gap))
    owner = {}
    for s in allst:
        for dv in s.devices:
            owner[dv.name] = s
    for pair in align:
        (da, ta), (db_, tb) = (p.split(".") for p in pair)
        for n in (da, db_):
            if n not in owner:
                raise LayoutError(f"{where}: align names {n}, not a placed device")
        sa, sb = owner[da], owner[db_]
        ra, rb = sa.terminal(da, ta) - sa.start, sb.terminal(db_, tb) - sb.start
        if ra != rb and (ra - rb) % 1:
            raise LayoutError(f"{where}: align {pair}: one lies on a track, the other half way between two")
        edges.append((idx[id(sa)], idx[id(sb)], int(ra - rb)))
        edges.append((idx[id(sb)], idx[id(sa)], int(rb - ra)))
    p = list(lo)
    for _ in range(len(allst) + 1):
        changed = False
        for a, b, c in edges:
            if p[b] < p[a] + c:
                p[b] = p[a] + c
                changed = True
        if not changed:
            break
    else:
        raise LayoutError(f"{where}: the alignments contradict the band order (no placement)")
    for s, pos in zip(allst, p):
        s.place(pos)


# ---------------------------------------------------------------- drawing

def _activ_y(band: dict, wf: float) -> tuple[int, int]:
    y0, y1 = d(band["y"][0]), d(band["y"][1])
    w = d(wf)
    if w > y1 - y0:
        raise LayoutError(f"finger width {wf} um exceeds the band ({band['y'][0]}..{band['y'][1]})")
    return (y0, y0 + w) if band["keep"] == "lo" else (y1 - w, y1)


class Builder:
    def __init__(self, ly: db.Layout, t: Template, name: str, cdl, spec: dict):
        self.ly, self.t, self.name = ly, t, name
        self.ls = t["level_shifter"]
        self.where = f"cells/{name}/cell.yaml"
        self.devs = read_devices(cdl, name)
        self.spec = spec["layout"]
        self.pins = list(spec["inputs"]) + list(spec["outputs"])
        sup = spec.get("supplies") or {}
        self.supply = {role: sup.get(role, dflt) for role, dflt in SUPPLY_ROLE.items()}
        self.c = Cell()
        self.H = d(self.ls["height"])
        self.chan = [d(v) for v in self.ls["channels"]]
        self.bands = self.ls["bands"]
        self.strap = None                # the VddL Metal3 strap, drawn with the VddL section

    # -- placement and width
    def place(self) -> None:
        self.stacks = _stacks(self.spec, self.devs, self.where)
        for band in self.stacks:
            if band not in self.bands:
                raise LayoutError(f"{self.where}: unknown band {band} (template bands {list(self.bands)})")
            for s in self.stacks[band]:
                for dv in s.devices:
                    if dv.kind != self.bands[band]["kind"]:
                        raise LayoutError(f"{self.where}: {dv.name} ({dv.kind}MOS) in band {band}")
        self.pad_y = pad_rows(self.stacks, self.bands, self.chan)
        _solve(self.stacks, self.spec.get("align") or [], self.where, self.bands, self.pad_y)
        last = max(c.track for ss in self.stacks.values() for s in ss for c in s.columns)
        self.nx = last + 2
        self.W = PITCH_X * self.nx

    # -- devices
    def draw_devices(self) -> None:
        self.pad_groups = []                              # (device, net, row, [tracks])
        self.pad_m1 = {}                                  # (row, track) -> Metal1 y span of a contact
        self.gate_y = {}                                  # device -> y of its gate contact
        self.cols = []                                    # (band, track, net, y0, y1)
        self.gate_polys = defaultdict(list)               # (row, track) -> [(band, gate, y0, y1)]
        self.poly: dict[str, db.Region] = defaultdict(db.Region)
        for band, ss in self.stacks.items():
            bd = self.bands[band]
            for s in ss:
                ys = {}
                for dv in s.devices:
                    try:
                        y0, y1 = _activ_y(bd, dv.wf)
                    except LayoutError as e:
                        raise LayoutError(f"{self.where}: {dv.name}: {e}") from None
                    ts = [c.track for c in s.columns if dv.name in c.devices]
                    self.c.add("Activ", db.Box(X(min(ts)) - COL_HW, y0, X(max(ts)) + COL_HW, y1))
                    c0, c1 = _activ_y(bd, max(dv.wf, MIN_COL / 1000))   # a narrow device's columns
                    for tr in ts:                                        # widen to hold a contact
                        self.c.add("Activ", db.Box(X(tr) - COL_HW, c0, X(tr) + COL_HW, c1))
                        a = ys.get(tr, (c0, c1))
                        ys[tr] = (min(a[0], c0), max(a[1], c1))
                for col in s.columns:
                    self.cols.append((band, col.track, col.net) + ys[col.track])
                for g in s.gates:
                    dv = next(x for x in s.devices if x.name == g.device)
                    y0, y1 = _activ_y(bd, dv.wf)
                    self.gate_polys[(bd["row"], g.track)].append((band, g, y0, y1))
                for dv in s.devices:
                    tr = [g.track for g in s.gates if g.device == dv.name]
                    self.pad_groups.append((dv.name, dv.g, bd["row"], tr, s.contact[dv.name]))
        self._draw_gates()
        self.c.shapes["Activ"].merge()

    def _draw_gates(self) -> None:
        """Each gate runs Gat.c beyond its Activ, then 0.30 wide to its contact: at the device's own
        contact row (pad_y), or, for two facing gates of one net on one track, through the channel
        as one poly. A device's fingers join on a poly bar at its contact row; one Cont and one
        Metal1 landing per poly-joined group."""
        groups = defaultdict(list)
        for (row, tr), gs in self.gate_polys.items():
            for item in gs:
                groups[(row, tr, item[1].net)].append(item)
        for (row, tr, net), gs in groups.items():
            shared = len(gs) > 1
            for band, g, y0, y1 in gs:
                yp = self.chan[row] if shared else self.pad_y[g.device]
                self.gate_y[g.device] = yp
                hw = d(g.l) // 2
                box = db.Box(X(tr) - hw, y0 - GAT_C, X(tr) + hw, y1 + GAT_C)
                pad = db.Box(X(tr) - PAD_HW, yp - PAD_HW, X(tr) + PAD_HW, yp + PAD_HW)
                if 0 < pad.bottom - box.top < 180:           # no Gat.b notch between a wide gate
                    box = db.Box(box.left, box.bottom, box.right, pad.bottom)   # and its contact
                elif 0 < box.bottom - pad.top < 180:
                    box = db.Box(box.left, pad.top, box.right, box.top)
                neck = db.Box(X(tr) - PAD_HW, min(yp, box.top), X(tr) + PAD_HW, max(yp, box.bottom))
                for r in (box, neck, pad):
                    self.c.add("GatPoly", r)
                    self.poly[net].insert(r)
        done = set()
        for dev, net, row, trs, ct in self.pad_groups:
            yp = self.gate_y[dev]
            if any((row, t, yp) in done for t in trs):
                continue                      # a facing gate on one poly already has its contact
            done.update((row, t, yp) for t in trs)
            lo, hi = min(trs + [ct]), max(trs + [ct])
            if hi > lo:                       # fingers and contact joined by a poly bar
                bar = db.Box(X(lo) - PAD_HW, yp - PAD_HW, X(hi) + PAD_HW, yp + PAD_HW)
                self.c.add("GatPoly", bar)
                self.poly[net].insert(bar)
            x = X(ct)
            self.c.add("Cont", db.Box(x - CONT // 2, yp - CONT // 2, x + CONT // 2, yp + CONT // 2))
            self.c.add("Metal1", db.Box(x - PAD_M1[0], yp - PAD_M1[1], x + PAD_M1[0], yp + PAD_M1[1]), net)
            self.pad_m1.setdefault((row, ct), []).append((yp - PAD_M1[1], yp + PAD_M1[1]))

    # -- source/drain columns, joins, supplies
    def draw_columns(self) -> None:
        by_row_track = defaultdict(list)
        for band, tr, net, y0, y1 in self.cols:
            by_row_track[(self.bands[band]["row"], tr)].append((band, net, y0, y1))
        pad_m1 = self.pad_m1
        for (row, tr), items in by_row_track.items():
            yc = self.chan[row]
            if len(items) > 2:
                raise LayoutError(f"{self.where}: three contact columns on track {tr} in one row")
            stubs = []
            for band, net, y0, y1 in items:
                lo, hi = y0 + CONT_ENC, y1 - CONT_ENC        # contact room in the Activ
                below = y1 <= yc
                for pb, pt in pad_m1.get((row, tr), []):     # leave M1.b to a gate contact
                    if below and pb > y0:
                        hi = min(hi, pb - M1_SP - M1_CAP)
                    elif not below and pt < y1:
                        lo = max(lo, pt + M1_SP + M1_CAP)
                cs = contact_centres(lo - CONT_ENC, hi + CONT_ENC)
                if not cs:
                    raise LayoutError(f"{self.where}: no room for a contact in the {band} column on "
                                      f"track {tr} next to the gate contact; widen the device")
                for yy in cs:
                    self.c.add("Cont", db.Box(X(tr) - CONT // 2, yy - CONT // 2, X(tr) + CONT // 2,
                                              yy + CONT // 2))
                s0, s1 = cs[0] - CONT // 2 - M1_CAP, cs[-1] + CONT // 2 + M1_CAP
                stubs.append([band, net, s0, s1, below])
            if len(stubs) == 2 and stubs[0][1] == stubs[1][1] and (row, tr) not in pad_m1:
                lo_, hi_ = sorted(stubs, key=lambda s: s[2])
                self.c.add("Metal1", db.Box(X(tr) - STUB_HW, lo_[2], X(tr) + STUB_HW, hi_[3]), lo_[1])
                continue
            for band, net, s0, s1, below in stubs:
                s0, s1 = self._reach(row, tr, net, band, s0, s1, below, pad_m1, stubs)
                self.c.add("Metal1", db.Box(X(tr) - STUB_HW, s0, X(tr) + STUB_HW, s1), net)

    def _rail_of(self, band: str, net: str):
        """The rail a supply column of `band` runs straight to, if its net is that rail's."""
        bd = self.bands[band]
        row = bd["row"]
        if bd["kind"] == "n" and band != "L_N" and net == self.supply["VSS"]:
            return 0 if row == 0 else self.H
        if bd["kind"] == "p" and band != "L_P" and net == self.supply["VDD"]:
            return self.H // 2
        return None

    def _reach(self, row, tr, net, band, s0, s1, below, pad_m1, stubs):
        """Run a supply stub to its rail; lengthen any other stub toward the channel until it
        holds a Via1 landing on a Metal3/Metal1 track and the Metal1 area (M1.d)."""
        rail = self._rail_of(band, net)
        if rail is not None:
            return (min(s0, rail), s1) if rail < s0 else (s0, max(s1, rail))
        rw = d(self.t["rails"]["width"]) // 2
        base = 0 if row == 0 else self.H // 2
        lim_lo, lim_hi = base + rw + M1_SP, base + self.H // 2 - rw - M1_SP
        for pb, pt in pad_m1.get((row, tr), []):
            if pb >= s1:
                lim_hi = min(lim_hi, pb - M1_SP)
            elif pt <= s0:
                lim_lo = max(lim_lo, pt + M1_SP)
        for other in stubs:
            if other[1] != net:
                if other[2] > s1:
                    lim_hi = min(lim_hi, other[2] - M1_SP)
                elif other[3] < s0:
                    lim_lo = max(lim_lo, other[3] + M1_SP)

        def ok(a, b):
            return b - a >= 430 and any(a + V_LAND[1] <= OFF_Y + PITCH_Y * j <= b - V_LAND[1]
                                        for j in range(self.H // PITCH_Y))
        step = 5
        while not ok(s0, s1):
            if below and s1 + step <= lim_hi:        # toward the channel first
                s1 += step
            elif not below and s0 - step >= lim_lo:
                s0 -= step
            elif s1 + step <= lim_hi:
                s1 += step
            elif s0 - step >= lim_lo:
                s0 -= step
            else:
                raise LayoutError(f"{self.where}: the {band} column of {net} on track {tr} cannot "
                                  "reach a Via1 track or its Metal1 area without meeting its neighbours")
        return s0, s1

    # -- frame, wells, implants, VddL section
    def draw_frame(self) -> None:
        W, H, t = self.W, self.H, self.t
        c = self.c
        c.add("prBoundary", db.Box(0, 0, W, H))
        rail_net = {0: self.supply["VSS"], H // 2: self.supply["VDD"], H: self.supply["VSS"]}
        for y, net in rail_net.items():
            for lname, box in rail_with_ring(t, W, y):
                c.add(lname, box, net)
        rg = t["rings"]
        aw = d(rg["activ_width"]) // 2
        wl = t["wells"]
        px, nx = d(wl["psd_side_ext"]), d(wl["nwell_side_ext"])
        enc = d(rg["ptap"]["psd_enclosure"])
        for y in (0, H):
            c.add("pSD", db.Box(-px, y - aw - enc, W + px, y + aw + enc))
        nb, nt = d(wl["nwell_bottom"]), H // 2 + d(wl["nwell_top_ext"])
        pb, pt = d(wl["psd_bottom"]), d(wl["psd_top"])
        kx = -nx
        if self.stacks.get("L_P"):
            kx = self.vddl_nwell.right + d(self.ls["vddl_nwell_to_vddh_nwell"])
            c.add("NWell", self.vddl_nwell)
        c.add("NWell", db.Box(kx, nb, W + nx, nt))                      # bottom row PMOS
        c.add("NWell", db.Box(-nx, H - nt, W + nx, H - nb))             # top row PMOS and the ntap ring
        c.add("pSD", db.Box(max(kx, -px), pb, W + px, pt))
        c.add("pSD", db.Box(-px, H - pt, W + px, H - pb))

    def draw_vddl(self) -> None:
        """The VddL section: its NWell, the ntap two tracks left of the PMOS, the pSD over the PMOS
        (joined to the ptap ring's pSD), and the Metal3 strap."""
        lp = self.stacks.get("L_P")
        if not lp:
            self.vddl_nwell = None
            return
        bd = self.bands["L_P"]
        bb = db.Box()
        for s in lp:
            for dv in s.devices:
                y0, y1 = _activ_y(bd, dv.wf)
                bb += db.Box(X(s.columns[0].track) - COL_HW, y0, X(s.columns[-1].track) + COL_HW, y1)
        tie_x = X(lp[0].columns[0].track - 2)
        ty0, ty1 = d(bd["y"][0]), max(d(bd["y"][0]) + 300, bb.top)
        self.c.add("Activ", db.Box(tie_x - COL_HW, ty0, tie_x + COL_HW, ty1))
        cs = contact_centres(ty0, ty1)
        for yy in cs:
            self.c.add("Cont", db.Box(tie_x - CONT // 2, yy - CONT // 2, tie_x + CONT // 2, yy + CONT // 2))
        vddl = self.supply["VDDL"]
        s0, s1 = self._reach(0, lp[0].columns[0].track - 2, vddl, "L_P", cs[0] - 130, cs[-1] + 130,
                             True, {}, [])
        self.c.add("Metal1", db.Box(tie_x - STUB_HW, s0, tie_x + STUB_HW, s1), vddl)
        ny0, ny1 = (d(v) for v in self.ls["vddl_nwell_y"])
        left = min(tie_x - COL_HW - NWE, bb.left - NWC)
        self.vddl_nwell = db.Box(left, ny0, bb.right + NWC, ny1)
        if left < d(self.ls["vddl_nwell_to_cell_edge"]):
            raise LayoutError(f"{self.where}: VddL NWell {left / 1000} um from the left edge")
        ring_psd = d(self.t["rings"]["activ_width"]) // 2 + d(self.t["rings"]["ptap"]["psd_enclosure"])
        self.c.add("pSD", db.Box(bb.left - PSD_C, ring_psd, bb.right + PSD_C, bb.top + PSD_I))
        v = self.ls["vddl"]
        y, hw = d(v["y"]), d(v["width"]) // 2
        self.strap = db.Box(0, y - hw, self.W, y + hw)
        self.c.add("Metal3", self.strap)

    # -- routing
    def route(self) -> None:
        ys = [OFF_Y + PITCH_Y * j for j in range(self.H // PITCH_Y)]
        rw = d(self.t["rails"]["width"]) // 2
        rail_nodes = [rw - 105, self.H // 2, self.H - rw + 105]
        m2_ys = ys + rail_nodes
        edge_ys = {rail_nodes[0], rail_nodes[2], ys[0], ys[-1]}   # Metal2 end caps along x there
        m3_ys = [y for y in ys if self.strap is None or
                 y + route.M3_HH + 210 <= self.strap.bottom or y - route.M3_HH - 210 >= self.strap.top
                 or self.strap.bottom <= y <= self.strap.top]
        grid = route.Grid([X(i) for i in range(self.nx)], m2_ys, m3_ys, range(1, self.nx - 1), edge_ys)
        terms = defaultdict(list)
        for net, reg in self.c.m1.items():
            for poly in reg.merged().each():
                pr = db.Region(poly)
                t = route.Terminal(net, pr)
                bb = pr.bbox()
                for i in (i for i in grid.tracks if bb.left <= X(i) <= bb.right):
                    for y in m2_ys:
                        for hx, hy in (V_LAND, V_LAND[::-1]):
                            if (db.Region(db.Box(X(i) - hx, y - hy, X(i) + hx, y + hy)) - pr).is_empty():
                                t.m2.append((i, y))
                                break
                terms[net].append(t)
        if self.strap is not None:
            vddl = self.supply["VDDL"]
            st = route.Terminal(vddl, db.Region())
            for i in grid.tracks:
                for y in m3_ys:
                    if self.strap.bottom <= y <= self.strap.top:
                        st.m3.append((i, y))
                        grid.own3[(i, y)] = vddl
            terms[vddl].append(st)
        for pin in self.pins:               # keep the block router's Via1 spots on a pin free
            for t in terms.get(pin, []):
                for i, y in self._access(t):
                    grid.own2[(i, y)] = pin
        for net, ts in terms.items():       # a terminal with one or two Via1 spots keeps them
            for t in ts:
                if 0 < len(t.m2) <= 2 and len(ts) > 1:
                    for i, y in t.m2:
                        if grid.free2(i, y, net):
                            grid.own2[(i, y)] = net
        nets = [n for n, ts in terms.items() if len(ts) > 1]
        order = list(self.spec.get("route_order") or [])
        order += sorted((n for n in nets if n not in order),
                        key=lambda n: -sum(t.m1.bbox().width() + t.m1.bbox().height() for t in terms[n]))
        order = [n for n in order if n in nets]
        self.routed = route.route_all(grid, terms, order)
        for lname, reg in route.draw(grid, self.routed).items():
            self.c.shapes[lname] += reg

    def _access(self, t: route.Terminal) -> list[tuple[int, int]]:
        """Two Metal2 nodes of a pin's Metal1 nearest its channel, kept free for its access."""
        pts = sorted(t.m2, key=lambda p: min(abs(p[1] - c) for c in self.chan))
        return pts[:2]

    # -- pins
    def draw_pins(self, cell: db.Cell) -> None:
        from itera_guard.layout.frame import draw_pin
        rw = d(self.t["rails"]["width"]) // 2
        for y, net in ((0, self.supply["VSS"]), (self.H // 2, self.supply["VDD"]),
                       (self.H, self.supply["VSS"])):
            draw_pin(self.ly, cell, self.t, "Metal1", db.Region(db.Box(0, y - rw, self.W, y + rw)), net)
        if self.strap is not None:
            draw_pin(self.ly, cell, self.t, "Metal3", db.Region(self.strap), self.supply["VDDL"])
        for p in self.pins:
            polys = list(self.c.m1.get(p, db.Region()).merged().each())
            if len(polys) != 1:
                raise LayoutError(f"{self.where}: pin {p} has {len(polys)} Metal1 pieces; a pin needs one")
            draw_pin(self.ly, cell, self.t, "Metal1", db.Region(polys[0]), p)

    def extend_pin_pads(self) -> None:
        """A pin on a gate contact gets a Metal1 tall enough for two Via1 on its track."""
        for p in self.pins:
            reg = self.c.m1.get(p)
            if reg is None or reg.is_empty():
                raise LayoutError(f"{self.where}: pin {p} is on no device terminal")
            bb = reg.bbox()
            if bb.height() < 2 * V_LAND[1] + 420 and bb.width() < 400:
                xc, yc = bb.center().x, bb.center().y
                box = db.Box(xc - PAD_M1[0], yc - 355, xc + PAD_M1[0], yc + 355)
                self.c.add("Metal1", box, p)

    def check_nets(self) -> None:
        """No two nets touch on GatPoly (Gat.b 0.18) or Metal1 (M1.b 0.18): the kit DRC cannot see a
        short between two nets drawn as one merged polygon, so the generator proves it here."""
        for what, regs, sp in (("GatPoly", self.poly, 180), ("Metal1", self.c.m1, M1_SP)):
            nets = sorted(regs)
            for i, a in enumerate(nets):
                ra = regs[a].merged()
                for b in nets[i + 1:]:
                    rb = regs[b].merged()
                    bad = (ra & rb) + ra.separation_check(rb, sp).polygons()
                    if not bad.is_empty():
                        raise LayoutError(f"{self.where}: {what} of nets {a} and {b} closer than "
                                          f"{sp / 1000} um near {bad.bbox()}")

    def build(self) -> db.Cell:
        self.place()
        self.draw_devices()
        self.draw_vddl()
        self.draw_columns()
        self.extend_pin_pads()
        self.draw_frame()
        self.check_nets()
        self.route()
        cell = self.ly.create_cell(self.name)
        for lname, reg in self.c.shapes.items():
            cell.shapes(layer(self.ly, self.t, lname)).insert(reg.merged())
        self.draw_pins(cell)
        return cell


def make_ls(ly: db.Layout, t: Template, name: str, cdl, spec: dict) -> db.Cell:
    return Builder(ly, t, name, cdl, spec).build()
