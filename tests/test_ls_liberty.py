"""Issue 7, item 3: Liberty for the level shifters (one file per stated VddL, typical corner) and their
Verilog. The committed files lib/ig13_ls_*.lib and lib/ig13_ls.v carry the level-shifter attributes;
a second bench (itera_guard.verify.ls_resim, verify/decks/ls_arc_check.sp, on the klayout-pex netlists
build/kpex) re-simulates every point of the 0.40 V file and the corners of the others; OpenSTA reads each file with link_design -no_black_boxes and reports a path
a -> shifter -> INV_X1 -> y whose shifter delay is the Liberty table's; a shifter that does not
convert at a file's VddL is refused; the committed files equal their regeneration (build/lib).
Every gate has a planted fault just past its limit (fails) and a case just inside (passes)."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from itera_guard import ROOT
from itera_guard.char import ls_library, ls_nldm
from itera_guard.verify import ls_resim, regen, resim, sta
from itera_guard.char.library import pex_path
from itera_guard.char.ls_nldm import LsCharError
from itera_guard.char.spice import read_subckt
from itera_guard.views.liberty import (LibertyError, cell_box, level_shifter_faults, lookup, read_liberty,
                                       voltage_map)
from itera_guard.verify.netlists import netlist
from itera_guard.views.verilog import ls_specify_faults, ls_specify_point, SPECIFY_TOL

LIB_DIR = ROOT / "lib"
BUILD = ROOT / "build"
CASES = Path(__file__).parent / "cases"
MAIN_LIB = LIB_DIR / "ig13_typ_1p20V_25C.lib"
FILES = {v: cells for v, cells in ls_library.FILES}
VERILOG = LIB_DIR / ls_library.VERILOG_FILE
pytestmark = pytest.mark.xdist_group("ls_liberty")   # one worker: the bench simulations run once


def committed(vddl: float) -> Path:
    p = LIB_DIR / ls_library.lib_file(vddl)
    if not p.is_file():
        pytest.fail(f"{p} missing: run `make views` (copies build/lib/{p.name}) and commit")
    return p


def sources() -> dict:
    return {c: committed(v) for c, v in ls_library.VERILOG_FROM.items()}


def net(cell):
    """The generator's netlist (the Magic extraction)."""
    p = pex_path(BUILD, cell)
    if not p.is_file():
        pytest.fail(f"{p} missing: run `make lib` (the signoff stage) first")
    return read_subckt(p, cell)


def check_net(cell):
    """The checks' netlist for their own limits (resim.TOL): the generator's Magic extraction. The
    same check on the second extraction (klayout-pex, limits of tech/extraction.yaml) is the build's
    verify gate (build/verify/liberty_kpex.json, tests/test_verify_liberty.py)."""
    try:
        return netlist(BUILD, cell, "magic", ls_nldm.PINS)
    except ls_resim.SpiceError as e:
        pytest.fail(f"{e}: run `make lib` first")


def cell_text(text: str, cell: str) -> tuple[int, int]:
    a = text.index(f"  cell ({cell}) {{")
    return a, text.index("\n  }\n", a) + 5


def in_cell(text: str, cell: str, fn) -> str:
    a, b = cell_text(text, cell)
    return text[:a] + fn(text[a:b]) + text[b:]


def pin_text(text: str, cell: str, pin: str, fn) -> str:
    """`text` with the group of `pin` of `cell` changed by fn."""
    def f(t):
        a = t.index(f"    pin ({pin}) {{")
        b = t.index("\n    }\n", a) + 7 if pin == "A" else len(t)
        return t[:a] + fn(t[a:b]) + t[b:]
    return in_cell(text, cell, f)


# ---------------------------------------------------------------- the files and their attributes

@pytest.mark.parametrize("vddl", sorted(FILES))
def test_file_header_and_cells(vddl):
    p = committed(vddl)
    text = p.read_text()
    name = ls_library.lib_file(vddl)[:-4]
    for line in (f"library ({name}) {{", "nom_voltage : 1.2;", "nom_temperature : 25;", 'time_unit : "1ns";',
                 "capacitive_load_unit (1, pf);", 'leakage_power_unit : "1pW";', "input_threshold_pct_rise : 50;",
                 "slew_lower_threshold_pct_rise : 20;", "slew_upper_threshold_pct_fall : 80;",
                 "A is a square wave of half period 500 ns (1 MHz)", "the tables hold the edges of period 2",
                 f"VddL {vddl:.2f} V, 25 C"):
        assert line in text, line
    assert voltage_map(p) == {"VddH": 1.2, "VddL": vddl, "VSS": 0.0}
    lib = read_liberty(p)
    assert sorted(lib) == sorted(FILES[vddl])
    for c in lib.values():
        assert c["functions"] == {"Y": "A"} and c["arcs"][("A", "Y")]["sense"] == "positive_unate"
        assert set(c["pins"]["A"]) == {"capacitance", "rise_capacitance", "fall_capacitance", "max_transition"}
        for t in resim.TABLES:
            tab = c["arcs"][("A", "Y")][t]
            assert list(tab["index_1"]) == list(ls_nldm.SLEWS) and list(tab["index_2"]) == list(ls_nldm.LOADS)
            assert tab["values"].shape == (7, 7)
        for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            v = c["arcs"][("A", "Y")][t]["values"]
            assert (v > 0).all() and (v[:, -1] > v[:, 0]).all(), t
    assert resim.range_faults(p) == []


@pytest.mark.parametrize("vddl", sorted(FILES))
def test_level_shifter_attributes(vddl):
    assert level_shifter_faults(committed(vddl), vddl) == []


def test_area_is_the_double_height_boundary():
    for vddl, cells in FILES.items():
        lib = read_liberty(committed(vddl))
        for cell in cells:
            w, h, _src = cell_box(cell, BUILD / "gds")
            assert h == pytest.approx(8.4) and lib[cell]["area"] == pytest.approx(w * h, abs=1e-6)


@pytest.mark.parametrize("dh,ok", ((0.0, True), (0.005, False), (-0.005, False), (-4.2, False)))
def test_double_height_check(tmp_path, dh, ok):
    """A shifter's prBoundary must be the level-shifter template's two rows: 8.40 passes, 8.405, 8.395
    and a single row (4.20) fail (the check is not loosened to the row height)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(BUILD / "gds" / "LS_DIODE_X1.gds"))
    top = ly.cell("LS_DIODE_X1")
    li = ly.find_layer(189, 4)
    box = top.dbbox_per_layer(li)
    top.shapes(li).clear()
    top.shapes(li).insert(db.DBox(box.left, box.bottom, box.right, box.top + dh))
    ly.write(str(tmp_path / "LS_DIODE_X1.gds"))
    if ok:
        assert cell_box("LS_DIODE_X1", tmp_path)[1] == pytest.approx(8.4)
    else:
        with pytest.raises(LibertyError, match="LS_DIODE_X1.gds: prBoundary height .* level-shifter template"):
            cell_box("LS_DIODE_X1", tmp_path)


ATTRIBUTE_FAULTS = {
    "output_signal_level missing": lambda t: t.replace("      output_signal_level : VddH;\n", "", 1),
    "is_level_shifter missing": lambda t: t.replace("    is_level_shifter : true;\n", "", 1),
    "is_level_shifter false": lambda t: t.replace("is_level_shifter : true;", "is_level_shifter : false;", 1),
    "level_shifter_type HL": lambda t: t.replace("level_shifter_type : LH;", "level_shifter_type : HL;", 1),
    "related_power_pin VddH on A": lambda t: pin_text(t, "LS_DIODE_X1", "A", lambda s: s.replace(
        "related_power_pin : VddL;", "related_power_pin : VddH;")),
    "related_power_pin VddL on Y": lambda t: pin_text(t, "LS_DIODE_X1", "Y", lambda s: s.replace(
        "related_power_pin : VddH;", "related_power_pin : VddL;")),
    "input_signal_level VddH": lambda t: t.replace("input_signal_level : VddL;", "input_signal_level : VddH;", 1),
    "level_shifter_data_pin missing": lambda t: t.replace("      level_shifter_data_pin : true;\n", "", 1),
    "related_ground_pin missing on Y": lambda t: pin_text(t, "LS_DIODE_X1", "Y", lambda s: s.replace(
        "      related_ground_pin : VSS;\n", "")),
    "pg_pin VddL pg_type backup_power": lambda t: in_cell(t, "LS_DIODE_X1", lambda s: s.replace(
        "pg_pin (VddL) {\n      pg_type : primary_power;", "pg_pin (VddL) {\n      pg_type : backup_power;")),
    "pg_pin VddL voltage_name VddH": lambda t: in_cell(t, "LS_DIODE_X1", lambda s: s.replace(
        "pg_type : primary_power;\n      voltage_name : VddL;", "pg_type : primary_power;\n      voltage_name : VddH;")),
    "std_cell_main_rail on VddL": lambda t: in_cell(t, "LS_DIODE_X1", lambda s: s.replace(
        "      std_cell_main_rail : true;\n", "").replace(
        "voltage_name : VddL;\n", "voltage_name : VddL;\n      std_cell_main_rail : true;\n")),
    "voltage_map VddL 0.45": lambda t: t.replace("voltage_map (VddL, 0.4);", "voltage_map (VddL, 0.45);"),
    "leakage VddL group dropped": lambda t: re.sub(r'    leakage_power \(\) \{\n      when : "A";\n\s*value : '
                                                   r'[-0-9.e]+;\n\s*related_pg_pin : VddL;\n    \}\n', "", t, count=1),
    "leakage related_pg_pin dropped": lambda t: t.replace("      related_pg_pin : VddL;\n", "", 1),
}


# the words of the one fault each planted attribute fault must give
ATTRIBUTE_WORDS = {
    "input_signal_level VddH": "pin A input_signal_level is VddH", "is_level_shifter false": "is_level_shifter is false",
    "is_level_shifter missing": "is_level_shifter is missing", "leakage VddL group dropped": "leakage_power groups",
    "leakage related_pg_pin dropped": "('!A', None)", "level_shifter_data_pin missing": "level_shifter_data_pin is missing",
    "level_shifter_type HL": "level_shifter_type is HL", "pg_pin VddL pg_type backup_power": "pg_pin VddL pg_type backup_power",
    "pg_pin VddL voltage_name VddH": "pg_pin VddL voltage_name VddH",
    "related_ground_pin missing on Y": "pin Y related_ground_pin is missing",
    "related_power_pin VddH on A": "pin A related_power_pin is VddH", "related_power_pin VddL on Y": "pin Y related_power_pin is VddL",
    "std_cell_main_rail on VddL": "std_cell_main_rail on ['VddL']", "voltage_map VddL 0.45": "voltage_map VddL 0.45 V",
    "output_signal_level missing": "pin Y output_signal_level is missing",
}


@pytest.mark.parametrize("name", sorted(ATTRIBUTE_FAULTS))
def test_attribute_faults_fail(name, tmp_path):
    text = committed(0.40).read_text()
    bad = ATTRIBUTE_FAULTS[name](text)
    assert bad != text, name
    p = tmp_path / "bad.lib"
    p.write_text(bad)
    faults = level_shifter_faults(p, 0.40)
    assert len(faults) == 1 and ATTRIBUTE_WORDS[name] in faults[0], (name, faults)


# ---------------------------------------------------------------- refusal where a cell does not convert

def test_a_cell_that_does_not_convert_is_refused(tmp_path):
    """LS_DIODE_NOTD_X1 converts only from 0.60 V: a 0.40 V file with it is refused before any table is
    simulated, with the cell, the VddL and the bench's fault named."""
    with pytest.raises(LsCharError, match=r"LS_DIODE_NOTD_X1 does not convert at VddL 0.4 V \(tt, VddH 1.2 V"):
        ls_library.write_ls_views(BUILD, tmp_path / "lib", jobs=2, files=((0.40, ("LS_DIODE_NOTD_X1",)),),
                                  run_dir=tmp_path / "run")
    assert not (tmp_path / "lib").exists()
    assert not list(tmp_path.rglob("slew_*")) and not list(tmp_path.rglob("leakage"))


@pytest.mark.parametrize("cell,vddl,ok", (("LS_DIODE_NOTD_X1", 0.55, False), ("LS_DIODE_NOTD_X1", 0.60, True),
                                          ("LS_DIODE_X1", 0.25, False), ("LS_DIODE_X1", 0.30, True)))
def test_conversion_check_either_side(tmp_path, cell, vddl, ok):
    """One grid step below each shifter's tt floor of the sweep (NOTD 0.60 V, LS_DIODE_X1 0.30 V) it is
    refused; at its file's VddL (0.60 V, 0.30 V) it passes."""
    if ok:
        ls_nldm.check_converts(net(cell), vddl, tmp_path)
    else:
        with pytest.raises(LsCharError, match=f"{cell} does not convert at VddL {vddl:g} V"):
            ls_nldm.check_converts(net(cell), vddl, tmp_path)


def test_netlist_missing_is_named(tmp_path):
    with pytest.raises(LsCharError, match="no extracted netlist .*nothere.spice"):
        ls_library.write_ls_views(BUILD, tmp_path, netlists={"LS_DIODE_X1": tmp_path / "nothere.spice"},
                                  files=((0.40, ("LS_DIODE_X1",)),), run_dir=tmp_path / "run")


# ---------------------------------------------------------------- settling gates (generator and bench)

def _synthetic_wave(path, vddl, y_left):
    """A waveform file as ls_nldm writes it: A the stimulus, Y following it 10 ns later in 1 ns, but
    after the last (measured) fall Y stops `y_left` (fraction of VddH) above ground."""
    t = np.arange(0.0, ls_nldm.t_stop() + 0.05, 0.05)
    a = np.zeros_like(t)
    y = np.zeros_like(t)
    starts = ls_nldm.edge_starts()
    for k, (t0, up) in enumerate(starts):
        lo_a, hi_a = (0.0, vddl) if up else (vddl, 0.0)
        lo_y, hi_y = (0.0, 1.2) if up else (1.2, y_left * 1.2 if k == len(starts) - 1 else 0.0)
        a = np.where(t >= t0, np.interp(t, [t0, t0 + 1], [lo_a, hi_a]), a)
        y = np.where(t >= t0 + 10, np.interp(t, [t0 + 10, t0 + 11], [lo_y, hi_y]), y)
    z = np.zeros_like(t)
    np.savetxt(path, np.column_stack([t * 1e-9, a, y, z, z, z]), header="time a y ih il iin", comments="")


@pytest.mark.parametrize("y_left,ok", ((0.0099, True), (0.0101, False)))
def test_generator_settling_gate(tmp_path, y_left, ok):
    """Y must be within 1 % of VddH of its rail a half period after each measured edge."""
    _synthetic_wave(tmp_path / "w.txt", 0.4, y_left)
    if ok:
        m = ls_nldm.measure_wave(tmp_path / "w.txt", 0.4, 1.0, 0.005, {0: 0.0, 1: 0.0})
        assert m["in_fall"]["delay"] == pytest.approx(10.5 - 0.5, abs=0.06)
    else:
        with pytest.raises(ls_nldm.SpiceError, match="w.txt: Y not settled at a rail"):
            ls_nldm.measure_wave(tmp_path / "w.txt", 0.4, 1.0, 0.005, {0: 0.0, 1: 0.0})


@pytest.mark.parametrize("lvl_end,ok", ((0.0099 * 1.2, True), (0.0101 * 1.2, False)))
def test_bench_settling_gate(tmp_path, monkeypatch, lvl_end, ok):
    """The bench's own settling check (its .meas levels), on a stand-in ngspice log."""
    log = "\n".join(f"{k} = {v:.9e}" for k, v in dict(
        lvl_r=0.0, lvl_f=1.2, lvl_end=lvl_end, dly_r=1.4e-8, dly_f=6.6e-8, tr_r=1.1e-9, tr_f=9.3e-9,
        qvh_r=-1.4e-14, qvl_r=-5e-15, qvh_f=-1.4e-14, qvl_f=-5e-15, qin_r=-1.5e-15, qin_f=1.45e-15).items())
    monkeypatch.setattr(ls_resim.spice, "run", lambda deck, d, name: log)
    if ok:
        r = ls_resim.simulate_ls_arc(check_net("LS_DIODE_X1"), 0.4, 1.0, 0.005, {0: 0.0, 1: 0.0}, tmp_path)
        assert r["cell_rise"] == pytest.approx(14.0) and r["fall_transition"] == pytest.approx(9.3)
    else:
        with pytest.raises(ls_resim.SpiceError, match="Y not settled .lvl_end"):
            ls_resim.simulate_ls_arc(check_net("LS_DIODE_X1"), 0.4, 1.0, 0.005, {0: 0.0, 1: 0.0}, tmp_path)


@pytest.mark.parametrize("vy,ok", ((0.0119, True), (0.0121, False)))
def test_leakage_state_gate(tmp_path, monkeypatch, vy, ok):
    """The DC state of A = 0 must hold Y within 1 % of VddH of ground (else no leakage state)."""
    log = f"LEAK 0 -7e-10 -3e-11 {vy}\nLEAK 1 -3e-10 -3e-11 1.2\n"
    monkeypatch.setattr(ls_nldm.spice, "run", lambda deck, d, name: log)
    if ok:
        assert ls_nldm.leakage(net("LS_DIODE_X1"), 0.4, tmp_path)[0]["VddH"] == pytest.approx(840.0)
    else:
        with pytest.raises(ls_nldm.SpiceError, match="A=0 has Y = 0.0121 V"):
            ls_nldm.leakage(net("LS_DIODE_X1"), 0.4, tmp_path)


# ---------------------------------------------------------------- the independent bench

BENCH = {  # (VddL, cell): points re-simulated: every point of the 0.40 V file, the corners elsewhere
    (0.40, "LS_DIODE_X1"): ls_resim.POINTS,
    **{(v, c): tuple((s, l) for s in ls_resim.CORNERS for l in (ls_nldm.LOADS[0], ls_nldm.LOADS[-1]))
       for v, c in ((0.30, "LS_DIODE_X1"), (0.60, "LS_DIODE_X1"), (0.60, "LS_DIODE_NOTD_X1"))},
}


@pytest.fixture(scope="module")
def sims(worker_dir):
    """The bench's simulations of every BENCH entry, all at once on the machine's ngspice slots."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=len(BENCH)) as ex:
        futs = {k: ex.submit(ls_resim.simulate_ls, check_net(k[1]), k[0],
                             worker_dir / "ls_independent" / k[1], pts) for k, pts in BENCH.items()}
        return {k: f.result() for k, f in futs.items()}


@pytest.mark.parametrize("key", sorted(BENCH))
def test_liberty_agrees_with_independent_bench(sims, key):
    vddl, cell = key
    assert ls_resim.judge_ls(committed(vddl), cell, sims[key]) == []


def test_independent_bench_agrees_closely(sims):
    """Far inside the limits at every point of the 0.40 V file (delays 1 %, transitions 2 %, energy 2 %)."""
    arc = read_liberty(committed(0.40))["LS_DIODE_X1"]["arcs"][("A", "Y")]
    lim = {"cell_rise": 0.01, "cell_fall": 0.01, "rise_transition": 0.02, "fall_transition": 0.02,
           "rise_power": 0.02, "fall_power": 0.02}
    for (s, l), sim in sims[(0.40, "LS_DIODE_X1")]["arcs"][("A", "Y")][()].items():
        for t in resim.TABLES:
            assert abs(lookup(arc[t], s, l) / sim[t] - 1) < lim[t], (t, s, l)


def _entry(text, cell, table, i, j, fn):
    """`text` with entry [i, j] of `table` of `cell` changed by fn."""
    def f(t):
        m = re.compile(rf"^(\s*){table} \(\w+\) \{{\n.*?^\1\}}", re.M | re.S).search(t)
        blk = m.group(0)
        rows = re.findall(r'"([^"]*)"', blk.split("values", 1)[1])
        vals = [x.strip() for x in rows[i].split(",")]
        vals[j] = f"{fn(float(vals[j])):.9g}"
        k = blk.index("values")
        blk2 = blk[:k] + blk[k:].replace(f'"{rows[i]}"', '"' + ", ".join(vals) + '"', 1)
        return t[:m.start()] + blk2 + t[m.end():]
    return in_cell(text, cell, f)


def _halve_table(text, cell, table):
    def f(t):
        m = re.compile(rf"^(\s*){table} \(\w+\) \{{\n.*?^\1\}}", re.M | re.S).search(t)
        blk = m.group(0)
        k = blk.index("values")
        new = re.sub(r"[0-9.]+(e-?[0-9]+)?(?=[,\"])", lambda x: f"{float(x.group(0)) / 2:.6g}", blk[k:])
        return t[:m.start()] + blk[:k] + new + t[m.end():]
    return in_cell(text, cell, f)


def _swap(text, a, b):
    return re.sub(rf"\b({a}|{b}) \(", lambda m: (b if m.group(1) == a else a) + " (", text)


BENCH_FAULTS = {
    "cell_rise halved": lambda t: _halve_table(t, "LS_DIODE_X1", "cell_rise"),
    "cell_fall halved": lambda t: _halve_table(t, "LS_DIODE_X1", "cell_fall"),
    "cell_rise/cell_fall swapped": lambda t: _swap(t, "cell_rise", "cell_fall"),
    "rise/fall_transition swapped": lambda t: _swap(t, "rise_transition", "fall_transition"),
    "rise/fall_power swapped": lambda t: _swap(t, "rise_power", "fall_power"),
    "negative_unate": lambda t: t.replace("timing_sense : positive_unate", "timing_sense : negative_unate"),
    "leakage supplies swapped": lambda t: t.replace("related_pg_pin : VddH;", "related_pg_pin : X;")
    .replace("related_pg_pin : VddL;", "related_pg_pin : VddH;").replace("related_pg_pin : X;", "related_pg_pin : VddL;"),
    "rise/fall_capacitance swapped": lambda t: t.replace("rise_capacitance :", "R_C :")
    .replace("fall_capacitance :", "rise_capacitance :").replace("R_C :", "fall_capacitance :"),
    "related_power_pin VddH on A": ATTRIBUTE_FAULTS["related_power_pin VddH on A"],
    "is_level_shifter missing": ATTRIBUTE_FAULTS["is_level_shifter missing"],
}


@pytest.mark.parametrize("name", sorted(BENCH_FAULTS))
def test_planted_faults_fail_the_bench_judge(name, sims, tmp_path):
    text = committed(0.40).read_text()
    bad = BENCH_FAULTS[name](text)
    assert bad != text, name
    p = tmp_path / "bad.lib"
    p.write_text(bad)
    assert ls_resim.judge_ls(p, "LS_DIODE_X1", sims[(0.40, "LS_DIODE_X1")]), name


@pytest.mark.parametrize("table", resim.TABLES)
@pytest.mark.parametrize("side", (+1, -1))
def test_table_entry_at_the_limit(table, side, sims, tmp_path):
    """At a re-simulated point: just inside the limit (5 % or 2 ps for times, 3 % for energy) passes,
    just past fails."""
    rel, ab = resim.TOL[resim.KIND[table]]
    s, l = 2.0, 0.012
    sim = sims[(0.40, "LS_DIODE_X1")]["arcs"][("A", "Y")][()][(s, l)][table]
    lim = max(rel * abs(sim), ab)
    i, j = ls_nldm.SLEWS.index(s), ls_nldm.LOADS.index(l)
    text = committed(0.40).read_text()
    for k, ok in ((0.98, True), (1.02, False)):
        p = tmp_path / f"{k}.lib"
        p.write_text(_entry(text, "LS_DIODE_X1", table, i, j, lambda v: sim + side * k * lim))
        assert (ls_resim.judge_ls(p, "LS_DIODE_X1", sims[(0.40, "LS_DIODE_X1")]) == []) == ok, (table, side, k)


@pytest.mark.parametrize("supply", ("VddH", "VddL"))
@pytest.mark.parametrize("side", (+1, -1))
def test_leakage_per_supply_at_the_limit(supply, side, sims, tmp_path):
    """One supply's leakage of state A just inside 2 % (or 0.5 pW) passes, just past fails (the state's
    sum then stays inside its own limit and cell_leakage_power is kept the mean of the states: only the
    per-supply figure is reported)."""
    rel, ab = resim.TOL["leakage"]
    sim = sims[(0.40, "LS_DIODE_X1")]["leakage_pg"][("A", supply)]
    lim = max(rel * sim, ab)
    text = committed(0.40).read_text()
    c = read_liberty(committed(0.40))["LS_DIODE_X1"]
    for k, ok in ((0.98, True), (1.02, False)):
        new = sim + side * k * lim
        t = re.sub(rf'(when : "A";\n\s*value : )([-0-9.eE]+)(;\n\s*related_pg_pin : {supply};)',
                   lambda m: f"{m.group(1)}{new:.9g}{m.group(3)}", text, count=1)
        mean = (c["leakage"]["!A"] + c["leakage"]["A"] - c["leakage_pg"][("A", supply)] + new) / 2
        t = re.sub(r"(\bcell_leakage_power : )([-0-9.eE]+);", lambda m: f"{m.group(1)}{mean:.9g};", t, count=1)
        assert t != text
        p = tmp_path / f"{k}.lib"
        p.write_text(t)
        faults = ls_resim.judge_ls(p, "LS_DIODE_X1", sims[(0.40, "LS_DIODE_X1")])
        assert (faults == []) == ok, (supply, side, k, faults)
        assert ok or all("related_pg_pin" in f for f in faults), faults


# ---------------------------------------------------------------- OpenSTA: a path through the shifter

def _sta_expect(lib, cell, slew):
    """The shifter's delays OpenSTA must report: its tables at the input transition and the INV_X1 pin
    capacitance (rise_capacitance for a rising Y, fall_capacitance for a falling one)."""
    inv = read_liberty(MAIN_LIB)["INV_X1"]["pins"]["A"]
    arc = read_liberty(lib)[cell]["arcs"][("A", "Y")]
    return {"rise": lookup(arc["cell_rise"], slew, inv["rise_capacitance"]),
            "fall": lookup(arc["cell_fall"], slew, inv["fall_capacitance"])}


STA_RUNS = [(v, c, s) for v, cells in FILES.items() for c in cells for s in (ls_nldm.SLEWS[2], 7.0)]


@pytest.mark.parametrize("vddl,cell,slew", STA_RUNS)
def test_opensta_reports_a_path_through_the_shifter(tmp_path, vddl, cell, slew):
    top = "sta_ls_x1" if cell == "LS_DIODE_X1" else "sta_ls_notd"
    lib = committed(vddl)
    log = sta.run_sta(MAIN_LIB, CASES / "sta_ls.v", top, "a", "y", slew, 0.005, tmp_path,
                            extra_libs=(lib,))
    assert sta.judge(log, cell, _sta_expect(lib, cell, slew), str(tmp_path / "sta.log")) == []
    assert re.search(r"\^ u2/Y \(INV_X1\)", log) and re.search(r"v u2/Y \(INV_X1\)", log)


@pytest.mark.parametrize("k,ok", ((0.9, True), (1.1, False)))
def test_opensta_judge_limit(tmp_path, k, ok):
    """The judge's limit on a reported shifter delay (the report's 6 digits, or 4 float32 steps of
    OpenSTA's single-precision delay for delays past 16 ns): 0.9 of it passes, 1.1 fails."""
    s = ls_nldm.SLEWS[2]
    log = sta.run_sta(MAIN_LIB, CASES / "sta_ls.v", "sta_ls_x1", "a", "y", s, 0.005, tmp_path,
                            extra_libs=(committed(0.40),))
    got = sta.arcs_from_report(log, "LS_DIODE_X1")
    assert sorted(got) == ["fall", "rise"] and got["fall"] > 16
    for edge in ("rise", "fall"):
        expect = dict(got)
        expect[edge] = got[edge] + k * sta.tolerance(got[edge])
        assert (sta.judge(log, "LS_DIODE_X1", expect, "limit") == []) == ok, (edge, k)


def test_opensta_catches_a_halved_shifter_delay(tmp_path):
    lib = committed(0.40)
    bad = tmp_path / "halved.lib"
    bad.write_text(_halve_table(lib.read_text(), "LS_DIODE_X1", "cell_rise"))
    s = ls_nldm.SLEWS[2]
    log = sta.run_sta(MAIN_LIB, CASES / "sta_ls.v", "sta_ls_x1", "a", "y", s, 0.005, tmp_path,
                            extra_libs=(bad,))
    faults = sta.judge(log, "LS_DIODE_X1", _sta_expect(lib, "LS_DIODE_X1", s), "halved")
    assert len(faults) == 1 and "rise delay" in faults[0], faults


def test_opensta_refuses_the_shifter_without_its_library(tmp_path):
    """Without the level-shifter Liberty the shifter is an unknown cell: link_design -no_black_boxes
    fails and no arc is reported."""
    s = ls_nldm.SLEWS[2]
    log = sta.run_sta(MAIN_LIB, CASES / "sta_ls.v", "sta_ls_x1", "a", "y", s, 0.005, tmp_path)
    faults = sta.judge(log, "LS_DIODE_X1", _sta_expect(committed(0.40), "LS_DIODE_X1", s), "nolib")
    assert any("module LS_DIODE_X1 not found" in f for f in faults) and any("no rise arc" in f for f in faults)


# ---------------------------------------------------------------- Verilog

def _iverilog(tmp_path, *args):
    p = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "a.vvp"), *map(str, args)],
                       capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


def test_verilog_delays_are_the_liberty_values():
    text = VERILOG.read_text()
    s, c = ls_specify_point()
    assert f"input transition {s} ns (of VddL at A), load {c} pF" in text
    for cell, v in ls_library.VERILOG_FROM.items():
        assert f"//   {cell}: {ls_library.lib_file(v)}" in text
    assert ls_specify_faults(VERILOG, sources()) == []


@pytest.mark.parametrize("defines,netlist", (([], "verilog_use_ls.v"), (["-DUSE_POWER_PINS"], "verilog_use_ls_pwr.v")))
def test_verilog_compiles(tmp_path, defines, netlist):
    rc, log = _iverilog(tmp_path, *defines, VERILOG, LIB_DIR / "ig13.v", CASES / netlist)
    assert rc == 0 and (tmp_path / "a.vvp").is_file(), log
    assert "warning" not in log.lower(), log


def _specify(text, cell):
    a = text.index(f"module {cell} (")
    m = re.compile(r"\(A => Y\) = \(([0-9.]+), ([0-9.]+)\);").search(text, a)
    return m


@pytest.mark.parametrize("cell", sorted(ls_library.VERILOG_FROM))
@pytest.mark.parametrize("edge", (0, 1))
def test_verilog_specify_limit_edges(tmp_path, cell, edge):
    lib = sources()[cell]
    arc = read_liberty(lib)[cell]["arcs"][("A", "Y")]
    exact = [lookup(arc[t], *ls_specify_point()) for t in ("cell_rise", "cell_fall")]
    text = VERILOG.read_text()
    m = _specify(text, cell)
    for k, ok in ((0.9, True), (1.1, False)):
        vals = list(exact)
        vals[edge] += k * SPECIFY_TOL
        p = tmp_path / f"{k}.v"
        p.write_text(text[:m.start()] + f"(A => Y) = ({vals[0]:.7f}, {vals[1]:.7f});" + text[m.end():])
        assert (ls_specify_faults(p, sources()) == []) == ok, (cell, edge, k)


@pytest.mark.parametrize("name", ("rise/fall swapped", "delays from the 0.30 V file", "supply ports outside ifdef",
                                  "VddL port missing"))
def test_planted_verilog_faults_fail(tmp_path, name):
    text = VERILOG.read_text()
    m = _specify(text, "LS_DIODE_X1")
    if name == "rise/fall swapped":
        bad = text[:m.start()] + f"(A => Y) = ({m.group(2)}, {m.group(1)});" + text[m.end():]
    elif name == "delays from the 0.30 V file":
        arc = read_liberty(committed(0.30))["LS_DIODE_X1"]["arcs"][("A", "Y")]
        r, f = (lookup(arc[t], *ls_specify_point()) for t in ("cell_rise", "cell_fall"))
        bad = text[:m.start()] + f"(A => Y) = ({r:.4f}, {f:.4f});" + text[m.end():]
    elif name == "supply ports outside ifdef":
        a = text.index("module LS_DIODE_X1 (")
        bad = text[:a] + text[a:].replace("`ifdef USE_POWER_PINS\n", "", 1).replace("`endif\n", "", 1)
    else:
        a = text.index("module LS_DIODE_X1 (")
        bad = text[:a] + text[a:].replace("inout VddL, ", "", 1)
    assert bad != text
    p = tmp_path / "bad.v"
    p.write_text(bad)
    faults = ls_specify_faults(p, sources())
    word = {"rise/fall swapped": "specify rise 118.", "delays from the 0.30 V file": "specify rise 95.",
            "supply ports outside ifdef": "supply ports [] under USE_POWER_PINS",
            "VddL port missing": "supply ports ['VddH', 'VSS']"}[name]
    assert faults and word in faults[0], (name, faults)


def test_simulated_delays_follow_specify(specify_delays):
    m = _specify(VERILOG.read_text(), "LS_DIODE_X1")
    r, f = float(m.group(1)), float(m.group(2))
    after_rise, after_fall = specify_delays("LS_DIODE_X1", VERILOG, 200)
    assert after_rise == pytest.approx(r, abs=0.0011) and after_fall == pytest.approx(f, abs=0.0011)


# ---------------------------------------------------------------- committed = regenerated

def test_committed_views_match_regeneration():
    """lib/ig13_ls_*.lib within 1 % (0.5 ps) of build/lib, attributes equal; lib/ig13_ls.v equal."""
    assert regen.compare_ls_views(LIB_DIR, BUILD / "lib") == []


def _fresh(tmp_path):
    """A copy of build/lib's level-shifter views to plant faults into (the committed side)."""
    for name in ls_library.view_files():
        if not (BUILD / "lib" / name).is_file():
            pytest.fail(f"{BUILD / 'lib' / name} missing: run `make lib` first")
        shutil.copy(BUILD / "lib" / name, tmp_path / name)
    return tmp_path


@pytest.mark.parametrize("k,ok", ((0.0099, True), (0.0101, False)))
def test_regeneration_limit_edges(tmp_path, k, ok):
    """An entry 0.99 % off passes, 1.01 % off fails; a missing committed file names `make views`."""
    d = _fresh(tmp_path)
    p = d / ls_library.lib_file(0.40)
    p.write_text(_entry(p.read_text(), "LS_DIODE_X1", "cell_fall", 6, 6, lambda v: v * (1 + k)))
    faults = regen.compare_ls_views(d, BUILD / "lib")
    assert (faults == []) == ok, faults
    assert ok or (len(faults) == 1 and "cell_fall[6,6]" in faults[0])


def test_regeneration_catches_attributes_and_missing_files(tmp_path):
    d = _fresh(tmp_path)
    p = d / ls_library.lib_file(0.60)
    p.write_text(p.read_text().replace("input_signal_level : VddL;", "input_signal_level : VddH;", 1))
    (d / ls_library.lib_file(0.30)).unlink()
    faults = regen.compare_ls_views(d, BUILD / "lib")
    assert any("pin_attrs" in f for f in faults)
    assert any("missing: run `make views`" in f and "0p30V" in f for f in faults)
