"""Monte Carlo on-current spread of the shifter's input NMOS (shifters/mc.py; issue 7, item 4).

Just inside: for M1 (Vds = VddH) and M11 (Vds = VddL) at VddL = 100, 200, 300 mV, the simulated
sigma/mu of Ion over the stated batch (N = 500, fixed seed) agrees with
sqrt(exp((sigmaVth/(n Vt))^2) - 1) within 20 %. Just past: the same batch with n doubled fails at
every point; synthetic points 20.1 % off fail and 19.9 % off pass, on both sides. The same seed
reproduces identical numbers, another seed differs; N = 99 is refused; sizes come from the CDL.
The stated batch is the build's (build/shifters/mc.json); the seed tests run it again here."""
from __future__ import annotations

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
    faults = mc.judge(result, n_scale=2.0)
    assert len(faults) == 6, faults


@pytest.mark.slow
def test_same_seed_same_numbers_other_seed_differs(result, worker_dir):
    again = mc.run(worker_dir / "mc_same", seed=mc.SEED)
    assert again["devices"] == result["devices"]
    other = mc.run(worker_dir / "mc_other", seed=mc.SEED + 1)
    for dev, d in other["devices"].items():
        for p, q in zip(d["points"], result["devices"][dev]["points"]):
            assert p["simulated"] != q["simulated"] and p["sigma_vth_v"] != q["sigma_vth_v"]


def _synthetic(off: float) -> dict:
    sigma, n = 0.0035, 1.3
    pred = mc.predict(sigma, n, mc.VT)
    pt = {"vgs_v": 0.1, "vds_v": 1.2, "sigma_vth_v": sigma, "n": n, "simulated": pred / (1 + off)}
    return {"n_samples": mc.N_MIN, "vt_v": mc.VT, "devices": {"MX": {"points": [pt]}}}


@pytest.mark.parametrize("off", [0.199, -0.199])
def test_judge_just_inside_passes(off):
    assert mc.judge(_synthetic(off)) == []


@pytest.mark.parametrize("off", [0.201, -0.201])
def test_judge_just_past_fails(off):
    faults = mc.judge(_synthetic(off))
    assert len(faults) == 1 and "MX at Vgs=100 mV" in faults[0] and "20%" in faults[0]


def test_judge_wrong_n_and_small_batch():
    assert mc.judge(_synthetic(0.0), n_scale=2.0)
    small = _synthetic(0.0)
    small["n_samples"] = 99
    assert mc.judge(small) == [f"batch N=99 is below {mc.N_MIN}"]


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
