"""Cell descriptions (cells/<cell>/cell.yaml) and their Boolean functions (Liberty syntax: ! & | ^ ( ))."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path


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

    def arcs(self):
        """(input, output, sense, side-input values) for each input that controls an output."""
        res = []
        for o in self.outputs:
            for p in self.inputs:
                senses, side = set(), None
                others = [i for i in self.inputs if i != p]
                for bits in itertools.product((0, 1), repeat=len(others)):
                    v = dict(zip(others, bits))
                    f0 = self.evaluate(o, {**v, p: 0})
                    f1 = self.evaluate(o, {**v, p: 1})
                    if f0 != f1:
                        senses.add("positive_unate" if f1 else "negative_unate")
                        side = side or v
                if senses:
                    sense = senses.pop() if len(senses) == 1 else "non_unate"
                    res.append((p, o, sense, side))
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
