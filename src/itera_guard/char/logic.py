"""Cell descriptions (cells/<cell>/cell.yaml) and their Boolean functions (Liberty syntax: ! & | ^ ( ))."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple


from itera_guard import ROOT, read_yaml

CELLS_DIR = ROOT / "cells"
_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()]))")


class CellSpecError(ValueError):
    pass


def _to_python(expr: str, names: list[str], where: str) -> str:
    out, pos = [], 0
    expr = expr.strip()
    if "^" in expr and re.search(r"[&|]", expr):
        raise CellSpecError(f"{where}: function '{expr}' mixes ^ with & or |; Liberty and Python "
                            "order these differently, write the terms separately")
    while pos < len(expr):
        m = _TOKEN.match(expr, pos)
        if not m or m.end() == pos:
            raise CellSpecError(f"{where}: cannot read function '{expr}' at '{expr[pos:]}'")
        name, op = m.groups()
        if name:
            if name not in names:
                raise CellSpecError(f"{where}: function '{expr}' uses '{name}', not an input {names}")
            out.append(f"v[{name!r}]")
        else:
            out.append({"!": "~", "&": " & ", "|": " | ", "^": " ^ ", "(": "(", ")": ")"}[op])
        pos = m.end()
    return "".join(out)


def when_text(state: dict) -> str:
    """Liberty `when` of an input state, in the state's order: {"B": 0, "CI": 1} -> "!B&CI"."""
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def sdf_cond_text(state: dict) -> str:
    """The matching SDF/Verilog condition: {"B": 0, "CI": 1} -> "B == 1'b0 && CI == 1'b1"."""
    return " && ".join(f"{p} == 1'b{v}" for p, v in state.items())


def parse_when(text: str, names, where: str = "when") -> dict:
    """{pin: 0/1} of a conjunction of literals ("!B&CI", "B == 1'b0 && CI == 1'b1"; parentheses and
    spaces allowed). Each name must be one of `names` and appear once; anything else is an error."""
    body = text.replace("(", " ").replace(")", " ").strip()
    res: dict = {}
    for lit in re.split(r"\s*&&?\s*", body) if body else []:
        m = re.fullmatch(r"(!?)\s*([A-Za-z_]\w*)|([A-Za-z_]\w*)\s*==\s*1'b([01])", lit.strip())
        if not m:
            raise CellSpecError(f"{where}: '{text}' is not a conjunction of input literals ('{lit}')")
        name, val = (m.group(2), 0 if m.group(1) else 1) if m.group(2) else (m.group(3), int(m.group(4)))
        if name not in names:
            raise CellSpecError(f"{where}: '{text}' names '{name}', not one of {list(names)}")
        if name in res:
            raise CellSpecError(f"{where}: '{text}' names '{name}' twice")
        res[name] = val
    return res


class Arc(NamedTuple):
    """One timing arc as characterised: `pin` switching drives `out` with the other inputs held at
    `side`. `sense` is the arc's own unateness in that state (never non_unate). `when` is the
    Liberty condition when the pair (pin, out) has several sensitising side states (one arc each),
    None when it has one (an unconditional arc)."""
    pin: str
    out: str
    sense: str
    side: dict
    when: str | None = None

    @property
    def sdf_cond(self) -> str | None:
        return sdf_cond_text(self.side) if self.when is not None else None


@dataclass(frozen=True)
class CellSpec:
    name: str
    inputs: tuple[str, ...]
    outputs: dict  # pin -> Liberty function text
    path: Path

    def evaluate(self, out: str, values: dict[str, int]) -> int:
        code = _to_python(self.outputs[out], list(self.inputs), str(self.path))
        return int(eval(code, {"__builtins__": {}}, {"v": values})) & 1  # noqa: S307 (checked tokens)

    def vectors(self):
        """Every input assignment, in binary counting order."""
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, bits))

    def sensitising(self, pin: str, out: str) -> list[tuple[dict, str]]:
        """(side state, sense) for every assignment of the other inputs (counting order) in which
        `pin` switches `out`; sense is positive_unate if out follows pin there, else negative_unate."""
        others = [i for i in self.inputs if i != pin]
        res = []
        for bits in itertools.product((0, 1), repeat=len(others)):
            v = dict(zip(others, bits))
            f0, f1 = self.evaluate(out, {**v, pin: 0}), self.evaluate(out, {**v, pin: 1})
            if f0 != f1:
                res.append((v, "positive_unate" if f1 else "negative_unate"))
        return res

    def arcs(self) -> list[Arc]:
        """Every arc to characterise: outputs in description order, then inputs, then sensitising
        states. A pair with several sensitising states (XOR2 A->Y; FA A->S, and A->CO although it is
        unate in both of its states) gets one conditional arc per state: each state switches the
        output through other transistors, so each has its own delays."""
        res = []
        for o in self.outputs:
            for p in self.inputs:
                states = self.sensitising(p, o)
                for side, sense in states:
                    res.append(Arc(p, o, sense, side, when_text(side) if len(states) > 1 else None))
        return res


def load_cell(cell: str, cells_dir: Path = CELLS_DIR) -> CellSpec:
    path = Path(cells_dir) / cell / "cell.yaml"
    raw = read_yaml(path, CellSpecError, "cell description not found")
    if not isinstance(raw, dict) or raw.get("name") != cell:
        raise CellSpecError(f"{path}: 'name' must be {cell}")
    inputs = tuple(raw.get("inputs") or ())
    outputs = dict(raw.get("outputs") or {})
    spec = CellSpec(cell, inputs, outputs, path)
    for o in outputs:  # parse every function once, so a typo is reported here
        _to_python(str(outputs[o]), list(inputs), f"{path}: outputs.{o}")
    return spec
