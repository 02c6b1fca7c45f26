"""The IG_SPINE block from Verilog to routed GDS on ig13, every gate judged from its result file:
the clean run passes every gate (just inside: 0 violations, slack >= 0, limits held), and a
planted fault in each result (or in the layout / constraints) fails that gate."""
from __future__ import annotations

import copy
import json
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from itera_guard import ROOT
from itera_guard.flow import (DESIGN, EXPECTED, SDC_FILE, judge_access, judge_drc, judge_limits, judge_lvs,
                              judge_netlist, judge_route, load_spec, result_dirs, run_block, run_sta)
from itera_guard.views.lef import read_lef

pytestmark = [pytest.mark.slow, pytest.mark.xdist_group("flow_block")]
SPEC = load_spec()


@pytest.fixture(scope="session")
def block(kit, worker_dir):
    """One run of run_block() in this worker's folder, on a copy of the library GDS."""
    gds = worker_dir / "block_gds"
    if gds.exists():
        shutil.rmtree(gds)
    gds.mkdir()
    for c in ("ig13", "INV_X1", "TAP"):
        f = ROOT / "build" / "gds" / f"{c}.gds"
        if not f.is_file():
            pytest.fail(f"{f} missing: run `make lib` (the layout stage) first")
        shutil.copy(f, gds)
    build = worker_dir / "block"
    v = run_block(build, report=None, gds_dir=gds)
    work = Path(v["run"])
    return v, build / "flow", work, result_dirs(work)


def test_clean_block_passes_every_gate(block):
    v, flow, work, d = block
    assert v["ok"], {k: g["faults"] for k, g in v["gates"].items()}
    saved = json.loads((flow / "verdict.json").read_text())
    assert saved["ok"] and saved["route_violations"] == 0 and saved["pins_without_access"] == 0
    assert saved["drc_count"] == 0 and saved["lvs_match"] is True
    assert saved["wns"] == 0.0 and saved["gates"]["timing"]["setup_slack"] >= 0
    n = v["gates"]["netlist"]
    assert n["cells"]["INV_X1"] == EXPECTED["INV_X1"] and n["taps"] >= 1 and n["fillers"] >= 1
    assert n["used_sites"] == n["row_sites"]


# ------------------------------------------------------------------ detailed routing
def _copy(src: Path, dst: Path, edit=None) -> Path:
    text = src.read_text()
    dst.write_text(edit(text) if edit else text)
    return dst


def test_route_faults(block, worker_dir):
    _, _, _, d = block
    rpt, js = d["reports"] / "5_route_drc.rpt", d["logs"] / "5_2_route.json"
    assert judge_route(rpt, js)["ok"]
    bad_rpt = _copy(rpt, worker_dir / "route_bad.rpt",
                    lambda t: t + "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 1 ) - ( 2, 2 ) on Layer Metal2\n")
    v = judge_route(bad_rpt, js)
    assert not v["ok"] and v["violations"] == 1
    m = json.loads(js.read_text())
    m["detailedroute__route__drc_errors"] = 1
    (worker_dir / "route_bad.json").write_text(json.dumps(m))
    assert not judge_route(rpt, worker_dir / "route_bad.json")["ok"]
    del m["detailedroute__route__drc_errors"]
    (worker_dir / "route_nokey.json").write_text(json.dumps(m))
    v = judge_route(rpt, worker_dir / "route_nokey.json")
    assert not v["ok"] and "drc_errors" in v["faults"][0]
    assert not judge_route(worker_dir / "none.rpt", js)["ok"]


def test_access_faults(block, worker_dir):
    _, _, _, d = block
    logs = [d["logs"] / "5_1_grt.log", d["logs"] / "5_2_route.log"]
    v = judge_access(logs)
    assert v["ok"] and v["pins_without_access"] == 0
    bad = _copy(logs[0], worker_dir / "grt_0073.log",
                lambda t: t + "[ERROR DRT-0073] No access point for g\\[0\\].u0/A.\n")
    assert not judge_access([bad, logs[1]])["ok"]
    bad = _copy(logs[1], worker_dir / "route_noap.log",
                lambda t: re.sub(r"#stdCellPinNoAp\s*=\s*0", "#stdCellPinNoAp        = 1", t))
    v = judge_access([logs[0], bad])
    assert not v["ok"] and v["pins_without_access"] == 1
    stripped = [_copy(x, worker_dir / f"noline_{x.name}", lambda t: re.sub(r".*#stdCellPinNoAp.*\n", "", t))
                for x in logs]
    v = judge_access(stripped)
    assert not v["ok"] and "not run" in v["faults"][0]


def test_netlist_faults(block, worker_dir):
    _, _, _, d = block
    lef = read_lef(ROOT / "lib" / "ig13.lef")
    df = d["results"] / "6_final.def"
    assert judge_netlist(df, lef, EXPECTED)["ok"]

    def drop_filler(t):
        t = re.sub(r"^\s*- FILLER_\S+ TAP .*\n", "", t, count=1, flags=re.M)
        return re.sub(r"^COMPONENTS (\d+)", lambda m: f"COMPONENTS {int(m.group(1)) - 1}", t, flags=re.M)
    v = judge_netlist(_copy(df, worker_dir / "gap.def", drop_filler), lef, EXPECTED)
    assert not v["ok"] and v["used_sites"] == v["row_sites"] - 1
    v = judge_netlist(_copy(df, worker_dir / "foreign.def", lambda t: t.replace(" INV_X1 ", " INV_X2 ", 1)), lef, EXPECTED)
    assert not v["ok"] and any("INV_X2" in f for f in v["faults"])
    v = judge_netlist(_copy(df, worker_dir / "notap.def",
                            lambda t: re.sub(r"- TAP_(\S+) TAP ", r"- TAPX_\1 INV_X1 ", t)), lef, EXPECTED)
    assert not v["ok"]


# ------------------------------------------------------------------ timing and limits
def test_timing_planted(block, worker_dir):
    v, flow, work, d = block
    lib = v["inputs"]
    t = v["gates"]["timing"]
    # the period tightened until the I/O paths cannot make it
    sdc = _copy(SDC_FILE, worker_dir / "tight.sdc", lambda s: s.replace("-period 1.0000", "-period 0.4200"))
    out = run_sta(work, flow, lib, sdc=sdc)
    r = judge_limits(out, SPEC)
    assert not r["ok"] and r["setup_slack"] < 0
    # a max_transition just below the worst transition seen: STA counts a violation
    worst = t["worst_transition"]
    sdc = _copy(SDC_FILE, worker_dir / "slew.sdc",
                lambda s: re.sub(r"set_max_transition \S+", f"set_max_transition {worst - 0.001:.4f}", s))
    r = judge_limits(run_sta(work, flow, lib, sdc=sdc), SPEC)
    assert not r["ok"] and any("slew violations" in f for f in r["faults"])
    # the spec limit just above / just below the worst transition on the clean STA result
    out = run_sta(work, flow, lib)
    for delta, ok in ((0.0005, True), (-0.0005, False)):
        spec = copy.deepcopy(SPEC)
        spec["limits"]["max_transition"] = worst + delta
        assert judge_limits(out, spec)["ok"] is ok


# ------------------------------------------------------------------ kit DRC and LVS
def test_drc_planted_sliver(block, worker_dir):
    """A Metal2 bar 5 nm under the minimum width (M2.a 0.20), in the empty die corner."""
    _, _, _, d = block
    ly = db.Layout()
    ly.read(str(d["results"] / "6_final.gds"))
    ly.top_cell().shapes(ly.layer(10, 0)).insert(db.Box(1000, 1000, 1195, 2000))
    bad = worker_dir / "drc_sliver.gds"
    ly.write(str(bad))
    v = judge_drc(bad, DESIGN, worker_dir / "drc_sliver")
    assert not v["ok"] and v["count"] >= 1 and "M2.a" in v["per_rule"], v


def _bottom_pins(gds: Path) -> list[tuple[str, int, int]]:
    ly = db.Layout()
    ly.read(str(gds))
    t = ly.top_cell()
    labels = [(s.text.string, s.text.x, s.text.y) for s in t.shapes(ly.find_layer(10, 25)).each()]
    return sorted((x for x in labels if x[2] < 1000), key=lambda x: x[1])


def test_lvs_planted_short_and_swap(block, worker_dir):
    v, flow, work, d = block
    gds = d["results"] / "6_final.gds"
    pins = _bottom_pins(gds)
    (n1, x1, _), (n2, x2, _) = pins[0], pins[1]
    ly = db.Layout()
    ly.read(str(gds))
    ly.top_cell().shapes(ly.layer(10, 0)).insert(db.Box(x1 - 100, 100, x2 + 100, 600))
    short = worker_dir / "lvs_short.gds"
    ly.write(str(short))
    cdl = flow / "lvs_src" / f"{DESIGN}.cdl"
    r = judge_lvs(short, cdl, DESIGN, worker_dir / "lvs_short")
    assert not r["ok"] and not r["match"], (n1, n2)
    # schematic side: two inverter inputs swapped
    text = cdl.read_text()
    m = re.findall(r"^(X\S+) (a\[\d+\]) ", text, re.M)
    (i1, a1), (i2, a2) = m[0], m[1]
    swapped = text.replace(f"{i1} {a1} ", f"{i1} @@ ", 1).replace(f"{i2} {a2} ", f"{i2} {a1} ", 1).replace("@@", a2, 1)
    bad = worker_dir / "lvs_swap.cdl"
    bad.write_text(swapped)
    r = judge_lvs(gds, bad, DESIGN, worker_dir / "lvs_swap")
    assert not r["ok"] and not r["match"]
