"""Liberty text edits for planted faults (used by test_char_independent.py and test_verify_liberty.py):
each returns the text with one thing changed, so a test can write a damaged copy of a Liberty file."""
from __future__ import annotations

import re

import numpy as np

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def cell_span(text, cell):
    a = text.index(f"  cell ({cell}) {{")
    return a, text.index("\n  }\n", a) + 5


def in_cell(cell, fn):
    """A mutation of the whole text that edits only the group of `cell`."""
    def mutate(text):
        a, b = cell_span(text, cell)
        return text[:a] + fn(text[a:b]) + text[b:]
    return mutate


def _block(text, name, which=0):
    ms = list(re.finditer(rf"^(\s*){name} \(\w+\) \{{\n.*?^\1\}}", text, re.M | re.S))
    return ms[which]


def edit_values(text, name, fn):
    m = _block(text, name)
    blk = m.group(0)
    vm = re.search(r"values \( \\\n(.*?)\n(\s*)\);", blk, re.S)
    arr = np.array([[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', vm.group(1))])
    arr = fn(arr.copy())
    ind = re.match(r"\s*", vm.group(1)).group(0)
    rows = [ind + '"' + ", ".join(f"{x:.6g}" for x in r) + '"' for r in arr]
    new_vals = ", \\\n".join(rows) + " \\"
    blk2 = blk[:vm.start(1)] + new_vals + blk[vm.end(1):]
    return text[:m.start()] + blk2 + text[m.end():]


def set_entry(text, name, i, j, value):
    def f(a):
        a[i, j] = value
        return a
    return edit_values(text, name, f)


def swap_names(text, a, b):
    return re.sub(rf"\b({a}|{b}) \(", lambda m: (b if m.group(1) == a else a) + " (", text)


def reverse_index(text, name, idx):
    m = _block(text, name)
    blk = m.group(0)
    im = re.search(rf'{idx} \("([^"]*)"\)', blk)
    rev = ", ".join(reversed([x.strip() for x in im.group(1).split(",")]))
    blk2 = blk[:im.start(1)] + rev + blk[im.end(1):]
    return text[:m.start()] + blk2 + text[m.end():]


def min_for_max(a):
    lo, hi = np.unravel_index(a.argmin(), a.shape), np.unravel_index(a.argmax(), a.shape)
    a[lo], a[hi] = a[hi], a[lo]
    return a


def scale_attr(text, attr, k):
    return re.sub(rf"(\b{attr} : )([-0-9.eE]+);", lambda m: f"{m.group(1)}{float(m.group(2)) * k:.6g};",
                  text, count=1)


def leak_value(text, when, k):
    return re.sub(rf'(when : "{re.escape(when)}";\n\s*value : )([-0-9.eE]+);',
                  lambda m: f"{m.group(1)}{float(m.group(2)) * k:.6g};", text)


def swap_leak_states(text):
    return re.sub(r'when : "(!?A)";', lambda m: 'when : "%s";' % ("A" if m.group(1) == "!A" else "!A"), text)


def group_span(text, related, when=None, kind="timing", out=None):
    """(start, end) of the `kind` group of `related` (with `when`, or unconditional) in a cell's text."""
    for m in re.finditer(rf"^      {kind} \(\) \{{\n(.*?)^      \}}\n", text, re.M | re.S):
        body = m.group(1)
        if f'related_pin : "{related}";' not in body:
            continue
        w = re.search(r'when : "([^"]*)";', body)
        if (w.group(1) if w else None) != when:
            continue
        pin = re.match(r"    pin \((\w+)\)", text[text.rfind("    pin (", 0, m.start()):]).group(1)
        if out and pin != out:
            continue
        return m.start(), m.end()
    raise AssertionError(f"no {kind} group {related} when {when} (out {out})")


def in_group(related, when, fn, kind="timing", out=None):
    def mutate(text):
        a, b = group_span(text, related, when, kind, out)
        return text[:a] + fn(text[a:b]) + text[b:]
    return mutate


def both_groups(related, when, fn, out=None):
    """The same edit in the arc's timing and internal_power groups."""
    def mutate(text):
        for kind in ("timing", "internal_power"):
            text = in_group(related, when, fn, kind, out)(text)
        return text
    return mutate


def swap_conditions(related, w1, w2, out=None):
    """The `when` and `sdf_cond` of two conditional arcs exchanged (tables stay where they are): the
    other input(s) inverted in each."""
    def mutate(text):
        for kind in ("timing", "internal_power"):
            a1, b1 = group_span(text, related, w1, kind, out)
            a2, b2 = group_span(text, related, w2, kind, out)
            g1, g2 = text[a1:b1], text[a2:b2]
            c1 = re.search(r'        when : ".*?";\n        sdf_cond : ".*?";\n', g1).group(0)
            c2 = re.search(r'        when : ".*?";\n        sdf_cond : ".*?";\n', g2).group(0)
            g1, g2 = g1.replace(c1, c2), g2.replace(c2, c1)
            (a1, b1, g1), (a2, b2, g2) = sorted(((a1, b1, g1), (a2, b2, g2)))
            text = text[:a1] + g1 + text[b1:a2] + g2 + text[b2:]
        return text
    return mutate


def invert_condition(related, when, name, out=None):
    """One arc's `when` and `sdf_cond` with the other input `name` inverted (a duplicate state)."""
    def flip(g):
        g = re.sub(rf'(when : "[^"]*?)(!?)\b{name}\b', lambda m: m.group(1) + ("" if m.group(2) else "!") + name, g)
        return re.sub(rf"\b{name} == 1'b([01])", lambda m: f"{name} == 1'b{1 - int(m.group(1))}", g)
    return both_groups(related, when, flip, out)


def table_values(text, name):
    got = []
    edit_values(text, name, lambda a: got.append(a.copy()) or a)
    return got[0]


def row_min_slew_at_max(a):
    a[-1, :] = a[0, :]
    return a


def worst_to_least(related, whens, out):
    """The unconditional arc's tables replaced by the least of its states (min written for max)."""
    def mutate(text):
        for t in TABLES:
            kind = "timing" if t in TABLES[:4] else "internal_power"
            least = np.min([table_values(text[slice(*group_span(text, related, w, kind, out))], t)
                            for w in whens], axis=0)
            text = in_group(related, None, lambda g, t=t, v=least: edit_values(g, t, lambda _a: v.copy()), kind, out)(text)
        return text
    return mutate
