"""The block's settings: flow/spec.yaml (clock, I/O, derates, limits, corner RC), the SDC and
setRC.tcl written from it, the committed flow settings checked against it and tech/template.yaml,
and the library views the flow reads. Every fault names the file it is in."""
from __future__ import annotations

import math
import os
import re
from pathlib import Path

from .. import ROOT, read_yaml
from ..template import load as load_template

SPEC_FILE = ROOT / "flow" / "spec.yaml"
BLOCK_DIR = ROOT / "flow" / "block"
SDC_FILE = BLOCK_DIR / "constraint.sdc"
BLOCK_CONFIG = BLOCK_DIR / "config.mk"
OVERRIDES = ROOT / "flow" / "platform"
SETRC_FILE = OVERRIDES / "setRC.tcl"
PLATFORM = "ihp-sg13g2"
DESIGN = "IG_SPINE"


class SpecError(ValueError):
    """Bad flow/spec.yaml, SDC or flow setting: names the file and the fault."""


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


GRID_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")   # tracks on tech/template.yaml's grid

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
        else:
            # a command the spec does not write (set_false_path, set_case_analysis, a second
            # clock ...) would change what STA checks: refused, never passed over
            raise SpecError(f"{path}:{n}: '{line}' is not a command the spec writes")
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
    overrides, block = Path(overrides), Path(block)
    need = [overrides / f for f in ("setRC.tcl", "config.mk", "tapcell.tcl", "pdn.tcl", "make_tracks.tcl")]
    faults = [f"{f}: flow setting file missing" for f in need + [block / "config.mk"] if not f.is_file()]
    if faults:
        return faults
    # RC: our setRC.tcl is the spec's typical corner, value for value
    rc = overrides / "setRC.tcl"
    want = setrc_text(spec, "typ").splitlines()
    have = rc.read_text().splitlines()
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
    mt = overrides / "make_tracks.tcl"
    track_lines = [ln for ln in mt.read_text().splitlines() if ln.strip().startswith("make_tracks")]
    layers = set()
    for line in track_lines:
        m = re.match(r"make_tracks\s+(\S+)\s+-x_offset\s+(\S+)\s+-x_pitch\s+(\S+)\s+"
                     r"-y_offset\s+(\S+)\s+-y_pitch\s+(\S+)\s*$", line.strip())
        if not m:
            faults.append(f"{mt}: '{line.strip()}' not understood")
            continue
        layers.add(m.group(1))
        if m.group(1) in GRID_LAYERS:        # the top metals keep the kit's own tracks
            xo, xp, yo, yp = map(float, m.groups()[1:])
            if (xo, xp) != (tr["vertical"]["offset"], tr["vertical"]["pitch"]) or \
               (yo, yp) != (tr["horizontal"]["offset"], tr["horizontal"]["pitch"]):
                faults.append(f"{overrides / 'make_tracks.tcl'}: {m.group(1)} tracks {xo}/{xp} x, {yo}/{yp} y "
                              f"differ from tech/template.yaml tracks")
    if not set(GRID_LAYERS) <= layers:
        faults.append(f"{mt}: no make_tracks line for {sorted(set(GRID_LAYERS) - layers)} (tracks unchecked)")
    bc = _mk_vars(block / "config.mk")
    if bc.get("DESIGN_NAME") != spec["design"] or spec["design"] != DESIGN:
        faults.append(f"{block / 'config.mk'}: DESIGN_NAME {bc.get('DESIGN_NAME')!r}, spec design "
                      f"{spec['design']!r}, flow DESIGN {DESIGN!r} must agree")
    try:
        faults += check_block_cells(block_verilog(block))
    except SpecError as e:
        faults.append(str(e))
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



def library_files(gds_dir: Path | None = None) -> dict[str, str]:
    """The library views the flow reads: lib/ig13.lef, the typical Liberty, <gds_dir>/ig13.gds
    (default build/gds) and lib/ig13.cdl. IG_LEF/IG_LIB/IG_GDS/IG_CDL in the environment win."""
    g = Path(gds_dir) if gds_dir else ROOT / "build" / "gds"
    d = {"IG_LEF": ROOT / "lib" / "ig13.lef", "IG_LIB": ROOT / "lib" / "ig13_typ_1p20V_25C.lib",
         "IG_GDS": g / "ig13.gds", "IG_CDL": ROOT / "lib" / "ig13.cdl"}
    return {k: str(Path(os.environ.get(k, str(v))).resolve()) for k, v in d.items()}  # ORFS runs elsewhere


# ----------------------------------------------------------------------------- the block's cells

VERILOG_KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "always",
                    "initial", "generate", "endgenerate", "genvar", "for", "if", "else", "begin", "end",
                    "parameter", "localparam", "supply0", "supply1", "tri"}


def row_cells() -> list[str]:
    """The library's row cells (cells/<cell>/cell.yaml row_cell: true): the block must use each."""
    from ..layout.build import cell_names, cell_spec
    return [c for c in cell_names() if cell_spec(c).get("row_cell")]


def physical_only(cell: str) -> bool:
    """A cell without outputs (TAP): placed by tapcell and as filler, never written in the Verilog."""
    from ..layout.build import cell_spec
    return not cell_spec(cell)["outputs"]


def block_verilog(block: Path = BLOCK_DIR) -> Path:
    """The block's Verilog: VERILOG_FILES of <block>/config.mk, $(IG_ROOT) being the repository."""
    cfg = Path(block) / "config.mk"
    files = _mk_vars(cfg).get("VERILOG_FILES", "").split()
    if len(files) != 1:
        raise SpecError(f"{cfg}: VERILOG_FILES must name one file, got {files}")
    return Path(files[0].replace("$(IG_ROOT)", str(ROOT)))


def block_instances(verilog: Path | None = None) -> dict[str, int]:
    """Instances per master in the hand-instantiated block Verilog (one module, every instance written
    out as `MASTER name (.PIN(net), ...);`: no generate loops, whose counts a reader cannot see)."""
    path = Path(verilog) if verilog else block_verilog()
    if not path.is_file():
        raise SpecError(f"{path}: block Verilog not found")
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    if re.search(r"\b(generate|genvar|for)\b", text):
        raise SpecError(f"{path}: generate loops hide the instance count; write every instance out")
    counts: dict[str, int] = {}
    for stmt in text.split(";"):
        m = re.match(r"\s*([A-Za-z_]\w*)\s+([A-Za-z_]\w*|\\\S+)\s*\(\s*\.", stmt)
        if m and m.group(1) not in VERILOG_KEYWORDS:
            counts[m.group(1)] = counts.get(m.group(1), 0) + 1
    if not counts:
        raise SpecError(f"{path}: no cell instance (MASTER name (.PIN(net), ...);) found")
    return dict(sorted(counts.items()))


def check_block_cells(verilog: Path) -> list[str]:
    """The block Verilog instantiates every row cell that has a function (TAP comes from the flow)."""
    have = block_instances(verilog)
    return [f"{verilog}: instantiates no {c} (the block must use every row cell)"
            for c in row_cells() if not physical_only(c) and not have.get(c)]

