"""The cell template in numbers (tech/template.yaml), read by every generator and check."""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path


from . import ROOT, read_yaml

TEMPLATE_FILE = ROOT / "tech" / "template.yaml"
DBU = 0.001  # um per database unit (1 nm), as the kit's GDS


class TemplateError(ValueError):
    pass


def um2dbu(v: float) -> int:
    return int(round(v / DBU))


@dataclass(frozen=True)
class Template:
    raw: dict
    path: Path

    def __getitem__(self, key):
        return self.raw[key]

    @property
    def height(self) -> float:
        return self.raw["site"]["height"]

    @property
    def site_width(self) -> float:
        return self.raw["site"]["width"]

    def layer(self, name: str) -> tuple[int, int]:
        ln, dt = self.raw["layers"][name]
        return int(ln), int(dt)


def _check(t: dict, path: Path) -> None:
    site = t["site"]
    h = site["height"]
    if abs(site["tracks"] * site["track_pitch"] - h) > 1e-9:
        raise TemplateError(f"{path}: site.height {h} != tracks*track_pitch")
    if not h > 3.78:
        raise TemplateError(f"{path}: site.height {h} must lie above 3.78 um")
    if abs(t["rails"]["VDD_y"] - h) > 1e-9:
        raise TemplateError(f"{path}: rails.VDD_y must equal the cell height")
    g = t["grid"]
    for k in ("width", "height", "track_pitch"):
        if abs(round(site[k] / g) * g - site[k]) > 1e-9:
            raise TemplateError(f"{path}: site.{k} {site[k]} is off the {g} um grid")
    ls = t["level_shifter"]
    if abs(ls["height"] - 2 * h) > 1e-9:
        raise TemplateError(f"{path}: level_shifter.height must be twice the row height")
    outer = [r for r in ls["rails"] if r["y"] in (0.0, ls["height"])]
    if len(outer) != 2 or any(r["name"] != "VSS" for r in outer):
        raise TemplateError(f"{path}: level shifter outer rails must both be VSS (ground)")
    if ls["vddl"]["layer"] != "Metal3" or any(r["name"] == "VddL" for r in ls["rails"]):
        raise TemplateError(f"{path}: VddL must enter on Metal3 and never on a rail")


@lru_cache(maxsize=None)
def load(path: str | None = None) -> Template:
    p = Path(path) if path else TEMPLATE_FILE
    raw = read_yaml(p, TemplateError, "template file not found")
    try:
        _check(raw, p)
    except (KeyError, TypeError) as e:
        raise TemplateError(f"{p}: missing or malformed key {e}") from None
    return Template(raw, p)
