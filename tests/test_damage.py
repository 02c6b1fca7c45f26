"""The tests' damage helpers (tests/damage.py) hit what they name: a fault planted on pin A is on
pin A's metal, not on another pin's."""
from __future__ import annotations

import klayout.db as db
import pytest

import damage


def _probe(pt):
    return db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))


@pytest.mark.parametrize("cell, pins", [("INV_X1", ("A", "Y")), ("XOR2_X1", ("A", "B", "Y"))])
def test_pin_metal_is_the_named_pins(real_gds, cell, pins):
    ly, c = damage._open(real_gds / f"{cell}.gds", cell)
    found = {p: damage._pin_metal(ly, c, p) for p in pins}
    for p, (poly, pt) in found.items():
        assert not poly.interacting(_probe(pt)).is_empty()
        for q, (_, other) in found.items():
            if q != p:
                assert poly.interacting(_probe(other)).is_empty(), (p, q)


def test_pin_metal_of_a_missing_pin_is_refused(real_gds):
    ly, c = damage._open(real_gds / "INV_X1.gds", "INV_X1")
    with pytest.raises(damage.FaultError, match="no Metal1 label 'Q'"):
        damage._pin_metal(ly, c, "Q")
