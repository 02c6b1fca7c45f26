"""Magic extraction: the netlist lands at <run_dir>/<cell>.pex.spice with parasitic C, every coupling
of Magic's .ext kept and no R, stated in its first line; its pins parsed from the .subckt line and
checked against the CDL. Planted: a pin label moved off its shape, missing/empty/truncated netlists,
unknown cell, a coupling lost or changed against the .ext, a claim the content contradicts."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from itera_guard import ROOT
import damage as faults
from itera_guard.signoff.pex import (PexError, cdl_pins, check_claim, coupling_faults, describe, ext_couplings,
                                     extract, read_claim, read_netlist)

CELLS = ("INV_X1", "TAP")
CDL = {c: ROOT / "cells" / c / f"{c}.cdl" for c in CELLS}


def test_inv_extraction(kit, real_gds, tmp_path):
    pins = cdl_pins(CDL["INV_X1"], "INV_X1")
    r = extract(real_gds / "INV_X1.gds", "INV_X1", tmp_path / "pex", pins)
    assert r.path == tmp_path / "pex" / "INV_X1.pex.spice" and Path(r).is_file()
    assert sorted(r.pins) == sorted(pins) == ["A", "VDD", "VSS", "Y"]
    assert r.counts["X"] == 2 and r.counts["C"] > 0 and r.counts["R"] == 0
    assert r.path.read_text().splitlines()[0] == \
        "* itera_guard extraction: engine=magic-c couplings=all resistance=none"
    assert read_claim(r.path) == r.claim == {"engine": "magic-c", "couplings": "all", "resistance": "none"}
    assert describe(r.path) == "Magic C-only: every coupling C, no R"
    text = r.path.read_text()
    assert "sg13_lv_nmos" in text and "w=0.74u" in text and "w=1.12u" in text


def test_internal_couplings_are_kept(kit, real_gds, tmp_path):
    """XOR2_X1 has internal nets: the netlist holds every coupling of the .ext, between two internal
    nets too (what the R flow lost)."""
    r = extract(real_gds / "XOR2_X1.gds", "XOR2_X1", tmp_path / "pex", cdl_pins(ROOT / "cells/XOR2_X1/XOR2_X1.cdl", "XOR2_X1"))
    from itera_guard.signoff.netcmp import read
    n = read(r.path, "XOR2_X1")
    internal = [k for k in n.caps if all(x.startswith("a_") for x in k) and n.caps[k] > 1e-17]
    assert internal, "no coupling between two internal nets"
    assert coupling_faults(r.path, tmp_path / "pex" / "XOR2_X1.ext", "XOR2_X1") == []


def _drop_line(src: Path, dst: Path, pick) -> str:
    lines = src.read_text().splitlines()
    k = next(i for i, ln in enumerate(lines) if pick(ln))
    gone = lines.pop(k)
    dst.write_text("\n".join(lines) + "\n")
    return gone


def test_lost_or_changed_coupling_is_caught(kit, real_gds, tmp_path):
    r = extract(real_gds / "XOR2_X1.gds", "XOR2_X1", tmp_path / "pex")
    ext = tmp_path / "pex" / "XOR2_X1.ext"
    from itera_guard.signoff.netcmp import read
    n = read(r.path, "XOR2_X1")
    a, b = sorted(max((k for k in n.caps if "VSS" not in k), key=lambda k: n.caps[k]))
    lost = tmp_path / "lost.spice"
    gone = _drop_line(r.path, lost, lambda ln: ln.startswith("C") and {a, b} == set(ln.split()[1:3]))
    assert gone
    f = coupling_faults(lost, ext, "XOR2_X1")
    assert len(f) == 1 and f"coupling {a}-{b}" in f[0] and "is missing" in f[0]
    with pytest.raises(PexError, match=r"none.ext: Magic's .ext file is missing"):
        ext_couplings(tmp_path / "none.ext")


def _set_coupling(src: Path, dst: Path, pair, value_f: float) -> None:
    lines = src.read_text().splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.startswith("C") and set(ln.split()[1:3]) == set(pair))
    lines[k] = " ".join(lines[k].split()[:3] + [f"{value_f * 1e15:.9f}f"])
    dst.write_text("\n".join(lines) + "\n")


def test_coupling_value_limits(kit, real_gds, tmp_path):
    """Both terms of the value limit, each just inside and just past: 0.2 % (on LS_DIODE_X1's
    largest coupling, above 500 aF so the relative term decides) and 1 aF (on a coupling of 5-50 aF)."""
    cell = "LS_DIODE_X1"
    r = extract(real_gds / f"{cell}.gds", cell, tmp_path / "pex")
    ext = tmp_path / "pex" / f"{cell}.ext"
    want = ext_couplings(ext)
    big = max(want, key=want.get)
    assert want[big] > 600e-18
    small = next(k for k in sorted(want, key=lambda k: sorted(k)) if 5e-18 < want[k] < 50e-18)
    for pair, value, ok in ((big, want[big] * 1.0025, False), (big, want[big] * 0.9975, False),
                            (big, want[big] * 1.0015, True), (big, want[big] * 0.9985, True),
                            (small, want[small] + 1.2e-18, False), (small, want[small] - 1.2e-18, False),
                            (small, want[small] + 0.8e-18, True), (small, want[small] - 0.8e-18, True)):
        f = tmp_path / "moved.spice"
        _set_coupling(r.path, f, pair, value)
        got = coupling_faults(f, ext, cell)
        assert (got == []) is ok, (sorted(pair), value, got)
        if not ok:
            assert len(got) == 1 and "-".join(sorted(pair)) in got[0]




def test_claim_must_hold(tmp_path):
    body = ".subckt INV_X1 A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\nC0 Y A 1f\n"
    cases = {
        "none_ok": ("engine=magic-c couplings=all resistance=none", "", []),
        "r_claimed_missing": ("engine=x couplings=all resistance=extracted", "", ["claims resistance=extracted but holds no resistor"]),
        "r_claimed_present": ("engine=x couplings=all resistance=extracted", "R0 Y Y.1 10\n", []),
        "r_unclaimed": ("engine=x couplings=all resistance=none", "R0 Y Y.1 10\n", ["claims resistance=none but holds 1 resistors"]),
    }
    for name, (claim, extra, want) in cases.items():
        f = tmp_path / f"{name}.spice"
        f.write_text(f"* itera_guard extraction: {claim}\n" + body + extra + ".ends\n")
        got = check_claim(f, "INV_X1")
        assert [w for w in want if not any(w in g for g in got)] == [] and len(got) == len(want), (name, got)
    f = tmp_path / "noclaim.spice"
    f.write_text(body + ".ends\n")
    assert "is not stated" in check_claim(f, "INV_X1")[0] and str(f) in check_claim(f, "INV_X1")[0]
    f.write_text("* itera_guard extraction: engine=magic-c couplings=all\n" + body + ".ends\n")
    assert "lacks ['resistance']" in check_claim(f, "INV_X1")[0]


def test_tap_extracts_without_devices(kit, real_gds, tmp_path):
    r = extract(real_gds / "TAP.gds", "TAP", tmp_path / "pex", cdl_pins(CDL["TAP"], "TAP"))
    assert sorted(r.pins) == ["VDD", "VSS"] and r.counts["X"] == 0


def test_label_off_pin_is_caught(kit, real_gds, tmp_path):
    faults.move_label(real_gds / "INV_X1.gds", "INV_X1", tmp_path / "INV_X1.gds", "Y", 0, 3.0)
    with pytest.raises(PexError, match=r"INV_X1.pex.spice: pins .*missing \['Y'\]"):
        extract(tmp_path / "INV_X1.gds", "INV_X1", tmp_path / "pex", cdl_pins(CDL["INV_X1"], "INV_X1"))


def test_unknown_cell_is_named(kit, real_gds, tmp_path):
    with pytest.raises(PexError, match=r"INV_X1.gds: no cell 'NAND2_X1'"):
        extract(real_gds / "INV_X1.gds", "NAND2_X1", tmp_path / "pex")
    with pytest.raises(PexError, match=r"none.gds: layout file not found"):
        extract(tmp_path / "none.gds", "INV_X1", tmp_path / "pex")


@pytest.mark.parametrize("text,msg", [
    (None, "missing or empty"),
    ("", "missing or empty"),
    ("* only a comment\n", r"no '.subckt INV_X1' line"),
    (".subckt INV_X1 A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n", "no '.ends'"),
    (".subckt INV_X1\n.ends\n", "has no pins"),
])
def test_bad_netlists_are_named(tmp_path, text, msg):
    f = tmp_path / "INV_X1.pex.spice"
    if text is not None:
        f.write_text(text)
    with pytest.raises(PexError, match=msg) as e:
        read_netlist(f, "INV_X1")
    assert str(f) in str(e.value)


def test_continuation_lines_are_joined(tmp_path):
    f = tmp_path / "x.spice"
    f.write_text(".subckt INV_X1 VSS VDD\n+ Y A\nC0 Y VSS 1f\nR0 Y Y.t0 2\n.ends\n")
    pins, counts = read_netlist(f, "INV_X1")
    assert pins == ["VSS", "VDD", "Y", "A"] and counts == {"X": 0, "R": 1, "C": 1}


def test_capacitor_order_is_fixed():
    """The same capacitors in another order (so under other names, a capacitor's nodes either way round)
    give the same netlist text; every node pair and value stays, nothing but C lines moves."""
    from itera_guard.signoff.pex import canonical_caps
    a = ".subckt X A Y VDD\nX0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\nC0 A Y 0.16f\nC1 Y VDD 0.14f\n.ends"
    b = ".subckt X A Y VDD\nX0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\nC0 VDD Y 0.14f\nC1 A Y 0.16f\n.ends"
    assert canonical_caps(a) == canonical_caps(b)
    assert canonical_caps(a).splitlines()[2:4] == ["C0 A Y 0.16f", "C1 VDD Y 0.14f"]
    assert canonical_caps(a).splitlines()[1] == "X0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u"
    assert canonical_caps(a.replace("0.16f", "0.17f")) != canonical_caps(b)
