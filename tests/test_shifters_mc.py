"""Monte Carlo on-current spread of the shifter's input NMOS (shifters/mc.py; issue 7, item 4).

Just inside: for M1 (Vds = VddH) and M11 (Vds = VddL) at VddL = 100, 200, 300 mV, the simulated
sigma/mu of Ion over the stated batch (N = 500, fixed seed) agrees with
sqrt(exp((sigmaVth/(n Vt))^2) - 1) within 20 %. Just past: the same batch with n doubled fails at
every point; synthetic points 20.1 % off fail and 19.9 % off pass, on both sides. The same seed
reproduces identical numbers, another seed differs; N = 99 is refused; sizes come from the CDL.
The stated batch is the build's (build/shifters/mc.json); the seed tests run it again here."""
from __future__ import annotations

import copy

import json
import math

import pytest

from itera_guard import ROOT
from itera_guard.char.spice import SpiceError
from itera_guard.shifters import mc


@pytest.fixture(scope="module")
def result():
    """The build's Monte Carlo run (`make lib`, shifters stage: build/shifters/mc.json), read as written."""
    f = ROOT / "build" / "shifters" / "mc.json"
    if not f.is_file():
        pytest.fail(f"{f} missing: run `make lib` (the shifters stage) first")
    return json.loads(f.read_text())


@pytest.mark.slow
def test_formula_agrees_within_tol(result):
    assert mc.TOL == 0.20 and result["n_samples"] == mc.N_SAMPLES >= 100 and result["seed"] == mc.SEED
    assert set(result["devices"]) == {"M1", "M11"}
    for dev, d in result["devices"].items():
        assert [p["vgs_v"] for p in d["points"]] == pytest.approx([0.1, 0.2, 0.3])
        vds = [p["vds_v"] for p in d["points"]]
        assert vds == ([mc.VDDH] * 3 if dev == "M1" else pytest.approx([0.1, 0.2, 0.3]))
    assert mc.judge(result) == []
    table = mc.report_lines(result)
    assert sum(ln.startswith("| M1 |") for ln in table) == 3 and sum(ln.startswith("| M11 |") for ln in table) == 3


@pytest.mark.slow
def test_sigma_vth_matches_the_kit_pelgrom_term(result):
    """Sanity of the Vth extraction: sigmaVth follows the kit's delvto term 3.9 mV/sqrt(W L / um^2)
    within the sampling error of N = 500 (~3 %, 15 % allowed; w/l/factuo add a little)."""
    for d in result["devices"].values():
        expected = 0.0039 / math.sqrt(d["w"] * d["l"] * d["m"] * 1e12)
        for p in d["points"]:
            assert p["sigma_vth_v"] == pytest.approx(expected, rel=0.15)


@pytest.mark.slow
def test_wrong_n_fails(result):
    """Every point's n doubled in a copy of the result (a wrong slope fit): each of the six fails."""
    bad = copy.deepcopy(result)
    for d in bad["devices"].values():
        for p in d["points"]:
            p["n"] *= 2
    faults = mc.judge(bad)
    assert len(faults) == 6, faults


@pytest.mark.slow
def test_same_seed_same_numbers_other_seed_differs(result, worker_dir):
    again = mc.run(worker_dir / "mc_same", seed=mc.SEED)
    assert again["devices"] == result["devices"]
    other = mc.run(worker_dir / "mc_other", seed=mc.SEED + 1)
    for dev, d in other["devices"].items():
        for p, q in zip(d["points"], result["devices"][dev]["points"]):
            assert p["simulated"] != q["simulated"] and p["sigma_vth_v"] != q["sigma_vth_v"]


def _synthetic(off: float = 0.0, where: tuple = ("M11", 0.2)) -> dict:
    """A result with every bench point of mc._benches, each predicted exactly, except the point
    `where` (device, Vgs) whose simulated sigma/mu is the prediction / (1 + off)."""
    sigma, n = 0.0035, 1.3
    pred = mc.predict(sigma, n, mc.VT)
    devices = {}
    for dev, _inst, vds, points in mc._benches():
        for v in points:
            o = off if (dev, v) == where else 0.0
            devices.setdefault(dev, {"points": []})["points"].append(
                {"vgs_v": v, "vds_v": vds, "sigma_vth_v": sigma, "n": n, "simulated": pred / (1 + o)})
    return {"n_samples": mc.N_MIN, "vt_v": mc.VT, "devices": devices}


def test_synthetic_result_covers_every_bench_point():
    assert mc.judge(_synthetic()) == []
    assert sum(len(d["points"]) for d in _synthetic()["devices"].values()) == 6


@pytest.mark.parametrize("where", [("M1", 0.1), ("M11", 0.3)])
@pytest.mark.parametrize("off", [0.199, -0.199])
def test_judge_just_inside_passes(off, where):
    assert mc.judge(_synthetic(off, where)) == []


@pytest.mark.parametrize("where", [("M1", 0.1), ("M11", 0.3)])
@pytest.mark.parametrize("off", [0.201, -0.201])
def test_judge_just_past_fails(off, where):
    """One point past the limit, the five others exact: exactly that point is named."""
    faults = mc.judge(_synthetic(off, where))
    assert len(faults) == 1 and f"{where[0]} at Vgs={where[1] * 1000:.0f} mV" in faults[0] and "20%" in faults[0]


def test_judge_small_batch():
    small = _synthetic()
    small["n_samples"] = 99
    assert mc.judge(small) == [f"batch N=99 is below {mc.N_MIN}"]
    small["n_samples"] = mc.N_MIN
    assert mc.judge(small) == []


def test_judge_empty_or_partial_result_fails():
    """An empty result, a device or a point lost, a figure lost or garbled: each a named fault."""
    assert mc.judge({})
    assert any("no devices" in f for f in mc.judge({"n_samples": mc.N_MIN, "vt_v": mc.VT}))
    assert any("batch size missing" in f for f in mc.judge({k: v for k, v in _synthetic().items() if k != "n_samples"}))
    r = _synthetic()
    del r["devices"]["M1"]
    assert len(mc.judge(r)) == 3
    r = _synthetic()
    r["devices"]["M11"]["points"].pop(1)
    f = mc.judge(r)
    assert len(f) == 1 and "M11 at Vds=0.2 V, Vgs=200 mV: 0 points" in f[0], f
    r = _synthetic()
    r["devices"]["M11"]["points"].append(dict(r["devices"]["M11"]["points"][0]))
    assert any("2 points" in x for x in mc.judge(r))
    for key, val in (("simulated", None), ("n", float("nan")), ("sigma_vth_v", -0.001), ("n", "1.3")):
        r = _synthetic()
        r["devices"]["M1"]["points"][2][key] = val
        f = mc.judge(r)
        assert len(f) == 1 and key in f[0], (key, f)


def test_n_below_min_refused(tmp_path):
    with pytest.raises(mc.McError, match=r"N=99: at least 100 samples"):
        mc.run(tmp_path, n=99)
    assert not (tmp_path / "shifters" / "mc.json").exists()


def test_sizes_come_from_the_cdl(tmp_path):
    src = (mc.ROOT / "cells" / mc.CELL / f"{mc.CELL}.cdl").read_text()
    s = mc.device_sizes(mc.ROOT / "cells" / mc.CELL / f"{mc.CELL}.cdl", tmp_path / "a.spice")
    assert s["M1"]["gate"] == "an" and s["M11"]["gate"] == "A"
    cell = tmp_path / "cells" / mc.CELL
    cell.mkdir(parents=True)
    mm1 = next(ln for ln in src.splitlines() if ln.startswith("MM1 "))
    (cell / f"{mc.CELL}.cdl").write_text(src.replace(mm1, mm1.replace("W=1.2u", "W=2.4u")))
    s2 = mc.device_sizes(cell / f"{mc.CELL}.cdl", tmp_path / "b.spice")
    assert s2["M1"]["w"] == pytest.approx(2 * s["M1"]["w"]) and s2["M11"] == s["M11"]
    (cell / f"{mc.CELL}.cdl").write_text("\n".join(ln for ln in src.splitlines() if not ln.startswith("MM11 ")))
    with pytest.raises(mc.McError, match=rf"{mc.CELL}.cdl: no device M11"):
        mc.device_sizes(cell / f"{mc.CELL}.cdl", tmp_path / "c.spice")
    with pytest.raises(SpiceError, match="CDL not found"):
        mc.run(tmp_path / "b", cells_dir=tmp_path / "nowhere")


@pytest.mark.slow
def test_identical_samples_refused(worker_dir, monkeypatch):
    """A batch without mismatch (mm_ok=0 planted into the deck) is an error, not a 0 % spread."""
    real = mc.spice.run
    monkeypatch.setattr(mc.spice, "run", lambda deck, *a: real(deck.replace("mm_ok=1", "mm_ok=0"), *a))
    with pytest.raises(SpiceError, match="samples are identical"):
        mc.run(worker_dir / "mc_nomm", n=mc.N_MIN)
