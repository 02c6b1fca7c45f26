"""The extraction gate: one cell's netlist for figures (Magic, signoff.pex) against a second,
different extraction of the same GDS (klayout-pex 2.5D, signoff.kpex), net by net and coupling by
coupling, within the tolerances of tech/extraction.yaml (each with its reason there).

Nets are paired by connectivity alone, never by name (Magic names an internal net a_<x>_<y>#,
kpex $<n>): both netlists' devices (model, W, L; source and drain interchangeable) and nets are
refined together until each class is stable (colour refinement on the joint device-net graph;
pins start apart by name). A class with a different count on the two sides means the two
extractions do not hold the same circuit: a fault, and nothing more is compared. Nets that
connectivity cannot tell apart (an automorphism of the circuit) are paired so that their total
capacitances agree best, and are listed as such.

Compared, for every net of the reference (its total capacitance: every capacitor on it, couplings
and to ground, summed), and every pair of nets whose coupling reaches `pair_floor_ff` on either
side:
  * total: |test - ref| <= max(total_rel * ref, total_abs_ff)
  * coupling: present on both sides and |test - ref| <= max(pair_rel * max(ref, test), pair_abs_ff)
Ground for both is VSS (both write the substrate onto VSS). Limits inclusive.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .. import ROOT
from .pex import PexError, check_claim

SPEC = ROOT / "tech" / "extraction.yaml"
GROUND = "VSS"
_UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "k": 1e3, "meg": 1e6,
         "g": 1e9, "t": 1e12}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumakgt])?[a-zA-Z]*$", re.I)


class NetcmpError(RuntimeError):
    """A netlist or the spec cannot be read; the message names the file and the fault."""


def value(tok: str, where: str) -> float:
    m = _NUM.match(tok.strip())
    if not m:
        raise NetcmpError(f"{where}: cannot read the value '{tok}'")
    return float(m.group(1)) * _UNIT.get((m.group(2) or "").lower(), 1.0)


@dataclass
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w_nm: int
    l_nm: int


@dataclass
class Netlist:
    path: Path
    cell: str
    pins: list[str]
    devices: list[Device] = field(default_factory=list)
    caps: dict = field(default_factory=dict)      # frozenset({a, b}) -> F (a == b: dropped)
    resistors: int = 0

    def nets(self) -> set[str]:
        n = set(self.pins)
        for d in self.devices:
            n.update((d.d, d.g, d.s, d.b))
        for k in self.caps:
            n.update(k)
        return n

    def total(self, net: str) -> float:
        return sum(v for k, v in self.caps.items() if net in k)


def read(path, cell: str) -> Netlist:
    """One subckt of an extracted netlist: its devices (X lines with sg13 models) and capacitors.
    A line inside the subckt that is neither a device, a capacitor, a resistor nor a comment is an
    error naming the file and line (an unparsed line is never skipped)."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise NetcmpError(f"{path}: extracted netlist missing or empty")
    joined: list[tuple[int, str]] = []
    for i, ln in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if ln.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + ln[1:])
        else:
            joined.append((i, ln))
    net, inside, done = None, False, False
    for i, ln in joined:
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        where = f"{path}:{i}"
        head = tok[0].lower()
        if head == ".subckt" and len(tok) > 1 and tok[1] == cell:
            net = Netlist(path, cell, [t for t in tok[2:] if "=" not in t])
            inside = True
        elif not inside:
            continue
        elif head == ".ends":
            inside, done = False, True
            break
        elif head[0] == "x":
            pos = [t for t in tok[1:] if "=" not in t]
            kv = {k.lower(): v for k, v in (t.split("=", 1) for t in tok[1:] if "=" in t)}
            if len(pos) != 5 or "w" not in kv or "l" not in kv:
                raise NetcmpError(f"{where}: not a 4-terminal device with w and l: {ln.strip()}")
            d, g, s, b, model = pos
            net.devices.append(Device(tok[0], model, d, g, s, b, round(value(kv["w"], where) * 1e9),
                                      round(value(kv["l"], where) * 1e9)))
        elif head[0] == "c":
            if len(tok) < 4:
                raise NetcmpError(f"{where}: capacitor without two nodes and a value: {ln.strip()}")
            a, b, v = tok[1], tok[2], value(tok[3], where)
            if a in ("0", "gnd"):
                a = GROUND
            if b in ("0", "gnd"):
                b = GROUND
            if a != b:
                key = frozenset((a, b))
                net.caps[key] = net.caps.get(key, 0.0) + v
        elif head[0] == "r":
            net.resistors += 1
        else:
            raise NetcmpError(f"{where}: line not understood inside .subckt {cell}: {ln.strip()}")
    if net is None:
        raise NetcmpError(f"{path}: no '.subckt {cell}' line")
    if not done:
        raise NetcmpError(f"{path}: '.subckt {cell}' has no '.ends' (truncated)")
    return net


# ---------------------------------------------------------------- pairing nets by connectivity

ROUNDS = 64               # refinement rounds at most (a cell's nets settle in a few)


def _refine(nls: list[Netlist], fixed: dict) -> tuple[list[dict], bool]:
    """Joint colour refinement of the nets of several netlists. fixed: {(i, net): label} start
    labels (pins by name, individualised nets). Returns one {net: colour} per netlist and whether
    the classes settled within ROUNDS."""
    ids: dict = {}

    def cid(x):
        return ids.setdefault(x, len(ids))

    col = [{n: cid(("start", fixed.get((i, n), ("pin", n) if n in nl.pins else ("int",))))
            for n in nl.nets()} for i, nl in enumerate(nls)]
    for _ in range(ROUNDS):
        new = []
        for i, nl in enumerate(nls):
            c = col[i]
            inc: dict = {n: [] for n in c}
            for d in nl.devices:
                sd = tuple(sorted((c[d.s], c[d.d])))
                dsig = (d.model, d.w_nm, d.l_nm, c[d.g], c[d.b], sd)
                for role, n in (("g", d.g), ("b", d.b), ("sd", d.s), ("sd", d.d)):
                    inc[n].append((role, dsig))
            new.append({n: cid((c[n], tuple(sorted(inc[n])))) for n in c})
        same = all(len(set(new[i].values())) == len(set(col[i].values())) for i in range(len(nls)))
        col = new
        if same:
            return col, True
    return col, False


def _classes(col: dict) -> dict:
    out: dict = {}
    for n, c in col.items():
        out.setdefault(c, []).append(n)
    return {c: sorted(v) for c, v in out.items()}


def pair_nets(ref: Netlist, test: Netlist) -> tuple[dict, list[str], list[tuple]]:
    """{ref net: test net}, faults (the circuits differ), and the pairs chosen among nets that
    connectivity cannot tell apart."""
    faults: list[str] = []
    fixed: dict = {}
    ties: list[tuple] = []
    for _ in range(len(ref.nets()) + 1):
        cols, settled = _refine([ref, test], fixed)
        if not settled:
            faults.append(f"net pairing of {ref.path.name} and {test.path.name} did not settle in {ROUNDS} rounds")
            return {}, faults, ties
        ca, cb = (_classes(c) for c in cols)
        diff = sorted(set(ca) ^ set(cb)) + [c for c in ca if c in cb and len(ca[c]) != len(cb[c])]
        if diff:
            only_a = sorted(n for c in diff for n in ca.get(c, []))
            only_b = sorted(n for c in diff for n in cb.get(c, []))
            faults.append(f"the two extractions do not hold the same circuit: nets {only_a[:8]} of "
                          f"{ref.path.name} have no counterpart among {only_b[:8]} of {test.path.name}")
            return {}, faults, ties
        open_ = [c for c in ca if len(ca[c]) > 1]
        if not open_:
            return {ca[c][0]: cb[c][0] for c in ca}, faults, ties
        # individualise: the tied ref net with the largest capacitance, to the closest test net
        c = min(open_, key=lambda k: ca[k][0])
        a = max(ca[c], key=lambda n: (ref.total(n), n))
        b = min(cb[c], key=lambda n: (abs(test.total(n) - ref.total(a)), n))
        ties.append((a, b))
        fixed[(0, a)] = fixed[(1, b)] = ("tie", len(ties))
    faults.append("net pairing did not converge")
    return {}, faults, ties


# ---------------------------------------------------------------- the gate

def load_spec(path=SPEC) -> dict:
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise NetcmpError(f"{path}: extraction tolerance spec not found") from None
    except yaml.YAMLError as e:
        raise NetcmpError(f"{path}: not valid YAML ({e})") from None
    need = ("total_rel", "total_abs_ff", "pair_rel", "pair_abs_ff", "pair_floor_ff")
    tol = (data or {}).get("tolerance")
    if not isinstance(tol, dict):
        raise NetcmpError(f"{path}: no 'tolerance' mapping")
    out = {}
    for k in need:
        ent = tol.get(k)
        if not isinstance(ent, dict) or "value" not in ent or not str(ent.get("reason", "")).strip():
            raise NetcmpError(f"{path}: tolerance.{k} needs a value and a reason")
        try:
            out[k] = float(ent["value"])
        except (TypeError, ValueError):
            raise NetcmpError(f"{path}: tolerance.{k}.value is not a number: {ent['value']!r}") from None
        if out[k] < 0:
            raise NetcmpError(f"{path}: tolerance.{k}.value is negative")
    return out


def _within(ref: float, test: float, rel_of: float, rel: float, abs_: float) -> bool:
    return abs(test - ref) <= max(rel * rel_of, abs_) * (1 + 1e-12)


def compare(ref_path, test_path, cell: str, spec: dict | None = None) -> dict:
    """The gate for one cell: {'pass', 'faults', 'nets': [...], 'pairs': [...], 'ties': [...]}.
    Values in fF. Reading faults (missing, empty, truncated, unparsed) are faults, never a pass."""
    spec = spec if spec is not None else load_spec()
    res: dict = {"cell": cell, "ref": str(ref_path), "test": str(test_path), "faults": [],
                 "nets": [], "pairs": [], "ties": [], "pins": []}
    for p in (ref_path, test_path):
        res["faults"] += check_claim(p, cell)
    try:
        ref, test = read(ref_path, cell), read(test_path, cell)
    except (NetcmpError, PexError) as e:
        res["faults"].append(str(e))
        res["pass"] = False
        return res
    res["pins"] = list(ref.pins)
    if sorted(ref.pins) != sorted(test.pins):
        res["faults"].append(f"pins differ: {ref.path.name} {sorted(ref.pins)}, "
                             f"{test.path.name} {sorted(test.pins)}")
    m, faults, ties = pair_nets(ref, test)
    res["faults"] += faults
    res["ties"] = [list(t) for t in ties]
    if faults:
        res["pass"] = False
        return res
    f = 1e15
    for a in sorted(ref.nets()):
        if a == GROUND:
            continue
        cr, ct = ref.total(a) * f, test.total(m[a]) * f
        ok = _within(cr, ct, cr, spec["total_rel"], spec["total_abs_ff"])
        res["nets"].append({"net": a, "test_net": m[a], "ref_ff": round(cr, 5), "test_ff": round(ct, 5),
                            "pass": ok})
        if not ok:
            res["faults"].append(f"{cell}: net {a} ({m[a]} in {test.path.name}): total {ct:.4f} fF "
                                 f"against {cr:.4f} fF in {ref.path.name}, outside "
                                 f"max({spec['total_rel']:.0%}, {spec['total_abs_ff']} fF)")
    inv = {v: k for k, v in m.items()}
    keys = set(ref.caps) | {frozenset(inv[n] for n in k) for k in test.caps}
    for k in sorted(keys, key=lambda k: sorted(k)):
        a, b = sorted(k)
        cr = ref.caps.get(k, 0.0) * f
        ct = test.caps.get(frozenset((m[a], m[b])), 0.0) * f
        if max(cr, ct) < spec["pair_floor_ff"]:
            continue
        kind = "ground" if GROUND in k else "coupling"
        ok = cr > 0 and ct > 0 and _within(cr, ct, max(cr, ct), spec["pair_rel"], spec["pair_abs_ff"])
        res["pairs"].append({"a": a, "b": b, "kind": kind, "ref_ff": round(cr, 5), "test_ff": round(ct, 5),
                             "pass": ok})
        if not ok:
            what = ("missing in " + (ref.path.name if cr == 0 else test.path.name)) if min(cr, ct) == 0 \
                else f"outside max({spec['pair_rel']:.0%}, {spec['pair_abs_ff']} fF)"
            res["faults"].append(f"{cell}: {kind} {a}-{b}: {cr:.4f} fF in {ref.path.name}, {ct:.4f} fF "
                                 f"in {test.path.name}: {what}")
    res["pass"] = not res["faults"]
    return res


def report(results: dict, spec: dict) -> str:
    """reports/extraction.md: per cell (ours and the kit cells of the comparison) the gate's verdict,
    how many nets and pairs it compared, and the largest differences (klayout-pex against Magic)."""
    L = ["# Extraction gate: Magic (netlists for figures) against klayout-pex 2.5D", "",
         "Generated by `itera_guard.signoff.netcmp.report` from build/signoff/extraction/<cell>.json and "
         "build/kit/extraction/<cell>.json. Both engines C only, every coupling; nets paired by connectivity. "
         f"Limits (tech/extraction.yaml): net total {spec['total_rel']:.0%} or {spec['total_abs_ff']} fF; "
         f"coupling {spec['pair_rel']:.0%} of the larger or {spec['pair_abs_ff']} fF, compared from "
         f"{spec['pair_floor_ff']} fF.", "",
         "| cell | gate | nets | pairs | net total, kpex/Magic - 1 (nets above 0.4 fF) | largest net difference "
         "| coupling between two internal nets, kpex/Magic (smallest) |",
         "|---|---|---|---|---|---|---|"]
    for cell, r in sorted(results.items()):
        big = [n for n in r.get("nets", []) if n["ref_ff"] > 0.4]
        rng = (f"{min(n['test_ff'] / n['ref_ff'] - 1 for n in big):+.0%} .. "
               f"{max(n['test_ff'] / n['ref_ff'] - 1 for n in big):+.0%}") if big else "-"
        worst = max(r.get("nets", []), key=lambda n: abs(n["test_ff"] - n["ref_ff"]), default=None)
        wtxt = (f"{worst['net']}: {worst['ref_ff']:.3f} / {worst['test_ff']:.3f} fF" if worst else "-")
        inner = [q for q in r.get("pairs", []) if q["kind"] == "coupling" and q["ref_ff"] > 0
                 and not {q["a"], q["b"]} & (set(r.get("pins", [])) | {GROUND})]
        itxt = "-"
        if inner:
            q = min(inner, key=lambda q: q["test_ff"] / q["ref_ff"])
            itxt = f"{q['a']}-{q['b']}: {q['ref_ff']:.3f} / {q['test_ff']:.3f} fF ({q['test_ff'] / q['ref_ff']:.2f})"
        L.append(f"| {cell} | {'pass' if r['pass'] else 'FAIL'} | {len(r.get('nets', []))} | "
                 f"{len(r.get('pairs', []))} | {rng} | {wtxt} | {itxt} |")
    return "\n".join(L) + "\n"


__all__ = ["compare", "load_spec", "read", "pair_nets", "report", "NetcmpError", "SPEC"]
