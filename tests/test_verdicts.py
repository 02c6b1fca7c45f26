"""The verdicts over several items (sign-off: DRC tops, LVS, PEX, kpex and extraction gate per cell,
the row LVS, no-kit-copy, template; block: its eight gates): passing only when every item passes,
and with exactly one item failing (each in turn) failing by that item's name, the rest untouched.
A missing item or section fails too. Run on the build's own verdicts (all pass) and on copies."""
from __future__ import annotations

import copy
import json

import pytest

from itera_guard import ROOT
from itera_guard.flow.block import GATES, failing_gates
from itera_guard.signoff import SECTIONS, SINGLE, failing_parts

BUILD = ROOT / "build"


def _read(f):
    if not f.is_file():
        pytest.fail(f"{f} missing: run `make lib` first")
    return json.loads(f.read_text())


@pytest.fixture(scope="module")
def signoff():
    return _read(BUILD / "signoff" / "verdicts.json")


@pytest.fixture(scope="module")
def block():
    return _read(BUILD / "flow" / "verdict.json")


def test_build_signoff_passes_item_by_item(signoff):
    assert signoff["pass"] is True and failing_parts(signoff) == []


def _items(v):
    for sec in SECTIONS:
        for k in v[sec]:
            yield sec, k
    for sec in SINGLE:
        yield sec, None


def test_each_signoff_item_failing_alone_is_named(signoff):
    n = 0
    for sec, k in _items(signoff):
        bad = copy.deepcopy(signoff)
        (bad[sec][k] if k else bad[sec])["pass"] = False
        assert failing_parts(bad) == [f"{sec} {k}" if k else sec]
        n += 1
    assert n >= 20          # 4 DRC tops, 6 LVS, 6 PEX, 5 kpex, 5 extraction gates, row LVS, no-kit-copy


@pytest.mark.parametrize("value", [None, 0, "true", "yes"])
def test_a_pass_that_is_not_true_fails(signoff, value):
    bad = copy.deepcopy(signoff)
    bad["lvs"]["FA_X1"]["pass"] = value
    assert failing_parts(bad) == ["lvs FA_X1"]
    del bad["lvs"]["FA_X1"]["pass"]
    assert failing_parts(bad) == ["lvs FA_X1"]


def test_one_template_fault_or_a_lost_section_fails(signoff):
    bad = copy.deepcopy(signoff)
    bad["template"]["XOR2_X1"] = ["planted: pin Y label off its metal"]
    assert failing_parts(bad) == ["template XOR2_X1"]
    for sec in (*SECTIONS, *SINGLE, "template"):
        bad = copy.deepcopy(signoff)
        del bad[sec]
        assert failing_parts(bad) == [f"{sec} (missing)" if sec in (*SECTIONS, "template") else sec], sec


def test_build_block_passes_gate_by_gate(block):
    assert block["ok"] is True and failing_gates(block["gates"]) == []
    assert sorted(block["gates"]) == sorted(GATES)


@pytest.mark.parametrize("gate", GATES)
def test_each_block_gate_failing_alone_is_named(block, gate):
    bad = copy.deepcopy(block["gates"])
    bad[gate]["ok"] = False
    assert failing_gates(bad) == [gate]
    bad[gate]["ok"] = 1
    assert failing_gates(bad) == [gate]
    del bad[gate]
    assert failing_gates(bad) == [gate]
