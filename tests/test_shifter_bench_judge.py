"""The conversion bench's 'works' terms (shifters/bench.judge_edges) on measurements written here:
each rail sample at its limit (10 % of VddH from its rail) passes and 1 mV past fails, alone among
samples that pass; the 50 % crossing at the ends of its window; a lost measurement is refused; all
samples at the opposite rail read as a swapped sense."""
from __future__ import annotations

import pytest

from itera_guard.char.spice import SpiceError
from itera_guard.shifters import bench

VDDH, TRF, T_END = 1.2, 10e-9, 40e-6
# (label, time, up): A rises, falls, rises, falls; checks as bench._deck makes them
EDGES = [("rise (hold)", 10e-6, True), ("fall (hold)", 20e-6, False), ("rise 1", 30e-6, True), ("fall 1", 35e-6, False)]
CHECKS = [("settled A=0 (before the first edge)", EDGES[0][1] - TRF, False)]
for _l, _t, _u in EDGES:
    CHECKS += [(f"{_l}: Y 450 ns after the edge", _t + 5e-7, _u), (f"{_l}: Y just before the next edge", _t + 4e-6, _u)]


def _meas(drop=(), **over):
    m = {f"y{k}": (VDDH if up else 0.0) for k, (_l, _t, up) in enumerate(CHECKS)}
    m.update({f"d{k}": 50e-9 for k in range(len(EDGES))})
    m.update(over)
    for key in drop:
        del m[key]

    def need(key):
        if key not in m:
            raise SpiceError(f"bench.log: measurement {key} missing")
        return m[key]
    return need


def test_clean_run_works_with_its_delays():
    faults, delays = bench.judge_edges(_meas(), CHECKS, EDGES, VDDH, TRF, T_END)
    assert faults == [] and delays == {"rise_hold": 50.0, "fall_hold": 50.0, "rise_periodic": 50.0,
                                       "fall_periodic": 50.0}


@pytest.mark.parametrize("k", range(len(CHECKS)))
def test_each_rail_sample_at_its_limit_passes_and_past_fails_alone(k):
    up = CHECKS[k][2]
    edge = (1 - bench.RAIL) * VDDH if up else bench.RAIL * VDDH
    past = edge - 0.001 if up else edge + 0.001
    assert bench.judge_edges(_meas(**{f"y{k}": edge}), CHECKS, EDGES, VDDH, TRF, T_END)[0] == []
    faults, _ = bench.judge_edges(_meas(**{f"y{k}": past}), CHECKS, EDGES, VDDH, TRF, T_END)
    assert len(faults) == 1 and faults[0].startswith(CHECKS[k][0]) and "not at a rail" in faults[0], faults


def test_a_sample_at_the_opposite_rail_is_stuck_and_all_of_them_a_swapped_sense():
    faults, _ = bench.judge_edges(_meas(y1=0.0), CHECKS, EDGES, VDDH, TRF, T_END)
    assert len(faults) == 1 and "stuck low" in faults[0]
    every = {f"y{k}": (0.0 if up else VDDH) for k, (_l, _t, up) in enumerate(CHECKS)}
    faults, _ = bench.judge_edges(_meas(**every), CHECKS, EDGES, VDDH, TRF, T_END)
    assert faults[0].startswith("every sample at the opposite rail: swapped sense")


@pytest.mark.parametrize("k", range(len(EDGES)))
def test_each_crossing_at_the_ends_of_its_window(k):
    t, nxt = EDGES[k][1], (EDGES[k + 1][1] if k + 1 < len(EDGES) else T_END)
    hi = nxt - t - 2 * TRF
    for d, ok in ((-TRF / 2 + 1e-12, True), (-TRF / 2, False), (hi - 1e-12, True), (hi, False)):
        faults, delays = bench.judge_edges(_meas(**{f"d{k}": d}), CHECKS, EDGES, VDDH, TRF, T_END)
        assert (faults == []) == ok, (d, faults)
        assert ok or (len(faults) == 1 and faults[0].startswith(EDGES[k][0]) and "50 % crossing" in faults[0])


def test_a_lost_measurement_is_refused():
    for key in ("y3", "d2"):
        with pytest.raises(SpiceError, match=f"measurement {key} missing"):
            bench.judge_edges(_meas(drop=(key,)), CHECKS, EDGES, VDDH, TRF, T_END)
