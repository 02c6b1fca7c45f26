"""The IG_SPINE block: OpenROAD-flow-scripts run on the ig13 library, and the sign-off judges.

Every judge reads a result file (the kit tools and ORFS exit 0 on many failures):
  route   reports/.../5_route_drc.rpt has no 'violation type:' line and
          logs/.../5_2_route.json detailedroute__route__drc_errors == 0
  access  no DRT-0073 in the logs, every '#stdCellPinNoAp = N' line has N == 0 (and one exists)
  netlist 6_final.v instantiates only library cells, with the expected INV_X1 count and TAPs
  timing our STA (build/flow/sta.txt): setup/hold slack >= 0 at the spec period, worst
          transition/capacitance/fanout within flow/spec.yaml limits, no violation counted
  drc     kit DRC (full deck, --no_density) on 6_final.gds: 0 items in the merged .lyrdb
  lvs     kit LVS (deep) of 6_final.gds against write_cdl -include_fillers + the cell CDL:
          every circuit pair of the .lvsdb cross-reference matches, log says so

    python -m itera_guard.flow run [--build DIR]   # run_block(): flow + judges + reports/block.md
    python -m itera_guard.flow sdc|setrc            # rewrite flow/block/constraint.sdc or setRC.tcl
    python -m itera_guard.flow check                # SDC and flow settings against the spec
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import yaml

from . import ROOT, read_yaml
from .kit import flow_home
from .template import load as load_template

SPEC_FILE = ROOT / "flow" / "spec.yaml"
BLOCK_DIR = ROOT / "flow" / "block"
SDC_FILE = BLOCK_DIR / "constraint.sdc"
BLOCK_CONFIG = BLOCK_DIR / "config.mk"
OVERRIDES = ROOT / "flow" / "platform"
SETRC_FILE = OVERRIDES / "setRC.tcl"
REPORT_MD = ROOT / "reports" / "block.md"
PLATFORM = "ihp-sg13g2"
DESIGN = "IG_SPINE"
EXPECTED = {"INV_X1": 48}  # 16 chains of three (flow/block/ig_spine.v)
# stock platform files the run-time copy needs (small ones only; our overrides are laid on top)
STOCK = ("lef/sg13g2_tech.lef", "sg13g2.lyt", "sg13g2.lyp", "sg13g2.map", "fastroute.tcl",
         "cells_latch.v", "cells_clkgate.v", "fill.json", "rcx_patterns.rules")
NUM_CORES = 2
OR_SEED = 42


class SpecError(ValueError):
    """Bad flow/spec.yaml, SDC or flow setting: names the file and the fault."""


class FlowError(RuntimeError):
    """The flow or a sign-off tool wrote no trustworthy result."""


# ----------------------------------------------------------------------------- the spec

def _num(path, where, v, positive=True):
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise SpecError(f"{path}: {where} must be a number, got {v!r}")
    if positive and v <= 0:
        raise SpecError(f"{path}: {where} must be > 0, got {v}")
    return float(v)


def load_spec(path: Path = SPEC_FILE) -> dict:
    path = Path(path)
    s = read_yaml(path, SpecError, "spec file not found")
    try:
        if not re.fullmatch(r"[A-Za-z_]\w*", str(s["design"])):
            raise SpecError(f"{path}: design {s['design']!r} is not a plain name")
        _num(path, "clock.period", s["clock"]["period"])
        if not re.fullmatch(r"[A-Za-z_]\w*", str(s["clock"]["name"])):
            raise SpecError(f"{path}: clock.name {s['clock']['name']!r} is not a plain name")
        for k in ("input_delay", "output_delay", "input_transition", "output_load"):
            _num(path, f"io.{k}", s["io"][k], positive=False)
            if s["io"][k] < 0:
                raise SpecError(f"{path}: io.{k} must be >= 0")
        if s["io"]["input_delay"] + s["io"]["output_delay"] >= s["clock"]["period"]:
            raise SpecError(f"{path}: io delays leave no time in the clock period")
        for k in ("early", "late"):
            _num(path, f"derate.{k}", s["derate"][k])
        if not s["derate"]["early"] <= 1.0 <= s["derate"]["late"]:
            raise SpecError(f"{path}: derate.early must be <= 1 <= derate.late")
        for k in ("max_transition", "max_capacitance", "max_fanout"):
            _num(path, f"limits.{k}", s["limits"][k])
        if s["limits"]["max_fanout"] != int(s["limits"]["max_fanout"]):
            raise SpecError(f"{path}: limits.max_fanout must be a whole number")
        if not s["corners"]:
            raise SpecError(f"{path}: corners is empty")
        for c in s["corners"]:
            for lay, rc in c["layers"].items():
                _num(path, f"corners.{c['name']}.layers.{lay}.r", rc["r"])
                _num(path, f"corners.{c['name']}.layers.{lay}.c", rc["c"])
            for via, r in c["vias"].items():
                _num(path, f"corners.{c['name']}.vias.{via}", r)
            for kind in ("signal", "clock"):
                _num(path, f"corners.{c['name']}.wire.{kind}.r", c["wire"][kind]["r"])
                _num(path, f"corners.{c['name']}.wire.{kind}.c", c["wire"][kind]["c"])
            if not str(c["liberty"]).endswith(".lib"):
                raise SpecError(f"{path}: corners.{c['name']}.liberty {c['liberty']!r} is not a .lib file")
    except (KeyError, TypeError) as e:
        raise SpecError(f"{path}: missing or malformed key {e}") from None
    s["_file"] = path
    return s


def corner(spec: dict, name: str = "typ") -> dict:
    for c in spec["corners"]:
        if c["name"] == name:
            return c
    raise SpecError(f"{spec['_file']}: no corner '{name}'")


def _g(v: float) -> str:
    return f"{v:.6g}"


def sdc_text(spec: dict) -> str:
    c, io, lim, d = spec["clock"], spec["io"], spec["limits"], spec["derate"]
    return "\n".join([
        f"# {spec['design']}: written by itera_guard.flow from flow/spec.yaml; edit the spec, not this file.",
        "# No flip-flops yet: the I/O paths are timed against a virtual clock.",
        f"current_design {spec['design']}",
        f"create_clock -name {c['name']} -period {c['period']:.4f}",
        f"set_input_delay {io['input_delay']:.4f} -clock {c['name']} [all_inputs]",
        f"set_output_delay {io['output_delay']:.4f} -clock {c['name']} [all_outputs]",
        f"set_input_transition {io['input_transition']:.4f} [all_inputs]",
        f"set_load {io['output_load']:.4f} [all_outputs]",
        f"set_max_transition {lim['max_transition']:.4f} [current_design]",
        f"set_max_capacitance {lim['max_capacitance']:.4f} [current_design]",
        f"set_max_fanout {int(lim['max_fanout'])} [current_design]",
        f"set_timing_derate -early {d['early']:.4f}",
        f"set_timing_derate -late {d['late']:.4f}",
        "",
    ])


def setrc_text(spec: dict, name: str = "typ") -> str:
    c = corner(spec, name)
    out = [f"# RC of corner '{name}' (Liberty {c['liberty']}): written by itera_guard.flow from",
           "# flow/spec.yaml (values of the kit platform's setRC.tcl, typical). Edit the spec."]
    for lay, rc in c["layers"].items():
        out.append(f"set_layer_rc -layer {lay} -resistance {_g(rc['r'])} -capacitance {_g(rc['c'])}")
    for kind in ("signal", "clock"):
        w = c["wire"][kind]
        out.append(f"set_wire_rc -{kind} -resistance {_g(w['r'])} -capacitance {_g(w['c'])}")
    for via, r in c["vias"].items():
        out.append(f"set_layer_rc -via {via} -resistance {_g(r)}")
    return "\n".join(out) + "\n"


_SDC_PATTERNS = {
    "design": r"^current_design\s+(\S+)\s*$",
    "period": r"^create_clock\s+-name\s+(\S+)\s+-period\s+(\S+)\s*$",
    "input_delay": r"^set_input_delay\s+(\S+)\s+-clock\s+(\S+)\s+\[all_inputs\]\s*$",
    "output_delay": r"^set_output_delay\s+(\S+)\s+-clock\s+(\S+)\s+\[all_outputs\]\s*$",
    "input_transition": r"^set_input_transition\s+(\S+)\s+\[all_inputs\]\s*$",
    "output_load": r"^set_load\s+(\S+)\s+\[all_outputs\]\s*$",
    "max_transition": r"^set_max_transition\s+(\S+)\s+\[current_design\]\s*$",
    "max_capacitance": r"^set_max_capacitance\s+(\S+)\s+\[current_design\]\s*$",
    "max_fanout": r"^set_max_fanout\s+(\S+)\s+\[current_design\]\s*$",
    "derate_early": r"^set_timing_derate\s+-early\s+(\S+)\s*$",
    "derate_late": r"^set_timing_derate\s+-late\s+(\S+)\s*$",
}


def parse_sdc(path: Path) -> dict:
    """The values our SDC sets, read back from the file (each command exactly once)."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: SDC file not found")
    found: dict = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        for key, pat in _SDC_PATTERNS.items():
            m = re.match(pat, line)
            if m:
                if key in found:
                    raise SpecError(f"{path}:{n}: {key} set twice")
                try:
                    if key == "design":
                        found[key] = m.group(1)
                    elif key == "period":
                        found["clock"] = m.group(1)
                        found[key] = float(m.group(2))
                    elif key in ("input_delay", "output_delay"):
                        found[key] = float(m.group(1))
                        found[key + "_clock"] = m.group(2)
                    else:
                        found[key] = float(m.group(1))
                except ValueError:
                    raise SpecError(f"{path}:{n}: not a number in '{line}'") from None
                break
    return found


def check_sdc(spec: dict, sdc: Path = SDC_FILE, tol: float = 1e-7) -> list[str]:
    """The SDC sets exactly the spec's values (1 ps off is a mismatch). Faults, empty = pass."""
    try:
        got = parse_sdc(sdc)
    except SpecError as e:
        return [str(e)]
    want = {
        "design": spec["design"],
        "period": spec["clock"]["period"], "clock": spec["clock"]["name"],
        "input_delay": spec["io"]["input_delay"], "input_delay_clock": spec["clock"]["name"],
        "output_delay": spec["io"]["output_delay"], "output_delay_clock": spec["clock"]["name"],
        "input_transition": spec["io"]["input_transition"], "output_load": spec["io"]["output_load"],
        "max_transition": spec["limits"]["max_transition"],
        "max_capacitance": spec["limits"]["max_capacitance"],
        "max_fanout": float(spec["limits"]["max_fanout"]),
        "derate_early": spec["derate"]["early"], "derate_late": spec["derate"]["late"],
    }
    faults = []
    for k, w in want.items():
        if k not in got:
            faults.append(f"{sdc}: sets no {k} (spec {w})")
        elif isinstance(w, str):
            if got[k] != w:
                faults.append(f"{sdc}: {k} '{got[k]}' != spec '{w}'")
        elif abs(got[k] - w) > tol:
            faults.append(f"{sdc}: {k} {got[k]} != spec {w} ({spec['_file']})")
    return faults


def _mk_vars(path: Path) -> dict[str, str]:
    out = {}
    for line in Path(path).read_text().splitlines():
        m = re.match(r"^\s*export\s+(\w+)\s*\??=\s*(.*?)\s*$", line)
        if m:
            out[m.group(1)] = m.group(2)
    return out


def check_settings(spec: dict, overrides: Path = OVERRIDES, block: Path = BLOCK_DIR) -> list[str]:
    """The committed flow settings agree with flow/spec.yaml and tech/template.yaml."""
    t = load_template()
    faults = []
    overrides, block = Path(overrides), Path(block)
    # RC: our setRC.tcl is the spec's typical corner, value for value
    rc = overrides / "setRC.tcl"
    want = setrc_text(spec, "typ").splitlines()
    have = rc.read_text().splitlines() if rc.is_file() else []
    cmd = lambda lines: [x.split() for x in lines if x.strip() and not x.startswith("#")]
    wc, hc = cmd(want), cmd(have)
    if len(wc) != len(hc):
        faults.append(f"{rc}: {len(hc)} RC commands, spec has {len(wc)}")
    for a, b in zip(hc, wc):
        same = len(a) == len(b) and all(
            x == y or (_isnum(x) and _isnum(y) and math.isclose(float(x), float(y), rel_tol=1e-9))
            for x, y in zip(a, b))
        if not same:
            faults.append(f"{rc}: '{' '.join(a)}' != spec '{' '.join(b)}'")
    # Liberty of the run equals the spec's corner
    lib = corner(spec, "typ")["liberty"]
    if Path(lib).name != Path(library_files()["IG_LIB"]).name:
        faults.append(f"{spec['_file']}: corner typ Liberty {lib} is not the flow's LIB_FILES")
    cfg = _mk_vars(overrides / "config.mk")
    for k, v in {"SC_LEF": "$(IG_LEF)", "LIB_FILES": "$(IG_LIB)", "GDS_FILES": "$(IG_GDS)",
                 "CDL_FILE": "$(IG_CDL)", "PLACE_SITE": t["site"]["name"], "FILL_CELLS": t["taps"]["cell"],
                 "GDS_LAYER_MAP": "$(PLATFORM_DIR)/sg13g2.map"}.items():
        if cfg.get(k) != v:
            faults.append(f"{overrides / 'config.mk'}: {k} = {cfg.get(k)!r}, expected {v!r}")
    tap = (overrides / "tapcell.tcl").read_text()
    m = re.search(r"tapcell\s+-distance\s+(\S+)\s+-tapcell_master\s+(\S+)", tap)
    if not m or float(m.group(1)) != t["taps"]["distance"] or m.group(2) != t["taps"]["cell"]:
        faults.append(f"{overrides / 'tapcell.tcl'}: not 'tapcell -distance {t['taps']['distance']} "
                      f"-tapcell_master {t['taps']['cell']}'")
    pdn = (overrides / "pdn.tcl").read_text()
    m = re.search(r"-layer\s+\{?Metal1\}?\s+-width\s+\{?([\d.]+)\}?\s+-followpins", pdn)
    if not m or float(m.group(1)) != t["rails"]["width"]:
        faults.append(f"{overrides / 'pdn.tcl'}: Metal1 followpin width is not the rail width {t['rails']['width']}")
    tr = t["tracks"]
    for line in (overrides / "make_tracks.tcl").read_text().splitlines():
        m = re.match(r"make_tracks\s+(Metal[1-5])\s+-x_offset\s+(\S+)\s+-x_pitch\s+(\S+)\s+"
                     r"-y_offset\s+(\S+)\s+-y_pitch\s+(\S+)", line)
        if m:
            xo, xp, yo, yp = map(float, m.groups()[1:])
            if (xo, xp) != (tr["vertical"]["offset"], tr["vertical"]["pitch"]) or \
               (yo, yp) != (tr["horizontal"]["offset"], tr["horizontal"]["pitch"]):
                faults.append(f"{overrides / 'make_tracks.tcl'}: {m.group(1)} tracks {xo}/{xp} x, {yo}/{yp} y "
                              f"differ from tech/template.yaml tracks")
    bc = _mk_vars(block / "config.mk")
    if bc.get("DESIGN_NAME") != spec["design"] or spec["design"] != DESIGN:
        faults.append(f"{block / 'config.mk'}: DESIGN_NAME {bc.get('DESIGN_NAME')!r}, spec design "
                      f"{spec['design']!r}, flow DESIGN {DESIGN!r} must agree")
    core = [float(v) for v in bc.get("CORE_AREA", "").split()]
    if len(core) != 4:
        faults.append(f"{block / 'config.mk'}: CORE_AREA missing")
    else:
        sw, h = t.site_width, t.height
        for v, step, what in ((core[0], sw, "x0"), (core[1], h, "y0")):
            if abs(v / step - round(v / step)) > 1e-9:
                faults.append(f"{block / 'config.mk'}: CORE_AREA {what} {v} is not a multiple of {step}")
    return faults


def _isnum(s: str) -> bool:
    try:
        float(s)
        return True
    except ValueError:
        return False


# ----------------------------------------------------------------------------- running the flow

def library_files(gds_dir: Path | None = None) -> dict[str, str]:
    """The library views the flow reads: lib/ig13.lef, the typical Liberty, <gds_dir>/ig13.gds
    (default build/gds) and lib/ig13.cdl. IG_LEF/IG_LIB/IG_GDS/IG_CDL in the environment win."""
    g = Path(gds_dir) if gds_dir else ROOT / "build" / "gds"
    d = {"IG_LEF": ROOT / "lib" / "ig13.lef", "IG_LIB": ROOT / "lib" / "ig13_typ_1p20V_25C.lib",
         "IG_GDS": g / "ig13.gds", "IG_CDL": ROOT / "lib" / "ig13.cdl"}
    return {k: os.environ.get(k, str(v)) for k, v in d.items()}


def prepare_platform(flow_dir: Path) -> Path:
    """build/flow/platform: the stock files the flow needs plus our overrides (flow/platform/*)."""
    stock = flow_home() / "platforms" / PLATFORM
    dst = Path(flow_dir) / "platform"
    if dst.exists():
        shutil.rmtree(dst)
    for rel in STOCK:
        src = stock / rel
        if not src.is_file():
            raise FlowError(f"{src}: stock platform file missing (FLOW_HOME={flow_home()})")
        (dst / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(src, dst / rel)
    for f in sorted(OVERRIDES.iterdir()):
        if f.is_file():
            shutil.copy2(f, dst / f.name)
    return dst


def result_dirs(work: Path) -> dict[str, Path]:
    tail = Path(PLATFORM) / DESIGN / "base"
    return {k: Path(work) / k / tail for k in ("results", "logs", "reports")}


def run_orfs(flow_dir: Path, lib: dict, cores: int = NUM_CORES, seed: int = OR_SEED) -> Path:
    """Run ORFS from Verilog to 6_final.gds in flow_dir/run; returns that folder."""
    for k, v in lib.items():
        if not Path(v).is_file():
            raise FlowError(f"{v}: library file {k} not found (build the library first)")
    flow_dir = Path(flow_dir)
    prepare_platform(flow_dir)
    work = flow_dir / "run"
    if work.exists():
        shutil.rmtree(work)  # never judge a stale result
    work.mkdir(parents=True)
    env = dict(os.environ, IG_ROOT=str(ROOT), IG_FLOW=str(flow_dir), NUM_CORES=str(cores),
               OR_SEED=str(seed), FLOW_HOME=str(flow_home()), TMPDIR="/tmp", **lib)
    cmd = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={BLOCK_CONFIG}"]
    with open(work / "make.out", "w") as out:
        p = subprocess.run(cmd, cwd=work, env=env, stdout=out, stderr=subprocess.STDOUT)
    final = result_dirs(work)["results"] / "6_final.gds"
    if p.returncode != 0 or not final.is_file():
        tail = (work / "make.out").read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"ORFS failed (exit {p.returncode}, see {work / 'make.out'}):\n" + "\n".join(tail))
    return work


def _openroad(script: str, cwd: Path, name: str) -> str:
    cwd.mkdir(parents=True, exist_ok=True)
    tcl = cwd / f"{name}.tcl"
    tcl.write_text(script)
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], cwd=cwd,
                       capture_output=True, text=True)
    (cwd / f"{name}.out").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or re.search(r"^\[ERROR|^Error", p.stdout + p.stderr, re.M):
        raise FlowError(f"{tcl}: openroad failed (see {cwd / (name + '.out')})")
    return p.stdout


def write_block_cdl(work: Path, cell_cdl: Path, out: Path) -> Path:
    """write_cdl -include_fillers -masters <cell CDL> on 6_final.odb, with the cell CDL appended."""
    odb = result_dirs(work)["results"] / "6_final.odb"
    top = out.with_suffix(".top.cdl")
    _openroad(f"read_db {odb}\nwrite_cdl -include_fillers -masters {cell_cdl} {top}\n", out.parent, "cdl")
    if not top.is_file() or ".SUBCKT" not in top.read_text().upper():
        raise FlowError(f"{top}: write_cdl wrote no subcircuit")
    out.write_text(top.read_text() + "\n" + Path(cell_cdl).read_text())
    return out


STA_TCL = """read_db {odb}
read_liberty {lib}
read_sdc {sdc}
source {setrc}
estimate_parasitics -global_routing
set setup 1e30
set hold 1e30
set unconstrained 0
foreach p [all_outputs] {{
  set smax [get_property $p slack_max]
  set smin [get_property $p slack_min]
  if {{ ![string is double -strict $smax] || $smax > 1e29 }} {{ incr unconstrained; continue }}
  set setup [expr {{ min($setup, $smax) }}]
  set hold [expr {{ min($hold, $smin) }}]
}}
set f [open {out} w]
puts $f "outputs [llength [all_outputs]]"
puts $f "setup_slack $setup"
puts $f "hold_slack $hold"
puts $f "max_slew_slack [sta::max_slew_check_slack]"
puts $f "max_slew_limit [sta::max_slew_check_limit]"
puts $f "max_cap_slack [sta::max_capacitance_check_slack]"
puts $f "max_cap_limit [sta::max_capacitance_check_limit]"
puts $f "max_fanout_slack [sta::max_fanout_check_slack]"
puts $f "max_fanout_limit [sta::max_fanout_check_limit]"
puts $f "slew_violations [sta::max_slew_violation_count]"
puts $f "cap_violations [sta::max_capacitance_violation_count]"
puts $f "fanout_violations [sta::max_fanout_violation_count]"
puts $f "unconstrained_endpoints $unconstrained"
close $f
"""


def run_sta(work: Path, flow_dir: Path, lib: dict, sdc: Path = SDC_FILE) -> Path:
    """Our STA on the routed block (spec SDC, spec RC); writes flow_dir/sta.json."""
    out = Path(flow_dir) / "sta.txt"
    if out.exists():
        out.unlink()
    odb = result_dirs(work)["results"] / "6_final.odb"
    script = STA_TCL.format(odb=odb, lib=lib["IG_LIB"], sdc=sdc,
                            setrc=Path(flow_dir) / "platform" / "setRC.tcl", out=out)
    _openroad(script, Path(flow_dir) / "sta", "sta")
    if not out.is_file():
        raise FlowError(f"{out}: STA wrote no result")
    return out


# ----------------------------------------------------------------------------- judges

def judge_route(rpt: Path, route_json: Path) -> dict:
    """Detailed routing: no 'violation type:' line in the DRC report and drc_errors == 0."""
    rpt, route_json = Path(rpt), Path(route_json)
    v = {"gate": "route", "ok": False, "violations": None, "faults": []}
    if not rpt.is_file():
        v["faults"].append(f"{rpt}: route DRC report missing")
        return v
    n_rpt = sum(1 for line in rpt.read_text(errors="replace").splitlines() if "violation type:" in line)
    try:
        metrics = json.loads(route_json.read_text())
        n_json = int(metrics["detailedroute__route__drc_errors"])
    except FileNotFoundError:
        v["faults"].append(f"{route_json}: route metrics missing")
        return v
    except (ValueError, KeyError, TypeError) as e:
        v["faults"].append(f"{route_json}: no readable detailedroute__route__drc_errors ({e})")
        return v
    v["violations"] = max(n_rpt, n_json)
    if n_rpt:
        v["faults"].append(f"{rpt}: {n_rpt} 'violation type:' lines")
    if n_json:
        v["faults"].append(f"{route_json}: detailedroute__route__drc_errors = {n_json}")
    v["ok"] = not v["faults"]
    return v


def judge_access(logs: list[Path]) -> dict:
    """Pin access: no DRT-0073 in any log; '#stdCellPinNoAp = N' present and N == 0 everywhere."""
    v = {"gate": "access", "ok": False, "pins_without_access": None, "faults": []}
    seen, worst = 0, 0
    for log in logs:
        log = Path(log)
        if not log.is_file():
            v["faults"].append(f"{log}: log missing")
            continue
        for line in log.read_text(errors="replace").splitlines():
            if "DRT-0073" in line:
                v["faults"].append(f"{log}: {line.strip()[:160]}")
                worst = max(worst, 1)
            m = re.search(r"#stdCellPinNoAp\s*=\s*(\d+)", line)
            if m:
                seen += 1
                n = int(m.group(1))
                worst = max(worst, n)
                if n:
                    v["faults"].append(f"{log}: #stdCellPinNoAp = {n}")
    if not seen:
        v["faults"].append(f"no '#stdCellPinNoAp' line in {[str(x) for x in logs]} (pin access not run)")
    v["pins_without_access"] = worst if seen else None
    v["ok"] = not v["faults"]
    return v


def read_def_cells(def_file: Path) -> dict:
    """COMPONENTS (name, master, status, x, y) and ROWs (x, y, sites, step) of a DEF."""
    text = Path(def_file).read_text()
    comps = re.findall(r"^\s*-\s+(\S+)\s+(\S+)(?:\s+\+\s+SOURCE\s+\w+)?\s+\+\s+(PLACED|FIXED|UNPLACED|COVER)"
                       r"(?:\s+\(\s*(-?\d+)\s+(-?\d+)\s*\))?", text, re.M)
    m = re.search(r"^COMPONENTS\s+(\d+)", text, re.M)
    rows = [(int(x), int(y), int(n), int(step)) for x, y, n, step in
            re.findall(r"^ROW\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)\s+\S+\s+DO\s+(\d+)\s+BY\s+1\s+STEP\s+(\d+)\s+0",
                       text, re.M)]
    u = re.search(r"^UNITS\s+DISTANCE\s+MICRONS\s+(\d+)", text, re.M)
    return {"declared": int(m.group(1)) if m else None, "components": comps, "rows": rows,
            "units": int(u.group(1)) if u else None}


def judge_netlist(def_file: Path, lef: dict, expected: dict = EXPECTED, tap: str = "TAP") -> dict:
    """The routed block holds library cells only: the expected logic cells, TAPs from tapcell
    (TAP_*) and as filler (FILLER_*), and every row site covered (no gap breaks NWell or rings)."""
    def_file = Path(def_file)
    v = {"gate": "netlist", "ok": False, "cells": {}, "faults": []}
    if not def_file.is_file():
        v["faults"].append(f"{def_file}: routed DEF missing")
        return v
    d = read_def_cells(def_file)
    comps, macros = d["components"], lef["macros"]
    if d["units"] != 1000:
        v["faults"].append(f"{def_file}: UNITS DISTANCE MICRONS {d['units']}, expected 1000")
    if d["declared"] is None or d["declared"] != len(comps):
        v["faults"].append(f"{def_file}: COMPONENTS declares {d['declared']}, read {len(comps)}")
    counts: dict[str, int] = {}
    for name, master, status, *_ in comps:
        counts[master] = counts.get(master, 0) + 1
        if master not in macros:
            v["faults"].append(f"{def_file}: instance {name} of '{master}', not a library cell")
        if status not in ("PLACED", "FIXED"):
            v["faults"].append(f"{def_file}: instance {name} is {status}")
    v["cells"] = dict(sorted(counts.items()))
    for c, n in expected.items():
        if counts.get(c, 0) != n:
            v["faults"].append(f"{def_file}: {counts.get(c, 0)} {c}, expected {n}")
    taps = sum(1 for name, master, *_ in comps if master == tap and not name.startswith("FILLER"))
    fills = sum(1 for name, master, *_ in comps if master == tap and name.startswith("FILLER"))
    v["taps"], v["fillers"] = taps, fills
    if not taps:
        v["faults"].append(f"{def_file}: no {tap} placed by tapcell")
    if not fills:
        v["faults"].append(f"{def_file}: no {tap} placed as filler")
    row_sites = sum(n for _, _, n, _ in d["rows"])
    site_w = d["rows"][0][3] if d["rows"] else 0
    used = sum(macros[m]["size"][0] for _, m, *_ in comps if m in macros) // site_w if site_w else 0
    v["row_sites"], v["used_sites"] = row_sites, used
    if not row_sites or used != row_sites:
        v["faults"].append(f"{def_file}: cells cover {used} of {row_sites} row sites (rows not filled)")
    v["ok"] = not v["faults"]
    return v


def judge_limits(sta_txt: Path, spec: dict) -> dict:
    """Timing and electrical limits from our STA: setup/hold slack >= 0 at the spec period;
    worst transition/capacitance/fanout (limit - slack) within the spec limits; no violations."""
    sta_txt = Path(sta_txt)
    v = {"gate": "timing", "ok": False, "faults": []}
    try:
        s = dict(line.split(None, 1) for line in sta_txt.read_text().splitlines() if line.strip())
        vals = {k: float(s[k]) for k in ("outputs", "setup_slack", "hold_slack", "max_slew_slack", "max_slew_limit",
                                         "max_cap_slack", "max_cap_limit", "max_fanout_slack",
                                         "max_fanout_limit", "slew_violations", "cap_violations",
                                         "fanout_violations", "unconstrained_endpoints")}
    except FileNotFoundError:
        v["faults"].append(f"{sta_txt}: STA result missing")
        return v
    except (ValueError, KeyError, TypeError) as e:
        v["faults"].append(f"{sta_txt}: unreadable STA result ({e})")
        return v
    lim = spec["limits"]
    seen = {
        "max_transition": vals["max_slew_limit"] - vals["max_slew_slack"],
        "max_capacitance": vals["max_cap_limit"] - vals["max_cap_slack"],
        "max_fanout": vals["max_fanout_limit"] - vals["max_fanout_slack"],
    }
    v.update(wns=min(0.0, vals["setup_slack"]), setup_slack=vals["setup_slack"], hold_slack=vals["hold_slack"],
             period=spec["clock"]["period"], **{f"worst_{k.split('_', 1)[1]}": round(x, 6) for k, x in seen.items()})
    if not vals["outputs"] or not vals["setup_slack"] < 1e29:
        v["faults"].append(f"{sta_txt}: no constrained path (setup slack {vals['setup_slack']})")
    if vals["setup_slack"] < 0:
        v["faults"].append(f"{sta_txt}: setup slack {vals['setup_slack']:.4f} ns < 0 at period {spec['clock']['period']}")
    if vals["hold_slack"] < 0:
        v["faults"].append(f"{sta_txt}: hold slack {vals['hold_slack']:.4f} ns < 0")
    if vals["unconstrained_endpoints"]:
        v["faults"].append(f"{sta_txt}: {int(vals['unconstrained_endpoints'])} unconstrained endpoints")
    for k, x in seen.items():
        if x > lim[k] + 1e-9:
            v["faults"].append(f"{sta_txt}: worst {k.split('_', 1)[1]} {x:.4g} above spec {k} {lim[k]}")
    for k in ("slew_violations", "cap_violations", "fanout_violations"):
        if vals[k]:
            v["faults"].append(f"{sta_txt}: {int(vals[k])} {k.replace('_', ' ')}")
    v["ok"] = not v["faults"]
    return v


def judge_drc(gds: Path, top: str, run_dir: Path, threads: int = NUM_CORES) -> dict:
    from .signoff.drc import DrcRunError, run_drc

    v = {"gate": "drc", "ok": False, "count": None, "faults": []}
    try:
        r = run_drc(gds, top, run_dir, threads=threads)
    except DrcRunError as e:
        v["faults"].append(str(e))
        return v
    v["count"] = r.total
    v["per_rule"] = dict(sorted(r.per_rule.items()))
    v["seconds"] = round(r.seconds, 1)
    if r.total:
        v["faults"].append(f"{r.lyrdb}: {r.summary()}")
    v["ok"] = not v["faults"]
    return v


def judge_lvs(gds: Path, cdl: Path, top: str, run_dir: Path) -> dict:
    """Kit LVS (deep) through the sign-off helper (signoff.lvs.run_lvs): pass only when every pair
    of the .lvsdb cross-reference matches and the log says 'Netlists match'."""
    from .signoff.lvs import LvsInputError, run_lvs

    v = {"gate": "lvs", "ok": False, "match": False, "faults": []}
    try:
        r = run_lvs(gds, cdl, top, run_dir)
    except LvsInputError as e:
        v["faults"].append(str(e))
        return v
    v["match"] = bool(r.match)
    v["seconds"] = round(r.seconds, 1)
    v["faults"] += [f"{r.lvsdb or run_dir}: {x}" for x in r.reasons[:20]]
    v["ok"] = v["match"] and not r.reasons
    return v


def signoff_gds(gds: Path, out: Path) -> Path:
    """The GDS the kit decks read: pins must be on datatype 2 (x/2). If the flow wrote any pin
    shapes on datatype 16, a copy with them also on x/2 is written to `out`; else `gds` itself."""
    import klayout.db as kdb

    ly = kdb.Layout()
    ly.read(str(gds))
    moved = 0
    for li in list(ly.layer_indexes()):
        info = ly.get_info(li)
        if info.datatype == 16:
            dst = ly.layer(info.layer, 2)
            for c in ly.each_cell():
                for sh in c.shapes(li).each():
                    c.shapes(dst).insert(sh)
                    moved += 1
    if not moved:
        return Path(gds)
    ly.write(str(out))
    return Path(out)


# ----------------------------------------------------------------------------- the block

def run_block(build_dir: Path | str = ROOT / "build", cores: int = NUM_CORES, report: Path | None = REPORT_MD,
              gds_dir: Path | None = None) -> dict:
    """Flow + every gate on the IG_SPINE block, in <build_dir>/flow, with the library GDS from
    <gds_dir> (default <build_dir>/gds). Writes <build_dir>/flow/verdict.json and (unless
    report=None) reports/block.md; returns the verdict dict ('ok' True only if every gate passed)."""
    from .views.lef import read_lef

    build_dir = Path(build_dir)
    flow_dir = build_dir / "flow"
    flow_dir.mkdir(parents=True, exist_ok=True)
    verdict_file = flow_dir / "verdict.json"
    if verdict_file.exists():
        verdict_file.unlink()
    spec = load_spec()
    lib = library_files(Path(gds_dir) if gds_dir else build_dir / "gds")
    secs = {}
    t0 = time.monotonic()
    pre = check_sdc(spec) + check_settings(spec)
    if pre:
        raise SpecError("flow settings disagree with the spec:\n" + "\n".join(pre))
    work = run_orfs(flow_dir, lib, cores=cores)
    secs["flow"] = round(time.monotonic() - t0, 1)
    d = result_dirs(work)
    gates = {}
    gates["route"] = judge_route(d["reports"] / "5_route_drc.rpt", d["logs"] / "5_2_route.json")
    gates["access"] = judge_access([d["logs"] / "5_1_grt.log", d["logs"] / "5_2_route.log"])
    lef = read_lef(Path(lib["IG_LEF"]))
    gates["netlist"] = judge_netlist(d["results"] / "6_final.def", lef)
    t1 = time.monotonic()
    gates["timing"] = judge_limits(run_sta(work, flow_dir, lib), spec)
    secs["sta"] = round(time.monotonic() - t1, 1)
    gds = signoff_gds(d["results"] / "6_final.gds", flow_dir / "6_final_pins.gds")
    t1 = time.monotonic()
    gates["drc"] = judge_drc(gds, DESIGN, flow_dir / "drc", threads=cores)
    secs["drc"] = round(time.monotonic() - t1, 1)
    t1 = time.monotonic()
    cdl = write_block_cdl(work, Path(lib["IG_CDL"]), flow_dir / "lvs_src" / f"{DESIGN}.cdl")
    gates["lvs"] = judge_lvs(gds, cdl, DESIGN, flow_dir / "lvs")
    secs["lvs"] = round(time.monotonic() - t1, 1)
    secs["total"] = round(time.monotonic() - t0, 1)
    verdict = {
        "design": DESIGN, "ok": all(g["ok"] for g in gates.values()),
        "route_violations": gates["route"]["violations"],
        "pins_without_access": gates["access"]["pins_without_access"],
        "drc_count": gates["drc"]["count"], "lvs_match": gates["lvs"]["match"],
        "wns": gates["timing"].get("wns"), "period": spec["clock"]["period"],
        "gates": gates, "area": block_area(d["results"] / "6_final.def", lef), "seconds": secs,
        "inputs": {k: str(v) for k, v in lib.items()}, "run": str(work),
    }
    verdict_file.write_text(json.dumps(verdict, indent=2, sort_keys=True) + "\n")
    if report is not None:
        write_report(verdict, Path(report))
    return verdict


def block_area(def_file: Path, lef: dict) -> dict:
    """Die and core area, and cell area per master, from the routed DEF and the LEF sizes."""
    text = Path(def_file).read_text()
    m = re.search(r"^DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", text, re.M)
    d = read_def_cells(def_file)
    um2 = lambda a: round(a / 1e6, 3)
    out = {"die_um2": um2((int(m.group(3)) - int(m.group(1))) * (int(m.group(4)) - int(m.group(2)))) if m else None}
    if d["rows"]:
        h = lef["sites"].get(load_template()["site"]["name"], (0, 0))[1]
        out["core_um2"] = um2(sum(n * step * h for _, _, n, step in d["rows"]))
    per = {}
    for name, master, *_ in d["components"]:
        w, hh = lef["macros"][master]["size"]
        kind = master if master != "TAP" else ("TAP filler" if name.startswith("FILLER") else "TAP tapcell")
        per[kind] = per.get(kind, 0) + w * hh
    out["cells_um2"] = {k: um2(v) for k, v in sorted(per.items())}
    logic = sum(v for k, v in per.items() if not k.startswith("TAP"))
    if out.get("core_um2"):
        out["logic_utilisation"] = round(um2(logic) / out["core_um2"], 3)
    return out


def write_report(verdict: dict, path: Path = REPORT_MD) -> Path:
    g = verdict["gates"]
    yes = lambda ok: "pass" if ok else "FAIL"
    cells = g["netlist"].get("cells", {})
    a = verdict.get("area", {})
    lines = [
        f"# Block {verdict['design']}: routed with ig13 (written by itera_guard.flow.run_block)",
        "",
        f"Overall: **{yes(verdict['ok'])}**",
        "",
        "| item | value |", "|---|---|",
        f"| cells | {', '.join(f'{k} {v}' for k, v in cells.items())} |",
        f"| die / core area | {a.get('die_um2', '?')} / {a.get('core_um2', '?')} um^2 |",
        f"| cell area | {', '.join(f'{k} {v}' for k, v in a.get('cells_um2', {}).items())} um^2 |",
        f"| logic utilisation of the core | {a.get('logic_utilisation', '?')} |",
        f"| TAP from tapcell / as filler | {g['netlist'].get('taps')} / {g['netlist'].get('fillers')} |",
        f"| period (virtual clock) | {verdict['period']} ns |",
        f"| WNS / setup slack | {verdict['wns']} / {g['timing'].get('setup_slack')} ns |",
        f"| worst transition / cap / fanout | {g['timing'].get('worst_transition')} ns / "
        f"{g['timing'].get('worst_capacitance')} pF / {g['timing'].get('worst_fanout')} |",
        "",
        "| gate | verdict | result |", "|---|---|---|",
        f"| detailed route | {yes(g['route']['ok'])} | {g['route']['violations']} violations |",
        f"| pin access | {yes(g['access']['ok'])} | {g['access']['pins_without_access']} pins without access |",
        f"| netlist | {yes(g['netlist']['ok'])} | library cells only |",
        f"| timing and limits | {yes(g['timing']['ok'])} | flow/spec.yaml |",
        f"| kit DRC (full, no density) | {yes(g['drc']['ok'])} | {g['drc']['count']} items |",
        f"| kit LVS (deep) | {yes(g['lvs']['ok'])} | match: {g['lvs']['match']} |",
        "",
        "Run times are in build/flow/verdict.json (kept out of this committed report).",
        "",
    ]
    faults = [f for x in g.values() for f in x["faults"]]
    if faults:
        lines += ["Faults:", ""] + [f"- {f}" for f in faults] + [""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="IG_SPINE block flow and gates")
    ap.add_argument("cmd", choices=["run", "sdc", "setrc", "check"])
    ap.add_argument("--build", type=Path, default=ROOT / "build")
    a = ap.parse_args(argv)
    try:
        spec = load_spec()
        if a.cmd == "sdc":
            SDC_FILE.write_text(sdc_text(spec))
            print(SDC_FILE)
        elif a.cmd == "setrc":
            SETRC_FILE.write_text(setrc_text(spec))
            print(SETRC_FILE)
        elif a.cmd == "check":
            faults = check_sdc(spec) + check_settings(spec)
            print("\n".join(f"FAIL {f}" for f in faults) or "PASS flow settings agree with flow/spec.yaml")
            return 1 if faults else 0
        else:
            v = run_block(a.build)
            print(json.dumps({k: v[k] for k in ("ok", "route_violations", "pins_without_access",
                                                "drc_count", "lvs_match", "wns", "seconds")}, indent=1))
            return 0 if v["ok"] else 1
    except (SpecError, FlowError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
