"""The table generator's waveform measurement (char/nldm.measure_wave) on waveforms written here:
a clean inverter edge pair is measured, an output left off a rail (below ground or above the
supply by more than 1 % of VDD), an input that never crosses its 50 % level, an output that does
not switch and a garbled file are each refused with the file named."""
from __future__ import annotations

import numpy as np
import pytest

from itera_guard.char import nldm
from itera_guard.char.spice import SpiceError

VDD = 1.2


def _wave(path, tm, low=0.0, high=VDD, vin_high=VDD, switch=True):
    """An inverter's input and output (linear edges, 50 ps output edges 20 ps after the input's
    50 % point), written as ngspice's wrdata with wr_singlescale: t v(in) v(out) i(vdd) i(vin) i(vss)."""
    t = np.linspace(0, tm["tstop"], 4001)
    vin = np.interp(t, [0, tm["t1"], tm["t1"] + tm["T"], tm["t2"], tm["t2"] + tm["T"], tm["tstop"]],
                    [0, 0, vin_high, vin_high, 0, 0])
    m1, m2 = tm["t1"] + tm["T"] / 2 + 0.02, tm["t2"] + tm["T"] / 2 + 0.02
    if switch:
        vout = np.interp(t, [0, m1 - 0.025, m1 + 0.025, m2 - 0.025, m2 + 0.025, tm["tstop"]],
                         [high, high, low, low, high, high])
    else:
        vout = np.full_like(t, high)
    cur = np.zeros_like(t)
    data = np.column_stack([t * 1e-9, vin, vout, cur, cur, cur])
    path.write_text("time v(in) v(out) i(vdd) i(vin) i(vss)\n" + "\n".join(" ".join(f"{x:.12g}" for x in r) for r in data))
    return path


@pytest.fixture
def tm():
    return nldm._timing(0.08, 0.005, VDD)


def test_clean_edges_are_measured(tmp_path, tm):
    m = nldm.measure_wave(_wave(tmp_path / "w.txt", tm), tm, 0.005)
    assert m["in_rise"]["out_rising"] is False and m["in_fall"]["out_rising"] is True
    assert m["in_rise"]["delay"] == pytest.approx(0.02, abs=1e-3)
    assert m["in_fall"]["trans"] == pytest.approx(0.03, abs=1e-3)     # 20-80 % of a 50 ps edge


@pytest.mark.parametrize("low, high, ok", [
    (-0.011, VDD, True), (-0.013, VDD, False),          # 1 % of 1.2 V = 12 mV below ground
    (0.011, VDD, True), (0.013, VDD, False),            # ... above ground
    (0.0, VDD + 0.011, True), (0.0, VDD + 0.013, False),   # ... above the supply
    (0.0, VDD - 0.011, True), (0.0, VDD - 0.013, False),   # ... below the supply
])
def test_output_off_a_rail_is_not_settled(tmp_path, tm, low, high, ok):
    w = _wave(tmp_path / "w.txt", tm, low=low, high=high)
    if ok:
        nldm.measure_wave(w, tm, 0.005)
    else:
        with pytest.raises(SpiceError, match=r"w.txt: output not settled at a rail"):
            nldm.measure_wave(w, tm, 0.005)


def test_input_without_its_crossing_is_refused(tmp_path, tm):
    w = _wave(tmp_path / "w.txt", tm, vin_high=0.55)          # the input stops below 50 %
    with pytest.raises(SpiceError, match=r"w.txt: a threshold crossing is missing"):
        nldm.measure_wave(w, tm, 0.005)


def test_output_that_does_not_switch_is_refused(tmp_path, tm):
    with pytest.raises(SpiceError, match=r"w.txt: output did not switch"):
        nldm.measure_wave(_wave(tmp_path / "w.txt", tm, switch=False), tm, 0.005)


def test_garbled_or_missing_file_is_refused(tmp_path, tm):
    w = _wave(tmp_path / "w.txt", tm)
    w.write_text(w.read_text()[:200] + " x y\n")
    with pytest.raises(SpiceError, match=r"w.txt: unreadable waveform"):
        nldm.measure_wave(w, tm, 0.005)
    with pytest.raises(SpiceError, match=r"none.txt: unreadable waveform"):
        nldm.measure_wave(tmp_path / "none.txt", tm, 0.005)


# ------------------------------------------------------------------ the largest over arcs, both orders

@pytest.mark.parametrize("order", [1, -1])
def test_pin_capacitance_is_the_largest_over_its_arcs(order):
    """Unequal capacitances of pin A over three arcs, in both orders: the largest per edge (a min in
    its place gives 1.1 / 1.0 fF)."""
    entries = [("A", "rise", 1.1e-3), ("A", "fall", 1.4e-3), ("A", "rise", 1.6e-3), ("A", "fall", 1.0e-3),
               ("A", "rise", 1.3e-3), ("A", "fall", 1.2e-3), ("B", "rise", 2e-3), ("B", "fall", 2.5e-3)][::order]
    got = nldm.largest_caps(entries)
    assert got == {"A": {"rise": 1.6e-3, "fall": 1.4e-3}, "B": {"rise": 2e-3, "fall": 2.5e-3}}


def test_pin_capacitance_with_an_edge_missing_is_refused():
    with pytest.raises(SpiceError, match=r"pin A: capacitance measured for \['rise'\] edges only"):
        nldm.largest_caps([("A", "rise", 1e-3)])


@pytest.mark.parametrize("order", [1, -1])
def test_unconditional_arc_holds_the_largest_of_its_states(order):
    """Two conditional arcs with tables that cross (each larger somewhere), in both orders: every
    entry of the unconditional arc is the larger one; senses that differ give non_unate."""
    def arc(v, sense, side):
        return dict(related_pin="A", pin="S", sense=sense, when="x", sdf_cond="x", side=side,
                    **{t: [[v, 2.0 - v], [0.5, 3.0 * v]] for t in nldm.TABLES})
    a, b = arc(0.3, "positive_unate", {"B": 0}), arc(0.9, "negative_unate", {"B": 1})
    w = nldm.worst_arc([a, b][::order])
    assert w["cell_rise"] == [[0.9, 1.7], [0.5, 2.7]] and w["fall_power"] == [[0.9, 1.7], [0.5, 2.7]]
    assert w["sense"] == "non_unate" and w["when"] is None
    same = nldm.worst_arc([a, dict(b, sense="positive_unate")][::order])
    assert same["sense"] == "positive_unate"
