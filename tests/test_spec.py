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
    ("period", r"-period 1\.0000", "-period 1.0010"),
    ("period", r"-period 1\.0000", "-period 0.9990"),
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
])
def test_flow_setting_off_the_spec_fails(worker_dir, edit):
    name, old, new = edit
    d = worker_dir / "spec_overrides"
    if d.exists():
        shutil.rmtree(d)
    shutil.copytree(OVERRIDES, d)
    text = (d / name).read_text()
    assert old in text, f"{old!r} not in {name}"
    (d / name).write_text(text.replace(old, new, 1))
    faults = check_settings(SPEC, overrides=d)
    assert faults and any(name in x for x in faults), faults


def test_core_off_the_site_grid_fails(worker_dir):
    d = worker_dir / "spec_block"
    if d.exists():
        shutil.rmtree(d)
    shutil.copytree(BLOCK_DIR, d)
    cfg = (d / "config.mk").read_text()
    (d / "config.mk").write_text(re.sub(r"CORE_AREA = 4\.80 ", "CORE_AREA = 4.805 ", cfg))
    faults = check_settings(SPEC, block=d)
    assert any("CORE_AREA x0" in x for x in faults), faults


@pytest.mark.parametrize("edit, word", [
    (lambda s: s["clock"].pop("period"), "period"),
    (lambda s: s["clock"].__setitem__("period", -1.0), "clock.period"),
    (lambda s: s["clock"].__setitem__("period", "1ns"), "clock.period"),
    (lambda s: s["limits"].__setitem__("max_fanout", 8.5), "max_fanout"),
    (lambda s: s["derate"].__setitem__("early", 1.01), "derate"),
    (lambda s: s["io"].__setitem__("input_delay", 0.9), "io delays"),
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


# ------------------------------------------------------------------ the limits judge
CLEAN = {"outputs": 5, "setup_slack": 0.46, "hold_slack": 0.47, "max_slew_slack": 0.45,
         "max_slew_limit": 0.5, "max_cap_slack": 0.04, "max_cap_limit": 0.05, "max_fanout_slack": 7.0,
         "max_fanout_limit": 8.0, "slew_violations": 0, "cap_violations": 0, "fanout_violations": 0,
         "unconstrained_endpoints": 0}


def _sta(worker_dir, **over) -> object:
    v = dict(CLEAN, **over)
    f = worker_dir / "spec_sta.txt"
    f.write_text("".join(f"{k} {x}\n" for k, x in v.items()))
    return f


def test_limits_clean_passes(worker_dir):
    v = judge_limits(_sta(worker_dir), SPEC)
    assert v["ok"], v["faults"]


@pytest.mark.parametrize("field, inside, past", [
    # worst = limit - slack, limit from STA (0.5 ns, 0.05 pF, 8); spec limits are the same values
    ("max_slew_slack", 0.0, -0.001),          # worst transition 0.500 passes, 0.501 fails
    ("max_cap_slack", 0.0, -0.0001),          # worst capacitance 0.0500 passes, 0.0501 fails
    ("max_fanout_slack", 0.0, -1.0),          # fanout 8 passes, 9 fails
    ("setup_slack", 0.0, -0.001),             # at the spec period
    ("hold_slack", 0.0, -0.001),
])
def test_limit_just_inside_passes_just_past_fails(worker_dir, field, inside, past):
    assert judge_limits(_sta(worker_dir, **{field: inside}), SPEC)["ok"]
    v = judge_limits(_sta(worker_dir, **{field: past}), SPEC)
    assert not v["ok"] and v["faults"]


def test_limit_judged_against_the_spec_not_the_sdc(worker_dir):
    """STA run with a looser limit than the spec: the worst value is still judged on the spec."""
    spec = copy.deepcopy(SPEC)
    f = _sta(worker_dir, max_slew_limit=1.0, max_slew_slack=0.499)  # worst 0.501 ns, STA limit 1.0
    v = judge_limits(f, spec)
    assert not v["ok"] and any("transition" in x for x in v["faults"])


@pytest.mark.parametrize("field", ["slew_violations", "cap_violations", "fanout_violations", "unconstrained_endpoints"])
def test_any_violation_count_fails(worker_dir, field):
    assert not judge_limits(_sta(worker_dir, **{field: 1}), SPEC)["ok"]


def test_unreadable_sta_result_fails(worker_dir):
    f = worker_dir / "spec_sta_bad.txt"
    f.write_text("setup_slack 0.4\n")
    v = judge_limits(f, SPEC)
    assert not v["ok"] and str(f) in v["faults"][0]
    v = judge_limits(worker_dir / "nothing.txt", SPEC)
    assert not v["ok"] and "missing" in v["faults"][0]
    v = judge_limits(_sta(worker_dir, outputs=0, setup_slack=1e30, hold_slack=1e30), SPEC)
    assert not v["ok"] and "no constrained path" in v["faults"][0]
