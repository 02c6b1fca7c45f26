"""flow/spec.yaml is the one source of the block's timing settings: the committed SDC, setRC.tcl
and flow settings agree with it, a value 1 ps (or one step) off is a mismatch, and the limit
judge passes a result just inside each limit and fails one just past it."""
from __future__ import annotations

import copy
import re
import shutil

import pytest
import yaml

from itera_guard.flow import (SDC_FILE, SETRC_FILE, SPEC_FILE, OVERRIDES, BLOCK_DIR, SpecError,
                              check_sdc, check_settings, judge_limits, load_spec, sdc_text, setrc_text)
from itera_guard.flow.judges import worst_slacks
from itera_guard.kit import flow_home

SPEC = load_spec()


def test_committed_sdc_and_settings_follow_the_spec():
    assert check_sdc(SPEC) == []
    assert check_settings(SPEC) == []
    assert SDC_FILE.read_text() == sdc_text(SPEC)
    assert SETRC_FILE.read_text() == setrc_text(SPEC)


def test_spec_rc_is_the_kit_platform_typical():
    """The spec's typical RC pairs are the stock platform's setRC.tcl values, layer for layer."""
    stock = (flow_home() / "platforms" / "ihp-sg13g2" / "setRC.tcl").read_text()
    c = SPEC["corners"][0]
    assert c["name"] == "typ" and c["liberty"].endswith("_typ_1p20V_25C.lib")
    found = 0
    for lay, r, cap in re.findall(r"^set_layer_rc -layer (\S+) -resistance (\S+) -capacitance (\S+)", stock, re.M):
        assert c["layers"][lay]["r"] == pytest.approx(float(r), rel=1e-9)
        assert c["layers"][lay]["c"] == pytest.approx(float(cap), rel=1e-9)
        found += 1
    for via, r in re.findall(r"^set_layer_rc -via (\S+) -resistance (\S+)", stock, re.M):
        assert c["vias"][via] == pytest.approx(float(r), rel=1e-9)
        found += 1
    for kind, r, cap in re.findall(r"^set_wire_rc -(\w+) -resistance (\S+) -capacitance (\S+)", stock, re.M):
        assert (c["wire"][kind]["r"], c["wire"][kind]["c"]) == (pytest.approx(float(r)), pytest.approx(float(cap)))
        found += 1
    assert found == len(c["layers"]) + len(c["vias"]) + 2


SDC_EDITS = [  # (what, pattern, replacement): each 1 ps / one step past the spec
    ("period", r"-period 2\.0000", "-period 2.0010"),
    ("period", r"-period 2\.0000", "-period 1.9990"),
    ("input_delay", r"set_input_delay 0\.2000", "set_input_delay 0.2010"),
    ("output_delay", r"set_output_delay 0\.2000", "set_output_delay 0.1990"),
    ("input_transition", r"set_input_transition 0\.0500", "set_input_transition 0.0510"),
    ("max_transition", r"set_max_transition 0\.5000", "set_max_transition 0.5010"),
    ("max_capacitance", r"set_max_capacitance 0\.0500", "set_max_capacitance 0.0501"),
    ("max_fanout", r"set_max_fanout 8", "set_max_fanout 9"),
    ("derate_early", r"-early 0\.9500", "-early 0.9490"),
    ("derate_late", r"-late 1\.0500", "-late 1.0510"),
    ("clock", r"-name vclk -period", "-name vclk2 -period"),
    ("input_delay", r"^set_input_delay.*\n", ""),
    # the other side of each limit, and the settings not planted before
    ("input_delay", r"set_input_delay 0\.2000", "set_input_delay 0.1990"),
    ("output_delay", r"set_output_delay 0\.2000", "set_output_delay 0.2010"),
    ("input_transition", r"set_input_transition 0\.0500", "set_input_transition 0.0490"),
    ("output_load", r"set_load 0\.0050", "set_load 0.0051"),
    ("output_load", r"set_load 0\.0050", "set_load 0.0049"),
    ("output_load", r"^set_load.*\n", ""),
    ("max_transition", r"set_max_transition 0\.5000", "set_max_transition 0.4990"),
    ("max_capacitance", r"set_max_capacitance 0\.0500", "set_max_capacitance 0.0499"),
    ("max_fanout", r"set_max_fanout 8", "set_max_fanout 7"),
    ("derate_early", r"-early 0\.9500", "-early 0.9510"),
    ("derate_late", r"-late 1\.0500", "-late 1.0490"),
    ("design", r"current_design IG_SPINE", "current_design IG_OTHER"),
    ("design", r"^current_design.*\n", ""),
]


@pytest.mark.parametrize("key, pat, rep", SDC_EDITS)
def test_sdc_one_step_off_is_a_mismatch(worker_dir, key, pat, rep):
    text = SDC_FILE.read_text()
    bad, n = re.subn(pat, rep, text, count=1, flags=re.M)
    assert n == 1, f"pattern {pat} not in {SDC_FILE}"
    f = worker_dir / "spec_bad.sdc"
    f.write_text(bad)
    faults = check_sdc(SPEC, f)
    assert faults and any(key in x for x in faults), faults


def test_sdc_duplicate_setting_is_an_error(worker_dir):
    f = worker_dir / "spec_dup.sdc"
    f.write_text(SDC_FILE.read_text() + "set_max_fanout 8 [current_design]\n")
    faults = check_sdc(SPEC, f)
    assert faults and "set twice" in faults[0] and str(f) in faults[0]


@pytest.mark.parametrize("edit", [
    ("setRC.tcl", "-layer Metal2 -resistance 0.00253519", "-layer Metal2 -resistance 0.00253520"),
    ("setRC.tcl", "-capacitance 0.000182832", "-capacitance 0.000182833"),
    ("tapcell.tcl", "-distance 20.0", "-distance 20.48"),
    ("pdn.tcl", "-layer {Metal1} -width {0.44}", "-layer {Metal1} -width {0.48}"),
    ("make_tracks.tcl", "make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48", "make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42"),
    ("config.mk", "export PLACE_SITE = IgCoreSite", "export PLACE_SITE = CoreSite"),
    ("config.mk", "export FILL_CELLS = TAP", "export FILL_CELLS = TAP INV_X1"),
    ("config.mk", "export GDS_LAYER_MAP = $(PLATFORM_DIR)/sg13g2.map", "export GDS_LAYER_MAP = sg13g2.map"),
    ("config.mk", "export SC_LEF = $(IG_LEF)", "export SC_LEF = $(PLATFORM_DIR)/lef/sg13g2_stdcell.lef"),
    ("config.mk", "export LIB_FILES = $(IG_LIB)", "export LIB_FILES = $(IG_LIB) $(IG_LIB)"),
    ("config.mk", "export GDS_FILES = $(IG_GDS)", "export GDS_FILES ="),
    ("config.mk", "export CDL_FILE = $(IG_CDL)", "export CDL_FILE = other.cdl"),
    ("setRC.tcl", "set_wire_rc -signal -resistance 0.00207259", "set_wire_rc -signal -resistance 0.00207260"),
    ("setRC.tcl", "set_wire_rc -clock -resistance 0.00248603 -capacitance 0.000144812",
     "set_wire_rc -clock -resistance 0.00248603 -capacitance 0.000144813"),
    ("setRC.tcl", "set_layer_rc -via Via2 -resistance 0.002", "set_layer_rc -via Via2 -resistance 0.0021"),
    ("setRC.tcl", "set_layer_rc -via Via1 -resistance 0.002\n", ""),
])
def test_flow_setting_off_the_spec_fails(worker_dir, edit):
    name, old, new = edit
    assert old in (OVERRIDES / name).read_text(), f"{old!r} not in {name}"
    d = _overrides(worker_dir, name, lambda t: t.replace(old, new, 1))
    faults = check_settings(SPEC, overrides=d)
    assert faults and any(name in x for x in faults), faults


@pytest.mark.parametrize("extra, word", [
    ("set_false_path -from [all_inputs]", "set_false_path"),
    ("set_case_analysis 0 [get_ports {hit_n[0]}]", "set_case_analysis"),
    ("create_clock -name other -period 9.0", "period set twice"),
    ("set_multicycle_path 2 -setup -to [all_outputs]", "set_multicycle_path"),
])
def test_sdc_with_a_command_the_spec_does_not_write_fails(worker_dir, extra, word):
    """A command outside the spec's list (a false path, a case analysis, a second clock ...) changes
    what STA checks: check_sdc refuses it, naming the file, the line and the command."""
    f = worker_dir / "spec_extra.sdc"
    f.write_text(SDC_FILE.read_text() + extra + "\n")
    faults = check_sdc(SPEC, f)
    assert faults and f"{f}:" in faults[0] and word in faults[0], faults


def _overrides(worker_dir, name, edit):
    d = worker_dir / "spec_overrides"
    if d.exists():
        shutil.rmtree(d)
    shutil.copytree(OVERRIDES, d)
    (d / name).write_text(edit((d / name).read_text()))
    return d


@pytest.mark.parametrize("name", ["setRC.tcl", "config.mk", "tapcell.tcl", "pdn.tcl", "make_tracks.tcl"])
def test_a_missing_flow_setting_file_is_named(worker_dir, name):
    d = _overrides(worker_dir, name, lambda t: t)
    (d / name).unlink()
    assert check_settings(SPEC, overrides=d) == [f"{d / name}: flow setting file missing"]


@pytest.mark.parametrize("layer", ["Metal1", "Metal3", "Metal5"])
def test_make_tracks_without_a_layer_fails(worker_dir, layer):
    """One grid layer's make_tracks line removed (the rest kept): that layer is named."""
    d = _overrides(worker_dir, "make_tracks.tcl",
                   lambda t: "".join(ln for ln in t.splitlines(True) if not ln.startswith(f"make_tracks {layer} ")))
    faults = check_settings(SPEC, overrides=d)
    assert any("make_tracks.tcl" in x and layer in x for x in faults), faults


def test_make_tracks_with_no_line_or_a_garbled_line_fails(worker_dir):
    d = _overrides(worker_dir, "make_tracks.tcl", lambda t: "# no tracks\n")
    faults = check_settings(SPEC, overrides=d)
    assert any("no make_tracks line" in x for x in faults), faults
    d = _overrides(worker_dir, "make_tracks.tcl", lambda t: t.replace("-y_pitch 0.42", "-y_pitch", 1))
    faults = check_settings(SPEC, overrides=d)
    assert any("not understood" in x for x in faults), faults


@pytest.mark.parametrize("old, new, word", [
    ("CORE_AREA = 4.80 ", "CORE_AREA = 4.805 ", "CORE_AREA x0"),
    ("CORE_AREA = 4.80 4.20 ", "CORE_AREA = 4.80 4.205 ", "CORE_AREA y0"),
    ("export CORE_AREA = 4.80 4.20 27.84 29.40\n", "", "CORE_AREA missing"),
    ("export DESIGN_NAME = IG_SPINE", "export DESIGN_NAME = IG_OTHER", "DESIGN_NAME"),
])
def test_block_setting_off_the_spec_fails(worker_dir, old, new, word):
    d = worker_dir / "spec_block"
    if d.exists():
        shutil.rmtree(d)
    shutil.copytree(BLOCK_DIR, d)
    cfg = (d / "config.mk").read_text()
    assert old in cfg, old
    (d / "config.mk").write_text(cfg.replace(old, new, 1))
    faults = check_settings(SPEC, block=d)
    assert any(word in x for x in faults), faults


@pytest.mark.parametrize("edit, word", [
    (lambda s: s["clock"].pop("period"), "period"),
    (lambda s: s["clock"].__setitem__("period", -1.0), "clock.period"),
    (lambda s: s["clock"].__setitem__("period", "1ns"), "clock.period"),
    (lambda s: s["limits"].__setitem__("max_fanout", 8.5), "max_fanout"),
    (lambda s: s["derate"].__setitem__("early", 1.01), "derate"),
    (lambda s: s["io"].__setitem__("input_delay", 1.8), "io delays"),  # 1.8 + 0.2 = the period
    (lambda s: s["corners"][0]["layers"]["Metal2"].__setitem__("c", 0), "Metal2.c"),
])
def test_bad_spec_names_file_and_fault(worker_dir, edit, word):
    raw = yaml.safe_load(SPEC_FILE.read_text())
    edit(raw)
    f = worker_dir / "spec_bad.yaml"
    f.write_text(yaml.safe_dump(raw))
    with pytest.raises(SpecError) as e:
        load_spec(f)
    assert str(f) in str(e.value) and word in str(e.value)


def test_io_delays_just_inside_the_period_load(worker_dir):
    raw = yaml.safe_load(SPEC_FILE.read_text())
    raw["io"]["input_delay"] = raw["clock"]["period"] - raw["io"]["output_delay"] - 0.001
    f = worker_dir / "spec_io_inside.yaml"
    f.write_text(yaml.safe_dump(raw))
    assert load_spec(f)["io"]["input_delay"] == raw["io"]["input_delay"]


# ------------------------------------------------------------------ the limits judge
CLEAN = {"outputs": 5, "max_slew_slack": 0.45,
         "max_slew_limit": 0.5, "max_cap_slack": 0.04, "max_cap_limit": 0.05, "max_fanout_slack": 7.0,
         "max_fanout_limit": 8.0, "slew_violations": 0, "cap_violations": 0, "fanout_violations": 0}
# (output, setup slack, hold slack) as run.run_sta writes them: unequal, the least not first
ENDS = [("o0", 0.52, 0.70), ("o1", 0.46, 0.55), ("o2", 0.61, 0.47), ("o3", 0.49, 0.66), ("o4", 0.58, 0.52)]


def _sta(worker_dir, ends=None, **over) -> object:
    v = dict(CLEAN, **over)
    f = worker_dir / "spec_sta.txt"
    f.write_text("".join(f"{k} {x}\n" for k, x in v.items())
                 + "".join(f"endpoint {n} {a} {b}\n" for n, a, b in (ENDS if ends is None else ends)))
    return f


def _ends(name, setup=None, hold=None):
    """ENDS with one output's setup and/or hold slack replaced."""
    return [(n, setup if n == name and setup is not None else a, hold if n == name and hold is not None else b)
            for n, a, b in ENDS]


def test_limits_clean_passes(worker_dir):
    v = judge_limits(_sta(worker_dir), SPEC)
    assert v["ok"], v["faults"]
    assert (v["setup_slack"], v["hold_slack"]) == (0.46, 0.47)


@pytest.mark.parametrize("field, inside, past", [
    # worst = limit - slack, limit from STA (0.5 ns, 0.05 pF, 8); spec limits are the same values
    ("max_slew_slack", 0.0, -0.001),          # worst transition 0.500 passes, 0.501 fails
    ("max_cap_slack", 0.0, -0.0001),          # worst capacitance 0.0500 passes, 0.0501 fails
    ("max_fanout_slack", 0.0, -1.0),          # fanout 8 passes, 9 fails
])
def test_limit_just_inside_passes_just_past_fails(worker_dir, field, inside, past):
    assert judge_limits(_sta(worker_dir, **{field: inside}), SPEC)["ok"]
    v = judge_limits(_sta(worker_dir, **{field: past}), SPEC)
    assert not v["ok"] and v["faults"]


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("name", ["o0", "o4"])
def test_one_output_at_the_slack_limit(worker_dir, kind, name):
    """One output (first or last) at slack 0 passes, at -1 ps fails, the other outputs untouched."""
    v = judge_limits(_sta(worker_dir, _ends(name, **{kind: 0.0})), SPEC)
    assert v["ok"] and v[f"{kind}_slack"] == 0.0, v
    v = judge_limits(_sta(worker_dir, _ends(name, **{kind: -0.001})), SPEC)
    assert not v["ok"] and v[f"{kind}_slack"] == -0.001
    assert [f for f in v["faults"] if f"{kind} slack -0.0010" in f], v["faults"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_is_the_least_in_either_order(worker_dir, order):
    """Unequal slacks in both orders: the reported and judged slack is the least (a max in its place
    would report 0.61 / 0.70 and pass the negative one)."""
    ends = [("a", 0.61, -0.002), ("b", -0.003, 0.70)][::order]
    v = judge_limits(_sta(worker_dir, ends, outputs=2), SPEC)
    assert (v["setup_slack"], v["hold_slack"]) == (-0.003, -0.002)
    assert not v["ok"] and len([f for f in v["faults"] if "slack" in f]) == 2
    w = worst_slacks(ends)
    assert (w["setup_slack"], w["hold_slack"]) == (-0.003, -0.002)


@pytest.mark.parametrize("kind, col", [("setup", 1), ("hold", 2)])
@pytest.mark.parametrize("value", ["1e+30", "-1e+30", "nan", "inf"])
def test_an_output_without_a_path_fails(worker_dir, kind, col, value):
    """OpenSTA's slack of an output with no path of a kind (about 1e30), or not a number: that output
    is named, never read as a slack; the others stay as they are."""
    ends = [list(e) for e in ENDS]
    ends[2][col] = float(value)
    v = judge_limits(_sta(worker_dir, [tuple(e) for e in ends]), SPEC)
    assert not v["ok"] and f"no {kind} path to o2" in " ".join(v["faults"]), v["faults"]


@pytest.mark.parametrize("field", ["max_slew_limit", "max_cap_limit", "max_fanout_limit"])
@pytest.mark.parametrize("value", [0.0, 1e30, float("inf"), float("nan")])
def test_sta_without_a_limit_fails(worker_dir, field, value):
    """STA with no limit (0, about 1e30, infinite) or a limit that is not a number fails by name."""
    v = judge_limits(_sta(worker_dir, **{field: value}), SPEC)
    assert not v["ok"] and any(field in f for f in v["faults"]), v["faults"]


def test_a_slack_that_is_not_a_number_fails(worker_dir):
    v = judge_limits(_sta(worker_dir, max_slew_slack=float("nan")), SPEC)
    assert not v["ok"] and "max_slew_slack" in v["faults"][0]


@pytest.mark.parametrize("drop", ["max_transition", "max_capacitance", "max_fanout"])
def test_spec_without_a_limit_fails(worker_dir, drop):
    spec = copy.deepcopy(SPEC)
    del spec["limits"][drop]
    v = judge_limits(_sta(worker_dir), spec)
    assert not v["ok"] and drop in v["faults"][0]


def test_limit_judged_against_the_spec_not_the_sdc(worker_dir):
    """STA run with a looser limit than the spec: the worst value is still judged on the spec."""
    spec = copy.deepcopy(SPEC)
    f = _sta(worker_dir, max_slew_limit=1.0, max_slew_slack=0.499)  # worst 0.501 ns, STA limit 1.0
    v = judge_limits(f, spec)
    assert not v["ok"] and any("transition" in x for x in v["faults"])


@pytest.mark.parametrize("field", ["slew_violations", "cap_violations", "fanout_violations"])
def test_any_violation_count_fails(worker_dir, field):
    assert not judge_limits(_sta(worker_dir, **{field: 1}), SPEC)["ok"]


def test_unreadable_sta_result_fails(worker_dir):
    f = worker_dir / "spec_sta_bad.txt"
    f.write_text("setup_slack 0.4\n")
    v = judge_limits(f, SPEC)
    assert not v["ok"] and str(f) in v["faults"][0]
    v = judge_limits(worker_dir / "nothing.txt", SPEC)
    assert not v["ok"] and "missing" in v["faults"][0]
    v = judge_limits(_sta(worker_dir, [], outputs=0), SPEC)
    assert not v["ok"] and any("no constrained path" in x for x in v["faults"])
    v = judge_limits(_sta(worker_dir, ENDS[:4]), SPEC)          # one output's line lost
    assert not v["ok"] and "4 output slack lines for 5 outputs" in v["faults"][0]
    f = _sta(worker_dir)
    f.write_text(f.read_text() + "endpoint o9 0.5\n")            # a garbled line
    v = judge_limits(f, SPEC)
    assert not v["ok"] and "not understood" in v["faults"][0]
