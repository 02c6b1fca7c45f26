"""The IG_SPINE block (the hit-sum slice: INV_X1, XOR2_X1, FA_X1, TAP) from Verilog to routed GDS
on ig13, every gate judged from its result file: the clean run passes every gate (just inside:
0 violations, slack >= 0, limits held, every row cell used), and a planted fault in each result
(or in the layout / constraints) fails that gate. The clean run is the build's (`make lib`, stage block):
read from build/flow, not run again; the planted faults run the judges (and STA, DRC, LVS, ngspice)
on damaged copies."""
from __future__ import annotations

import copy
import json
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from itera_guard import ROOT
from itera_guard.char.spice import read_subckt
from itera_guard.flow import (DESIGN, PATH_FLOOR, PATH_TOL, SDC_FILE, block_instances, compare_path, judge_access,
                              judge_drc, judge_limits, judge_lvs, judge_netlist, judge_route, load_spec, result_dirs,
                              row_cells, run_sta)
from itera_guard.flow.pathsim import read_path, simulate
from itera_guard.views.lef import read_lef
from test_flow_function import mismatches, simulate as simulate_block

pytestmark = pytest.mark.slow   # the fixture copies the build's run into each worker's own folder
SPEC = load_spec()


@pytest.fixture(scope="session")
def block(kit, worker_dir):
    """The build's run of the block (`make lib`, stage block: build/flow, on build/gds and build/lib),
    read as it is: the flow and its gates are not run again here. What a test re-runs (STA, which writes
    its reports next to the platform it reads) or damages goes to this worker's folder: a copy of
    build/flow's platform, LVS source netlists, verdict and STA reports; the routed results are read in place."""
    src = ROOT / "build" / "flow"
    vf = src / "verdict.json"
    if not vf.is_file():
        pytest.fail(f"{vf} missing: run `make lib` (the block stage) first")
    v = json.loads(vf.read_text())
    flow = worker_dir / "block_flow"
    if flow.exists():
        shutil.rmtree(flow)
    shutil.copytree(src / "platform", flow / "platform")
    shutil.copytree(src / "lvs_src", flow / "lvs_src")
    for f in ("verdict.json", "sta.txt", "sta_path_max.txt", "sta_path_min.txt"):
        shutil.copy(src / f, flow)
    work = Path(v["run"])
    return v, flow, work, result_dirs(work)


def test_clean_block_passes_every_gate(block):
    v, flow, work, d = block
    assert v["ok"], {k: g["faults"] for k, g in v["gates"].items()}
    saved = json.loads((flow / "verdict.json").read_text())
    assert saved["ok"] and saved["route_violations"] == 0 and saved["pins_without_access"] == 0
    assert saved["drc_count"] == 0 and saved["lvs_match"] is True
    assert saved["wns"] == 0.0 and saved["gates"]["timing"]["setup_slack"] >= 0
    n = v["gates"]["netlist"]
    for c, k in block_instances().items():
        assert n["cells"][c] == k
    assert all(n["cells"].get(c, 0) >= 1 for c in row_cells()) and n["taps"] >= 1 and n["fillers"] >= 1
    assert n["used_sites"] == n["row_sites"]


def test_routed_netlist_counts_the_hits(block, worker_dir):
    """6_final.v, as routed (TAPs and all), still computes the hit sum with the library models."""
    _, _, _, d = block
    assert mismatches(simulate_block(d["results"] / "6_final.v", worker_dir / "routed_function")) == []


# ------------------------------------------------------------------ detailed routing
def _copy(src: Path, dst: Path, edit=None) -> Path:
    text = src.read_text()
    dst.write_text(edit(text) if edit else text)
    return dst


def test_route_faults(block, worker_dir):
    _, _, _, d = block
    rpt, js, log = d["reports"] / "5_route_drc.rpt", d["logs"] / "5_2_route.json", d["logs"] / "5_2_route.log"
    assert judge_route(rpt, js, log)["ok"]
    bad_rpt = _copy(rpt, worker_dir / "route_bad.rpt",
                    lambda t: t + "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 1 ) - ( 2, 2 ) on Layer Metal2\n")
    v = judge_route(bad_rpt, js, log)
    assert not v["ok"] and v["violations"] == 1 and "route_bad.rpt" in v["faults"][0]
    m = json.loads(js.read_text())
    m["detailedroute__route__drc_errors"] = 2
    (worker_dir / "route_bad.json").write_text(json.dumps(m))
    v = judge_route(rpt, worker_dir / "route_bad.json", log)
    assert not v["ok"] and v["violations"] == 2 and len(v["faults"]) == 1
    # unequal counts in both orders: the largest is reported
    assert judge_route(bad_rpt, worker_dir / "route_bad.json", log)["violations"] == 2
    bad_log = _copy(log, worker_dir / "route_bad.log",
                    lambda t: t.replace("Number of violations = 0.", "Number of violations = 3."))
    v = judge_route(bad_rpt, js, bad_log)
    assert not v["ok"] and v["violations"] == 3 and len(v["faults"]) == 2
    v = judge_route(rpt, js, bad_log)
    assert not v["ok"] and v["violations"] == 3 and "final Number of violations = 3" in v["faults"][0]
    del m["detailedroute__route__drc_errors"]
    (worker_dir / "route_nokey.json").write_text(json.dumps(m))
    v = judge_route(rpt, worker_dir / "route_nokey.json", log)
    assert not v["ok"] and "drc_errors" in v["faults"][0]
    for missing in ((worker_dir / "none.rpt", js, log), (rpt, worker_dir / "none.json", log),
                    (rpt, js, worker_dir / "none.log")):
        v = judge_route(*missing)
        assert not v["ok"] and "missing" in v["faults"][0]
    # a route log cut before the router finished (an empty report and zero errors in the metrics)
    cut = _copy(log, worker_dir / "route_cut.log", lambda t: t[:t.index("Complete detail routing.")])
    v = judge_route(rpt, js, cut)
    assert not v["ok"] and "did not finish" in v["faults"][0]
    empty = _copy(log, worker_dir / "route_empty.log", lambda t: "")
    assert not judge_route(rpt, js, empty)["ok"]


def test_access_faults(block, worker_dir):
    _, _, _, d = block
    logs = [d["logs"] / "5_1_grt.log", d["logs"] / "5_2_route.log"]
    v = judge_access(logs)
    assert v["ok"] and v["pins_without_access"] == 0
    bad = _copy(logs[0], worker_dir / "grt_0073.log",
                lambda t: t + "[ERROR DRT-0073] No access point for g\\[0\\].u0/A.\n")
    v = judge_access([bad, logs[1]])
    assert not v["ok"] and len(v["faults"]) == 1 and "DRT-0073" in v["faults"][0], v["faults"]
    bad = _copy(logs[1], worker_dir / "route_noap.log",
                lambda t: re.sub(r"#stdCellPinNoAp\s*=\s*0", "#stdCellPinNoAp        = 1", t))
    v = judge_access([logs[0], bad])
    assert not v["ok"] and v["pins_without_access"] == 1
    stripped = [_copy(x, worker_dir / f"noline_{x.name}", lambda t: re.sub(r".*#stdCellPinNoAp.*\n", "", t))
                for x in logs]
    v = judge_access(stripped)
    assert not v["ok"] and "not run" in v["faults"][0]
    # a log missing: named, even with the other log clean
    v = judge_access([logs[0], worker_dir / "none.log"])
    assert not v["ok"] and v["faults"] == [f"{worker_dir / 'none.log'}: log missing"]
    # the worst count over the logs, unequal, in both orders (a least in its place reads 1)
    three = _copy(logs[1], worker_dir / "route_noap3.log",
                  lambda t: re.sub(r"#stdCellPinNoAp\s*=\s*0", "#stdCellPinNoAp        = 3", t))
    for pair in ([bad, three], [three, bad]):
        v = judge_access(pair)
        assert not v["ok"] and v["pins_without_access"] == 3, v


def test_netlist_faults(block, worker_dir):
    v, _, _, d = block
    lef = read_lef(Path(v["inputs"]["IG_LEF"]))  # the LEF the flow read
    df = d["results"] / "6_final.def"
    want, rows = block_instances(), row_cells()
    assert judge_netlist(df, lef, want, rows)["ok"]

    def drop_filler(t):
        t = re.sub(r"^\s*- FILLER_\S+ TAP .*\n", "", t, count=1, flags=re.M)
        return re.sub(r"^COMPONENTS (\d+)", lambda m: f"COMPONENTS {int(m.group(1)) - 1}", t, flags=re.M)
    v = judge_netlist(_copy(df, worker_dir / "gap.def", drop_filler), lef, want, rows)
    assert not v["ok"] and v["used_sites"] == v["row_sites"] - 1
    v = judge_netlist(_copy(df, worker_dir / "foreign.def", lambda t: t.replace(" INV_X1 ", " INV_X2 ", 1)), lef, want, rows)
    assert not v["ok"] and any("INV_X2" in f for f in v["faults"])
    v = judge_netlist(_copy(df, worker_dir / "notap.def",
                            lambda t: re.sub(r"- TAP_(\S+) TAP ", r"- TAPX_\1 INV_X1 ", t)), lef, want, rows)
    assert not v["ok"] and any("no TAP placed by tapcell" in f for f in v["faults"]), v["faults"]
    # one XOR2_X1 fewer, and one more (expected counts from the block's Verilog): named by count
    for k, tag in ((-1, "fewer"), (1, "more")):
        got = dict(want, XOR2_X1=want["XOR2_X1"] - k)
        v = judge_netlist(df, lef, got, rows)
        assert not v["ok"] and v["faults"] == [f"{df}: {want['XOR2_X1']} XOR2_X1, expected {got['XOR2_X1']}"], (tag, v)
    # garbled or missing input: the DEF missing, its UNITS, its COMPONENTS count, an unplaced instance
    assert judge_netlist(worker_dir / "none.def", lef, want, rows)["faults"] == [f"{worker_dir / 'none.def'}: routed DEF missing"]
    for name, edit, word in (("units", lambda t: t.replace("UNITS DISTANCE MICRONS 1000", "UNITS DISTANCE MICRONS 2000"), "UNITS"),
                             ("count", lambda t: re.sub(r"^COMPONENTS (\d+)", lambda m: f"COMPONENTS {int(m.group(1)) + 1}",
                                                       t, count=1, flags=re.M), "COMPONENTS declares"),
                             ("unplaced", lambda t: re.sub(r"(- \S+ INV_X1 .*?\+ )PLACED", r"\1UNPLACED", t, count=1, flags=re.S),
                              "is UNPLACED")):
        bad = _copy(df, worker_dir / f"garbled_{name}.def", edit)
        assert bad.read_text() != df.read_text(), name
        v = judge_netlist(bad, lef, want, rows)
        assert not v["ok"] and any(word in f for f in v["faults"]), (name, v["faults"])
    # a block without FA_X1 (none in its Verilog either): only the row-cell rule names it
    no_fa = _copy(df, worker_dir / "no_fa.def", lambda t: re.sub(r"^\s*- \S+ FA_X1 .*\n", "", t, flags=re.M))
    fewer = {c: k for c, k in want.items() if c != "FA_X1"}
    v = judge_netlist(no_fa, lef, fewer, rows)
    assert not v["ok"] and any("no FA_X1 in the routed block" in f for f in v["faults"]), v["faults"]


# ------------------------------------------------------------------ timing and limits
def test_timing_planted(block, worker_dir):
    v, flow, work, d = block
    lib = v["inputs"]
    t = v["gates"]["timing"]
    period, slack = SPEC["clock"]["period"], t["setup_slack"]
    assert f"-period {period:.4f}" in SDC_FILE.read_text()
    # the period moved to 2 ps past / 2 ps inside the worst I/O path (slack moves with the period)
    for step, ok in ((-0.002, False), (0.002, True)):
        new = period - slack + step
        sdc = _copy(SDC_FILE, worker_dir / f"period_{ok}.sdc",
                    lambda s: s.replace(f"-period {period:.4f}", f"-period {new:.4f}"))
        r = judge_limits(run_sta(work, flow, lib, sdc=sdc), SPEC)
        assert r["ok"] is ok and r["setup_slack"] == pytest.approx(step, abs=6e-4), (step, r)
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


# ------------------------------------------------------------------ the worst paths in ngspice
def test_path_limits(block):
    """The clean paths pass; at the limits (stage and path) just inside passes and just past fails;
    the STA delay halved fails."""
    v, flow, _, _ = block
    g = v["gates"]["path_max"]
    rpt, path, sim, late = flow / "sta_path_max.txt", g["path"], g["sim"], SPEC["derate"]["late"]
    assert g["ok"] and v["gates"]["path_min"]["ok"] and len(path["stages"]) >= 3, g["faults"]
    # the path limit: |ratio - 1| just inside / just past (stage checks opened wide)
    r = abs(g["ratio"] - 1)
    assert not compare_path(rpt, path, sim, late, tol=r + 0.0005, floor=1.0)[0]
    assert compare_path(rpt, path, sim, late, tol=r - 0.0005, floor=1.0)[0]
    # the stage limit: the worst stage's difference just inside / just past the floor (no relative part)
    worst = max(abs(s["delay"] - s["sta"] / late) for s in sim["stages"])
    assert not compare_path(rpt, path, sim, late, tol=1.0, floor=worst + 1e-4, stage_tol=0.0)[0]
    assert compare_path(rpt, path, sim, late, tol=1.0, floor=worst - 1e-4, stage_tol=0.0)[0]
    # the STA's delay halved (arrival moved), stage delays kept
    half = dict(path, arrival=path["input_delay"] + (path["arrival"] - path["input_delay"]) / 2)
    assert any("max path" in f for f in compare_path(rpt, half, sim, late)[0])
    assert (PATH_TOL, PATH_FLOOR) == (0.05, 0.002)


def _path_nets():
    return {c: read_subckt(ROOT / "build" / "pex" / c / f"{c}.pex.spice", c) for c in ("INV_X1", "XOR2_X1", "FA_X1")}


def test_path_min_for_max_fails(block, worker_dir):
    """The max path simulated with each stage's fastest state (min for max) fails the path check."""
    v, flow, _, _ = block
    g = v["gates"]["path_max"]
    rpt, path, late = flow / "sta_path_max.txt", g["path"], SPEC["derate"]["late"]
    fast = simulate(path, _path_nets(), worker_dir / "path_fast", "min")
    assert compare_path(rpt, path, fast, late)[0]


def test_path_edges_swapped_fails(block, worker_dir):
    """Every edge swapped (rise for fall) in the STA report: the simulation of that path fails."""
    v, flow, _, _ = block
    g = v["gates"]["path_max"]
    rpt, path, late = flow / "sta_path_max.txt", g["path"], SPEC["derate"]["late"]
    swapped = worker_dir / "sta_path_swapped.txt"
    swapped.write_text(re.sub(r"(\d) ([v^]) ", lambda m: f"{m.group(1)} {'^' if m.group(2) == 'v' else 'v'} ",
                              rpt.read_text()))
    sw = read_path(swapped)
    assert [s["edge_out"] for s in sw["stages"]] != [s["edge_out"] for s in path["stages"]]
    assert compare_path(swapped, path, simulate(sw, _path_nets(), worker_dir / "path_swapped"), late)[0]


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


def _edge_pins(gds: Path) -> list[tuple[str, int, int]]:
    """Block pins labelled on Metal2 (the bottom and top edges) along one edge holding two or more."""
    ly = db.Layout()
    ly.read(str(gds))
    t = ly.top_cell()
    top = t.bbox().top
    labels = [(s.text.string, s.text.x, s.text.y) for s in t.shapes(ly.find_layer(10, 25)).each()]
    for edge in ([x for x in labels if x[2] < 1000], [x for x in labels if x[2] > top - 1000]):
        if len(edge) >= 2:
            return sorted(edge, key=lambda x: x[1])
    raise AssertionError(f"{gds}: no edge with two Metal2 pins: {labels}")


def _swap_nets(text: str, inst_net: list[tuple[str, str]]) -> str:
    """Swap the nets of two instance pins in a CDL: inst_net = [(line prefix, net), (line prefix, net)]."""
    (p1, a1), (p2, a2) = inst_net
    out = text.replace(f"{p1}{a1} ", f"{p1}@@ ", 1).replace(f"{p2}{a2} ", f"{p2}{a1} ", 1).replace("@@", a2, 1)
    assert out != text
    return out


def test_lvs_planted_short_and_swap(block, worker_dir):
    v, flow, work, d = block
    gds = d["results"] / "6_final.gds"
    pins = _edge_pins(gds)
    (n1, x1, y1), (n2, x2, _) = pins[0], pins[1]
    ly = db.Layout()
    ly.read(str(gds))
    y = 100 if y1 < 1000 else ly.top_cell().bbox().top - 600
    ly.top_cell().shapes(ly.layer(10, 0)).insert(db.Box(x1 - 100, y, x2 + 100, y + 500))
    short = worker_dir / "lvs_short.gds"
    ly.write(str(short))
    cdl = flow / "lvs_src" / f"{DESIGN}.cdl"
    r = judge_lvs(short, cdl, DESIGN, worker_dir / "lvs_short")
    assert not r["ok"] and not r["match"], (n1, n2)
    text = cdl.read_text()
    # schematic side: the hit inputs of two INV_X1 swapped
    m = re.findall(r"^(X\S+ )(hit_n\[\d+\]) ", text, re.M)
    bad = worker_dir / "lvs_swap.cdl"
    bad.write_text(_swap_nets(text, m[:2]))
    r = judge_lvs(gds, bad, DESIGN, worker_dir / "lvs_swap")
    assert not r["ok"] and not r["match"]
    # schematic side: A and CI of one FA_X1 swapped (pins in the cell CDL's order A B CI CO S)
    fa = re.search(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (\S+) VDD VSS FA_X1$", text, re.M)
    assert fa, "no FA_X1 line in the block CDL"
    line = fa.group(0)
    bad = worker_dir / "lvs_fa_swap.cdl"
    bad.write_text(text.replace(line, " ".join([fa.group(1), fa.group(4), fa.group(3), fa.group(2)] +
                                               [fa.group(5), fa.group(6), "VDD", "VSS", "FA_X1"]), 1))
    r = judge_lvs(gds, bad, DESIGN, worker_dir / "lvs_fa_swap")
    assert not r["ok"] and not r["match"]


def test_lvs_ports_swapped_in_a_subckt_line_fails(block, worker_dir):
    """INV_X1's input and output swapped in its .SUBCKT line of the block's LVS source: the cell's body
    is unchanged (a cell-level LVS, which pairs pins by name, would still match) but every INV_X1
    instance, which connects by position, now drives its input. Only the block's LVS reads this file."""
    v, flow, work, d = block
    cdl = flow / "lvs_src" / f"{DESIGN}.cdl"
    text = cdl.read_text()
    line = ".SUBCKT INV_X1 A Y VDD VSS"
    assert text.count(line) == 1, "INV_X1's subcircuit line is not as this test expects"
    bad = worker_dir / "lvs_port_swap.cdl"
    bad.write_text(text.replace(line, ".SUBCKT INV_X1 Y A VDD VSS"))
    r = judge_lvs(d["results"] / "6_final.gds", bad, DESIGN, worker_dir / "lvs_port_swap")
    assert not r["ok"] and not r["match"], r
