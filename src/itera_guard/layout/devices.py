"""Devices of a cell read from its CDL schematic (the only place sizes live), and stacks of them
placed on the template's Metal2 track grid: every source/drain contact column sits on a Metal2 track
(x = offset + k * pitch), every gate midway between two columns (on a track or half way between two);
each device's gate contact sits on a track that is none of its stack's columns, so every terminal can
take a Via1 on a track. Used by the double-height generator (layout/ls.py)."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from itera_guard.layout.lcgen import LayoutError

GRID = 0.005
CONT, CONT_SP, CONT_ENC = 160, 180, 70     # Cnt.a, Cnt.b, Cnt.c (nm)
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


@dataclass(frozen=True)
class Device:
    name: str
    kind: str            # 'n' or 'p'
    d: str
    g: str
    s: str
    b: str
    w: float             # total width, um (all fingers)
    l: float             # drawn length, um
    ng: int              # fingers

    @property
    def wf(self) -> float:
        """Width of one finger (um)."""
        return self.w / self.ng


def _um(v: str, where: str) -> float:
    m = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([un]?)", v.strip().lower())
    if not m:
        raise LayoutError(f"{where}: cannot read the size '{v}' (write it as 0.5u)")
    scale = {"u": 1.0, "n": 1e-3, "": 1e6}[m.group(2)]
    return round(float(m.group(1)) * scale, 6)


def read_devices(cdl: Path, cell: str) -> dict[str, Device]:
    """The MOS devices of `.SUBCKT cell` in `cdl`, by name, in file order."""
    cdl = Path(cdl)
    try:
        lines = cdl.read_text().splitlines()
    except FileNotFoundError:
        raise LayoutError(f"{cdl}: schematic not found") from None
    devs: dict[str, Device] = {}
    inside = False
    for n, raw in enumerate(lines, 1):
        tok = raw.split()
        if not tok or tok[0].startswith("*"):
            continue
        key = tok[0].upper()
        if key == ".SUBCKT":
            inside = len(tok) > 1 and tok[1] == cell
            continue
        if key == ".ENDS":
            inside = False
            continue
        if not inside:
            continue
        where = f"{cdl}:{n}"
        if key[0] != "M" or len(tok) < 6:
            raise LayoutError(f"{where}: only MOS M-lines are drawn by this generator: {raw.strip()}")
        model = tok[5].lower()
        if model not in MODELS:
            raise LayoutError(f"{where}: device model '{tok[5]}' is not one of {sorted(MODELS)}")
        params = {}
        for t in tok[6:]:
            if "=" not in t:
                raise LayoutError(f"{where}: parameter without '=': {t}")
            k, v = t.split("=", 1)
            params[k.lower()] = v
        for k in ("w", "l"):
            if k not in params:
                raise LayoutError(f"{where}: {tok[0]} has no {k.upper()}=")
        w, l = _um(params["w"], where), _um(params["l"], where)
        ng = int(params.get("ng", "1"))
        if int(params.get("m", "1")) != 1:
            raise LayoutError(f"{where}: m= other than 1 is not drawn; use ng= fingers")
        if ng < 1:
            raise LayoutError(f"{where}: ng must be >= 1")
        wf = w / ng
        for what, v in (("W/ng", wf), ("L", l)):
            if abs(round(v / GRID) * GRID - v) > 1e-6:
                raise LayoutError(f"{where}: {tok[0]} {what} = {v:g} um is off the {GRID} um grid")
        if wf < 0.15 or l < 0.13:
            raise LayoutError(f"{where}: {tok[0]} W/ng {wf:g} um or L {l:g} um below the kit minimum")
        name = tok[0][1:] if tok[0][:2].upper() == "MM" else tok[0]
        if name in devs:
            raise LayoutError(f"{where}: device {name} appears twice")
        d, g, s, b = tok[1:5]
        devs[name] = Device(name, MODELS[model], d, g, s, b, w, l, ng)
    if not devs:
        raise LayoutError(f"{cdl}: .SUBCKT {cell} holds no MOS device")
    return devs


def gate_span(l: float, pitch: float = 0.48) -> int:
    """Tracks between the two contact columns of one gate: the least m >= 2 with m * pitch - 0.44 >= L
    (Cnt.f 0.11 each side plus the column's half contact, and Gat.d 0.07 from the poly to a taller
    neighbouring diffusion). An odd m puts the gate half way between two tracks."""
    return max(2, math.ceil((l + 0.44) / pitch - 1e-9))


@dataclass
class Column:
    track: int           # relative, then absolute after placement
    net: str
    devices: list[str] = field(default_factory=list)


@dataclass
class Gate:
    track: float         # x in tracks: a whole or a half track
    net: str
    device: str
    l: float


@dataclass
class Stack:
    """Devices sharing one diffusion, left to right, in one band."""
    band: str
    devices: list[Device]
    columns: list[Column]
    gates: list[Gate]
    start: int = 0
    contact: dict = field(default_factory=dict)   # device -> track of its gate contact

    @property
    def span(self) -> int:
        return self.columns[-1].track

    def place(self, start: int) -> None:
        shift = start - self.start
        for c in self.columns:
            c.track += shift
        for g in self.gates:
            g.track += shift
        for k in self.contact:
            self.contact[k] += shift
        self.start = start

    def terminal(self, dev: str, term: str) -> int:
        """Absolute track of device `dev`'s terminal 'd', 's' or 'g' (the first one)."""
        if term == "g":
            for g in self.gates:
                if g.device == dev:
                    return g.track
        else:
            want = getattr(next(d for d in self.devices if d.name == dev), term)
            for c in self.columns:
                if dev in c.devices and c.net == want:
                    return c.track
        raise LayoutError(f"{dev}.{term}: no such terminal in its stack")


def build_stack(band: str, devs: list[Device], where: str, flips: dict | None = None) -> Stack:
    """Orient each device (source or drain first) so that neighbours share their diffusion net;
    a device named in `flips` with True starts with its drain (recipe suffix '^')."""
    flips = flips or {}
    def ends(d: Device, flip: bool) -> list[str]:
        a, b = (d.d, d.s) if flip else (d.s, d.d)
        return [a if k % 2 == 0 else b for k in range(d.ng + 1)]

    best = None
    for mask in range(2 ** len(devs)):
        fl = [bool(mask >> i & 1) for i in range(len(devs))]
        if any(f != flips.get(d.name, f) for f, d in zip(fl, devs) if d.name in flips and flips[d.name]):
            continue
        seqs = [ends(d, f) for f, d in zip(fl, devs)]
        if all(seqs[i][-1] == seqs[i + 1][0] for i in range(len(seqs) - 1)):
            best = seqs
            break
    if best is None:
        raise LayoutError(f"{where}: devices {[d.name for d in devs]} cannot share diffusion in this "
                          "order (neighbours have no common source/drain net)")
    cols, gates, t = [Column(0, best[0][0], [devs[0].name])], [], 0
    for d, seq in zip(devs, best):
        cols[-1].devices.append(d.name)
        m = gate_span(d.l)
        for k in range(d.ng):
            gates.append(Gate(t + m / 2, d.g, d.name, d.l))
            t += m
            cols.append(Column(t, seq[k + 1], [d.name]))
    for c in cols:
        c.devices = list(dict.fromkeys(c.devices))
    st = Stack(band, devs, cols, gates)
    taken = {c.track for c in cols}
    for d in devs:     # the free track nearest its first gate, within half a track of its gates
        trs = [g.track for g in gates if g.device == d.name]
        free = [t for t in range(math.floor(min(trs) - 0.5), math.ceil(max(trs) + 0.5) + 1)
                if t not in taken and min(trs) - 0.5 <= t <= max(trs) + 0.5]
        if not free:
            raise LayoutError(f"{where}: {d.name} has no free track for its gate contact")
        st.contact[d.name] = min(free, key=lambda t: (abs(t - min(trs)), t))
    return st


def contact_centres(y0: int, y1: int) -> list[int]:
    """Centres of a contact column in the Activ span y0..y1 (Cnt.c, Cnt.b), centred."""
    room = y1 - y0 - 2 * CONT_ENC
    n = max(0, (room - CONT) // (CONT + CONT_SP) + 1)
    if n == 0:
        return []
    used = n * CONT + (n - 1) * CONT_SP
    first = y0 + CONT_ENC + (room - used) // 2 // 5 * 5 + CONT // 2
    return [first + k * (CONT + CONT_SP) for k in range(n)]
