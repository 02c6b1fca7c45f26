"""Liberty view: write lib/ig13_typ_1p20V_25C.lib from characterisation results, and read it back.

Writing is plain text from the dicts of itera_guard.char.nldm.characterize_cell. Reading uses the
liberty-parser package (a separate code path), so a file that cannot be read back is caught.

A pair (input, output) with several sensitising states of the other inputs (XOR2 A->Y, FA A->S,
FA A->CO) is written as an unconditional timing group (non_unate, or the common sense; every entry
the worst of the states) followed by one timing group per state with `when` and `sdf_cond`, each
positive_unate or negative_unate; internal_power likewise. A comment before them says why.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from itera_guard import ROOT
from itera_guard.char import nldm
from itera_guard.template import load as load_template

LIB_NAME = "ig13_typ_1p20V_25C"


class LibertyError(ValueError):
    pass


def expected_height(cell: str) -> float:
    """The prBoundary height a cell must have: the row height, or the level-shifter template's
    double height (tech/template.yaml level_shifter.height) for a cell of kind level_shifter."""
    from itera_guard import read_yaml
    tpl = load_template()
    spec = ROOT / "cells" / cell / "cell.yaml"
    if not spec.is_file():
        raise LibertyError(f"{spec}: missing (the cell's kind, so its height, is not known)")
    kind = (read_yaml(spec, LibertyError) or {}).get("kind")
    return tpl["level_shifter"]["height"] if kind == "level_shifter" else tpl.height


def cell_box(cell: str, gds_dir: Path | None) -> tuple[float, float, str]:
    """(width, height, source) from the prBoundary (189/4) of <gds_dir>/<cell>.gds, which must exist. The
    height must be the cell's template height (expected_height: one row, or two for a level shifter)."""
    tpl = load_template()
    h = expected_height(cell)
    gds = Path(gds_dir) / f"{cell}.gds" if gds_dir else None
    if gds and gds.is_file():
        import klayout.db as db
        ly = db.Layout()
        ly.read(str(gds))
        top = ly.cell(cell)
        if top is None:
            raise LibertyError(f"{gds}: no top cell {cell}")
        li = ly.find_layer(*tpl.layer("prBoundary"))
        box = top.dbbox_per_layer(li) if li is not None else db.DBox()
        if box.empty():
            raise LibertyError(f"{gds}: cell {cell} has no prBoundary 189/4 shape")
        if abs(box.height() - h) > 1e-6:
            what = "level-shifter template (two rows)" if h != tpl.height else "template"
            raise LibertyError(f"{gds}: prBoundary height {box.height()} != {what} {h}")
        return round(box.width(), 4), h, _rel(gds)
    raise LibertyError(f"{gds or cell}: layout missing: the area comes from its prBoundary (run the layout stage)")


def cell_width(cell: str, gds_dir: Path | None) -> tuple[float, str]:
    """Width from the prBoundary (189/4) of <gds_dir>/<cell>.gds (cell_box)."""
    w, _h, src = cell_box(cell, gds_dir)
    return w, src


def _rel(p) -> str:
    p = Path(p).resolve()
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)


def _netlist(p) -> str:
    """The netlist's file and what it holds, from its claim line (signoff.pex.describe)."""
    from ..signoff.pex import PexError, describe
    try:
        return f"{_rel(p)} ({describe(p)})"
    except PexError:
        return f"{_rel(p)} (no extraction claim: a schematic)"


def _num(v: float) -> str:
    return f"{v:.6g}"


def _table(name: str, template: str, tab, indent: str, idx1=None, idx2=None) -> list[str]:
    """A table group; indices nldm.SLEWS / nldm.LOADS unless given."""
    rows = [", ".join(_num(x) for x in r) for r in tab]
    out = [f"{indent}{name} ({template}) {{",
           f'{indent}  index_1 ("{", ".join(_num(x) for x in (nldm.SLEWS if idx1 is None else idx1))}");',
           f'{indent}  index_2 ("{", ".join(_num(x) for x in (nldm.LOADS if idx2 is None else idx2))}");',
           f"{indent}  values ( \\"]
    out += [f'{indent}    "{r}"' + (", \\" if k < len(rows) - 1 else " \\") for k, r in enumerate(rows)]
    out += [f"{indent}  );", f"{indent}}}"]
    return out


def _pg_pins(ind: str) -> list[str]:
    return [f"{ind}pg_pin (VDD) {{", f"{ind}  pg_type : primary_power;", f"{ind}  voltage_name : VDD;",
            f"{ind}}}", f"{ind}pg_pin (VSS) {{", f"{ind}  pg_type : primary_ground;",
            f"{ind}  voltage_name : VSS;", f"{ind}}}"]


def _condition(arc: dict) -> list[str]:
    if not arc.get("when"):
        return []
    return [f'        when : "{arc["when"]}";', f'        sdf_cond : "{arc["sdf_cond"]}";']


def _why(arc: dict, arcs: list[dict]) -> list[str]:
    """The comment before the unconditional arc of a pair that also has conditional arcs."""
    if arc.get("when") or not arc.get("states"):
        return []
    conds = [a for a in arcs if a.get("when") and (a["related_pin"], a["pin"]) ==
             (arc["related_pin"], arc["pin"])]
    names = list(conds[0]["side"])
    states = ", ".join("".join(str(a["side"][n]) for n in names) for a in conds)
    pair, who = f"{arc['related_pin']}->{arc['pin']}", f"{','.join(names)} = {states}"
    if arc["sense"] == "non_unate":
        why = (f"{pair} is non-unate: split by its sensitising states ({who}) into conditional arcs, "
               "each unate")
    else:
        why = (f"{pair} is {arc['sense']} in each of its sensitising states ({who}), but each state "
               "switches the output through other transistors (other delays): one conditional arc "
               "per state")
    return [f"      /* {why}; this unconditional arc holds the worst of them entry by entry. */"]


def _library_head(name: str, comment: str, temp: float, vdd: float, voltages, slews, loads,
                  d_tpl: str, p_tpl: str) -> list[str]:
    """The library group's opening, shared by the logic and the level-shifter libraries: units, the
    nominal corner (vdd: the voltage of the operating conditions), voltage_map per (name, V),
    thresholds and the table templates over (slews, loads)."""
    idx1 = ", ".join(_num(x) for x in slews)
    idx2 = ", ".join(_num(x) for x in loads)
    return [
        f"library ({name}) {{",
        f'  comment : "{comment}";',
        "  delay_model : table_lookup;",
        "  in_place_swap_mode : match_footprint;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1uA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1pW";',
        "  capacitive_load_unit (1, pf);",
        "  nom_process : 1;",
        f"  nom_temperature : {_num(temp)};",
        f"  nom_voltage : {_num(vdd)};",
    ] + [f"  voltage_map ({n}, {_num(v)});" for n, v in voltages] + [
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {_num(temp)};",
        f"    voltage : {_num(vdd)};",
        "    tree_type : balanced_tree;",
        "  }",
        f"  default_operating_conditions : {name};",
        f"  input_threshold_pct_rise : {_num(nldm.DELAY_TH * 100)};",
        f"  input_threshold_pct_fall : {_num(nldm.DELAY_TH * 100)};",
        f"  output_threshold_pct_rise : {_num(nldm.DELAY_TH * 100)};",
        f"  output_threshold_pct_fall : {_num(nldm.DELAY_TH * 100)};",
        f"  slew_lower_threshold_pct_rise : {_num(nldm.SLEW_LO * 100)};",
        f"  slew_lower_threshold_pct_fall : {_num(nldm.SLEW_LO * 100)};",
        f"  slew_upper_threshold_pct_rise : {_num(nldm.SLEW_HI * 100)};",
        f"  slew_upper_threshold_pct_fall : {_num(nldm.SLEW_HI * 100)};",
        "  slew_derate_from_library : 1;",
        f"  default_max_transition : {_num(slews[-1])};",
        "  default_fanout_load : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_leakage_power_density : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_inout_pin_cap : 0;",
        f"  lu_table_template ({d_tpl}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{idx1}");',
        f'    index_2 ("{idx2}");',
        "  }",
        f"  power_lut_template ({p_tpl}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{idx1}");',
        f'    index_2 ("{idx2}");',
        "  }",
    ]


def liberty_text(chars: list[dict], physical: list[str], gds_dir: Path | None) -> str:
    tpl = load_template()
    h = tpl.height
    corner = {(c["voltage"], c["temperature"]) for c in chars}
    if len(corner) != 1:
        raise LibertyError(f"characterisation results mix corners {sorted(corner)}")
    vdd, temp = corner.pop()
    n_s, n_l = len(nldm.SLEWS), len(nldm.LOADS)
    d_tpl, p_tpl = f"delay_{n_s}x{n_l}", f"energy_{n_s}x{n_l}"
    cap_s, cap_l = nldm.SLEWS[nldm.CAP_POINT[0]], nldm.LOADS[nldm.CAP_POINT[1]]
    L = [
        "/* Itera-Guard ig13 standard cells, IHP SG13G2, typical corner (mos_tt, 1.20 V, 25 C).",
        " * Generated by itera_guard.views.liberty from ngspice runs of each cell's netlist",
        " * (netlist files are named in each cell's comment); an edit fails the regeneration compare.",
        " * Conventions: delays 50 % input to 50 % output; transitions 20-80 % (slew_derate 1);",
        " * input stimulus a linear ramp whose 0-100 % time is the 20-80 % transition / 0.6.",
        " * Internal energy per output edge (pJ): (E_VDD + E_VSS)/2 - C_load * VDD^2 / 2 over the",
        f" * edge window: from the edge start for the full ramp + {_num(nldm.SETTLE_BASE)} ns + "
        f"{_num(nldm.SETTLE_PER_PF)} ns/pF * C_load.",
        " * Pin capacitance: charge into the pin during its ramp / VDD at input",
        f" * transition {cap_s} ns, load {cap_l} pF, the largest over the pin's arcs and states.",
        " * Leakage: VDD * I(VDD) at DC per input state; cell_leakage_power is their mean.",
        " * Conditional arcs: one per sensitising state of the other inputs (when, sdf_cond), each",
        " * unate; the unconditional arc of the same pair holds, entry by entry, the largest value of",
        " * its conditional arcs (delay, transition, internal energy).",
        " * max_capacitance and max_transition are the largest characterised load and input",
        " * transition (index_2 and index_1 of the tables): STA never extrapolates past them. */",
    ] + _library_head(LIB_NAME, "Itera-Guard radiation-hardened cells for IHP SG13G2", temp, vdd,
                      [("VDD", vdd), ("VSS", 0)], nldm.SLEWS, nldm.LOADS, d_tpl, p_tpl)
    for c in sorted(chars, key=lambda c: c["cell"]):
        w, src = cell_width(c["cell"], gds_dir)
        leak = c["leakage"]
        L += [f"  cell ({c['cell']}) {{",
              f"    /* netlist {_netlist(c['netlist'])}; width {w} um from {src} */",
              f"    area : {_num(w * h)};",
              f"    cell_leakage_power : {_num(sum(v for _, v in leak) / len(leak))};"]
        for when, v in leak:
            L += ["    leakage_power () {", f'      when : "{when}";', f"      value : {_num(v)};",
                  "      related_pg_pin : VDD;", "    }"]
        L += _pg_pins("    ")
        for p, caps in sorted(c["pins"].items()):
            L += [f"    pin ({p}) {{", "      direction : input;",
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  f"      capacitance : {_num(caps['capacitance'])};",
                  f"      rise_capacitance : {_num(caps['rise_capacitance'])};",
                  f"      fall_capacitance : {_num(caps['fall_capacitance'])};",
                  f"      max_transition : {_num(nldm.SLEWS[-1])};", "    }"]
        for o in sorted({a["pin"] for a in c["arcs"]}):
            arcs = [a for a in c["arcs"] if a["pin"] == o]
            L += [f"    pin ({o}) {{", "      direction : output;",
                  f'      function : "{c["functions"][o]}";',
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  f"      max_capacitance : {_num(nldm.LOADS[-1])};"]
            for a in arcs:
                L += _why(a, c["arcs"])
                L += ["      timing () {", f'        related_pin : "{a["related_pin"]}";']
                L += _condition(a)
                L += [f"        timing_sense : {a['sense']};", "        timing_type : combinational;"]
                for t in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    L += _table(t, d_tpl, a[t], "        ")
                L += ["      }"]
            for a in arcs:
                L += ["      internal_power () {", f'        related_pin : "{a["related_pin"]}";']
                L += _condition(a)
                for t in ("rise_power", "fall_power"):
                    L += _table(t, p_tpl, a[t], "        ")
                L += ["      }"]
            L += ["    }"]
        L += ["  }"]
    for cell in sorted(physical):
        w, src = cell_width(cell, gds_dir)
        L += [f"  cell ({cell}) {{",
              f"    /* physical only (well/substrate tie, row filler); width {w} um from {src} */",
              f"    area : {_num(w * h)};", "    cell_leakage_power : 0;",
              "    dont_touch : true;", "    dont_use : true;", "    is_filler_cell : true;"]
        L += _pg_pins("    ")
        L += ["  }"]
    L += ["}", ""]
    return "\n".join(L)


def write_liberty(path: Path, chars: list[dict], physical: list[str], gds_dir: Path | None) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty_text(chars, physical, gds_dir))
    read_liberty(path)  # a file that cannot be read back is not kept
    from itera_guard.verify.resim import range_faults
    faults = range_faults(path)
    if faults:
        raise LibertyError("; ".join(faults))
    return path


# ---------------------------------------------------------------- level shifters (two supplies)

def ls_lib_name(vddl: float) -> str:
    """ig13_ls_typ_1p20V_0p40V_25C for VddL 0.40 V (tt, VddH 1.20 V, 25 C)."""
    return f"ig13_ls_typ_1p20V_{vddl:.2f}V_25C".replace(f"{vddl:.2f}V", f"{vddl:.2f}V".replace(".", "p"))


def _ls_header(vddl: float, vddh: float) -> list[str]:
    from itera_guard.char import ls_nldm as ls
    cap_s, cap_l = ls.SLEWS[ls.CAP_POINT[0]], ls.LOADS[ls.CAP_POINT[1]]
    return [
        f"/* Itera-Guard ig13 level shifters VddL -> VddH, IHP SG13G2, typical corner (mos_tt, VddH "
        f"{_num(vddh)} V, VddL {vddl:.2f} V, 25 C).",
        " * Generated by itera_guard.views.liberty (characterisation itera_guard.char.ls_nldm) from ngspice",
        " * runs of each cell's netlist (named in its comment); an edit fails the regeneration compare.",
        f" * Each cell here converts at VddL {vddl:.2f} V on the conversion bench (itera_guard.shifters.bench,",
        " * 1 MHz) before it is characterised.",
        " * Input A is in the VddL domain, output Y in the VddH domain; thresholds are percentages of the",
        " * pin's own supply: delays 50 % of VddL at A to 50 % of VddH at Y; transitions 20-80 % (of VddL",
        " * at A, of VddH at Y; slew_derate 1); input stimulus a linear ramp 0..VddL whose 0-100 % time is",
        " * the 20-80 % transition / 0.6.",
        f" * Periodic operation: A is a square wave of half period {_num(ls.HALF_PERIOD)} ns (1 MHz) from the DC",
        f" * state A = 0; the tables hold the edges of period {ls.PRE_PERIODS + 1} (the first period settles the",
        " * diode-connected nodes, which creep during a long hold: the first edge after a long hold is a few",
        " * % slower, 3 % for the rise and 10 % for the fall at VddL 0.40 V; reports/ls_diode.md).",
        " * Internal energy per output edge (pJ), over the half period from the edge start: E_VddH + E_VddL",
        " * (supply voltage * charge drawn, both supplies) - the cell's DC leakage power of the state the edge",
        " * ends in * the half period - C_load * VddH^2 on a rising Y (0 on a falling Y); STA adds",
        " * C_load * VddH^2 / 2 per transition itself. Not split per supply (no related_pg_pin).",
        f" * Pin capacitance of A: charge into A during its ramp / VddL at input transition {_num(cap_s)} ns,",
        f" * load {_num(cap_l)} pF.",
        " * Leakage: Vx * I(Vx) at DC per input state and supply (related_pg_pin); cell_leakage_power is the",
        " * mean over the states of their sums.",
        " * max_capacitance and max_transition are the largest characterised load and input transition. */",
    ]


def ls_liberty_text(chars: list[dict], vddl: float, gds_dir: Path | None) -> str:
    """One Liberty library of level shifters at one VddL from itera_guard.char.ls_nldm results."""
    from itera_guard.char import ls_nldm as ls
    if not chars:
        raise LibertyError(f"no level shifter characterised at VddL {vddl} V")
    corner = {(c["vddh"], c["temperature"], c["vddl"]) for c in chars}
    if len(corner) != 1:
        raise LibertyError(f"level-shifter results mix corners {sorted(corner)}")
    vddh, temp, v = corner.pop()
    if abs(v - vddl) > 1e-9:
        raise LibertyError(f"level-shifter results at VddL {v} V written to a VddL {vddl} V library")
    name = ls_lib_name(vddl)
    n_s, n_l = len(ls.SLEWS), len(ls.LOADS)
    d_tpl, p_tpl = f"ls_delay_{n_s}x{n_l}", f"ls_energy_{n_s}x{n_l}"
    L = _ls_header(vddl, vddh) + _library_head(name, "Itera-Guard level shifters for IHP SG13G2", temp, vddh,
                      [("VddH", vddh), ("VddL", vddl), ("VSS", 0)], ls.SLEWS, ls.LOADS, d_tpl, p_tpl)
    for c in sorted(chars, key=lambda c: c["cell"]):
        w, h, src = cell_box(c["cell"], gds_dir)
        leak = c["leakage"]          # [(when, {"VddH": pW, "VddL": pW})]
        L += [f"  cell ({c['cell']}) {{",
              f"    /* netlist {_netlist(c['netlist'])}; {w} um x {h} um (double height) from {src} */",
              f"    area : {_num(w * h)};",
              "    is_level_shifter : true;",
              "    level_shifter_type : LH;",
              f"    cell_leakage_power : {_num(sum(sum(v.values()) for _, v in leak) / len(leak))};"]
        for when, v in leak:
            for pg in ("VddH", "VddL"):
                L += ["    leakage_power () {", f'      when : "{when}";', f"      value : {_num(v[pg])};",
                      f"      related_pg_pin : {pg};", "    }"]
        L += ["    pg_pin (VddH) {", "      pg_type : primary_power;", "      voltage_name : VddH;",
              "      std_cell_main_rail : true;", "    }",
              "    pg_pin (VddL) {", "      pg_type : primary_power;", "      voltage_name : VddL;", "    }",
              "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]
        caps = c["pins"]["A"]
        L += ["    pin (A) {", "      direction : input;", "      level_shifter_data_pin : true;",
              "      input_signal_level : VddL;",
              "      related_power_pin : VddL;", "      related_ground_pin : VSS;",
              f"      capacitance : {_num(caps['capacitance'])};",
              f"      rise_capacitance : {_num(caps['rise_capacitance'])};",
              f"      fall_capacitance : {_num(caps['fall_capacitance'])};",
              f"      max_transition : {_num(ls.SLEWS[-1])};", "    }"]
        (a,) = c["arcs"]
        L += ["    pin (Y) {", "      direction : output;", f'      function : "{c["functions"]["Y"]}";',
              "      output_signal_level : VddH;",
              "      related_power_pin : VddH;", "      related_ground_pin : VSS;",
              f"      max_capacitance : {_num(ls.LOADS[-1])};",
              "      timing () {", f'        related_pin : "{a["related_pin"]}";',
              f"        timing_sense : {a['sense']};", "        timing_type : combinational;"]
        for t in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            L += _table(t, d_tpl, a[t], "        ", ls.SLEWS, ls.LOADS)
        L += ["      }", "      internal_power () {", f'        related_pin : "{a["related_pin"]}";']
        for t in ("rise_power", "fall_power"):
            L += _table(t, p_tpl, a[t], "        ", ls.SLEWS, ls.LOADS)
        L += ["      }", "    }", "  }"]
    L += ["}", ""]
    return "\n".join(L)


def write_ls_liberty(path: Path, chars: list[dict], vddl: float, gds_dir: Path | None) -> Path:
    """Write, read back, and refuse a file whose level-shifter attributes or ranges are faulty."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(ls_liberty_text(chars, vddl, gds_dir))
    read_liberty(path)
    from itera_guard.verify.resim import range_faults
    faults = range_faults(path) + level_shifter_faults(path, vddl)
    if faults:
        raise LibertyError("; ".join(faults))
    return path


def voltage_map(path: Path) -> dict[str, float]:
    """{voltage name: V} of the library's voltage_map attributes (a name twice is an error)."""
    from liberty.parser import parse_liberty
    try:
        lib = parse_liberty(Path(path).read_text())
    except FileNotFoundError:
        raise LibertyError(f"{path}: Liberty file not found") from None
    except Exception as e:
        raise LibertyError(f"{path}: not valid Liberty: {e}") from None
    res: dict[str, float] = {}
    for v in lib.get_attributes("voltage_map"):
        if len(v) != 2:
            raise LibertyError(f"{path}: voltage_map {v} is not (name, value)")
        n = str(v[0]).strip('"')
        if n in res:
            raise LibertyError(f"{path}: voltage_map names {n} twice")
        res[n] = float(v[1])
    return res


LS_SUPPLIES = {"VddL": "primary_power", "VddH": "primary_power", "VSS": "primary_ground"}


def level_shifter_faults(path: Path, vddl: float, vddh: float = 1.2, cells=None) -> list[str]:
    """The level-shifter view's attributes, cell by cell (every cell of the file is a shifter):
    voltage_map VddL = vddl, VddH = vddh, VSS = 0; pg_pin VddL, VddH (primary_power, VddH the
    std_cell_main_rail) and VSS (primary_ground), each with its own voltage_name; is_level_shifter true,
    level_shifter_type LH; input A: level_shifter_data_pin true, input_signal_level VddL,
    related_power_pin VddL, related_ground_pin VSS; output Y: related_power_pin VddH, related_ground_pin
    VSS, output_signal_level VddH; leakage_power per state of A and per supply (related_pg_pin
    VddL and VddH), cell_leakage_power the mean over the states of their sums. cells: judge only these
    (default: every cell of the file)."""
    names = None if cells is None else list(cells)
    try:
        cells = read_liberty(path)
        vm = voltage_map(path)
    except LibertyError as e:
        return [str(e)]
    faults = []
    want = {"VddL": vddl, "VddH": vddh, "VSS": 0.0}
    for n, v in want.items():
        if n not in vm:
            faults.append(f"{path}: voltage_map has no {n}")
        elif abs(vm[n] - v) > 1e-9:
            faults.append(f"{path}: voltage_map {n} {vm[n]:g} V, expected {v:g} V")
    if not cells:
        faults.append(f"{path}: no cell")
    for name in sorted(cells) if names is None else names:
        if name not in cells:
            faults.append(f"{path}: no cell {name}")
            continue
        c, where = cells[name], f"{path}: {name}"
        ca = c["cell_attrs"]
        if ca.get("is_level_shifter") != "true":
            faults.append(f"{where}: is_level_shifter is {ca.get('is_level_shifter', 'missing')}, not true")
        if ca.get("level_shifter_type") != "LH":
            faults.append(f"{where}: level_shifter_type is {ca.get('level_shifter_type', 'missing')}, not LH")
        if sorted(c["pg"]) != sorted(LS_SUPPLIES):
            faults.append(f"{where}: pg_pins {sorted(c['pg'])}, expected {sorted(LS_SUPPLIES)}")
        for pg, typ in LS_SUPPLIES.items():
            g = c["pg"].get(pg, {})
            if pg in c["pg"] and g.get("pg_type") != typ:
                faults.append(f"{where}: pg_pin {pg} pg_type {g.get('pg_type')}, expected {typ}")
            if pg in c["pg"] and g.get("voltage_name") != pg:
                faults.append(f"{where}: pg_pin {pg} voltage_name {g.get('voltage_name')}, expected {pg}")
        mains = sorted(pg for pg, g in c["pg"].items() if g.get("std_cell_main_rail") == "true")
        if mains != ["VddH"]:
            faults.append(f"{where}: std_cell_main_rail on {mains or 'no pg_pin'}, expected VddH (the rows' rail)")
        a, y = c["pin_attrs"].get("A"), c["pin_attrs"].get("Y")
        if a is None or y is None or sorted(c["pins"]) != ["A"] or sorted(c["outputs"]) != ["Y"]:
            faults.append(f"{where}: pins {sorted(c['pins'])} -> {sorted(c['outputs'])}, expected A -> Y")
            continue
        for attr, v in (("level_shifter_data_pin", "true"), ("input_signal_level", "VddL"),
                        ("related_power_pin", "VddL"), ("related_ground_pin", "VSS")):
            if a.get(attr) != v:
                faults.append(f"{where}: pin A {attr} is {a.get(attr, 'missing')}, expected {v}")
        for attr, v in (("related_power_pin", "VddH"), ("related_ground_pin", "VSS")):
            if y.get(attr) != v:
                faults.append(f"{where}: pin Y {attr} is {y.get(attr, 'missing')}, expected {v}")
        if y.get("output_signal_level") != "VddH":
            faults.append(f"{where}: pin Y output_signal_level is {y.get('output_signal_level', 'missing')}, "
                          f"expected VddH")
        if c["functions"].get("Y") != "A":
            faults.append(f"{where}: Y function {c['functions'].get('Y')}, expected A")
        keys = sorted(c["leakage_pg"], key=str)
        want_keys = sorted(((w, pg) for w in ("!A", "A") for pg in ("VddH", "VddL")), key=str)
        if keys != want_keys:
            faults.append(f"{where}: leakage_power groups {keys}, expected one per state of A and supply "
                          f"{want_keys}")
        elif c["cell_leakage"] is None:
            faults.append(f"{where}: no cell_leakage_power")
        elif abs(c["cell_leakage"] - sum(c["leakage"].values()) / 2) > 1e-5 * max(1.0, abs(c["cell_leakage"])):
            faults.append(f"{where}: cell_leakage_power {c['cell_leakage']:g} is not the mean of the states "
                          f"{sum(c['leakage'].values()) / 2:g}")
    return faults


# ---------------------------------------------------------------- reading (liberty-parser)

CELL_ATTRS = ("is_level_shifter", "level_shifter_type")
PIN_ATTRS = ("related_power_pin", "related_ground_pin", "level_shifter_data_pin", "input_signal_level",
             "output_signal_level")
PG_ATTRS = ("pg_type", "voltage_name", "std_cell_main_rail")


def read_liberty(path: Path) -> dict:
    """{cell: {area, leakage{when: v}, cell_leakage, pins{input: {capacitance, rise_capacitance,
    fall_capacitance, max_transition}}, outputs{output: {max_capacitance}}, functions{output: text},
    arcs{(from, to): {sense, tables}}, cond_arcs{(from, to, when): {sense, sdf_cond, tables}}}}.
    `arcs` holds the unconditional timing/internal_power groups, `cond_arcs` those with a `when`.
    Also (text, for multi-supply cells): cell_attrs{CELL_ATTRS}, pin_attrs{pin: {PIN_ATTRS}},
    pg{pg_pin: {PG_ATTRS}}, leakage_pg{(when, related_pg_pin or None): value}; a state's `leakage` is
    the sum of its groups (one per supply)."""
    from liberty.parser import parse_liberty
    path = Path(path)
    try:
        lib = parse_liberty(path.read_text())
    except FileNotFoundError:
        raise LibertyError(f"{path}: Liberty file not found") from None
    except Exception as e:  # the parser raises several kinds
        raise LibertyError(f"{path}: not valid Liberty: {e}") from None
    cells = {}
    for cg in lib.get_groups("cell"):
        name = str(cg.args[0]).strip('"')
        lk = cg.get("cell_leakage_power")   # None when missing: judged as missing, never read as 0
        c = dict(area=float(cg["area"]), cell_leakage=None if lk is None else float(lk),
                 leakage={}, pins={}, outputs={}, arcs={}, cond_arcs={}, functions={},
                 pg_pins=sorted(str(g.args[0]).strip('"') for g in cg.get_groups("pg_pin")))
        # multi-supply cells (level shifters): cell and pin attributes as text, pg_pin groups, and
        # leakage per (when, related_pg_pin); "leakage" holds per state the sum over its groups
        c.update(cell_attrs={k: _text(cg[k]) for k in CELL_ATTRS if k in cg}, pin_attrs={}, leakage_pg={},
                 pg={str(g.args[0]).strip('"'): {k: _text(g[k]) for k in PG_ATTRS if k in g}
                     for g in cg.get_groups("pg_pin")})
        for lg in cg.get_groups("leakage_power"):
            when = _text(lg["when"])
            key = (when, _text(lg["related_pg_pin"]) if "related_pg_pin" in lg else None)
            if key in c["leakage_pg"]:
                raise LibertyError(f"{path}: {name}: two leakage_power groups for when \"{when}\" and "
                                   f"related_pg_pin {key[1]}")
            c["leakage_pg"][key] = float(lg["value"])
            c["leakage"][when] = c["leakage"].get(when, 0.0) + float(lg["value"])
        for pg in cg.get_groups("pin"):
            p = str(pg.args[0]).strip('"')
            c["pin_attrs"][p] = {k: _text(pg[k]) for k in PIN_ATTRS if k in pg}
            d = _text(pg["direction"])
            if d == "input":
                c["pins"][p] = {k: float(pg[k]) for k in
                                ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition")
                                if k in pg}
            elif d == "output":
                c["outputs"][p] = {k: float(pg[k]) for k in ("max_capacitance",) if k in pg}
            if "function" in pg:
                c["functions"][p] = _text(pg["function"])
            for kind, tables in (("timing", ("cell_rise", "cell_fall", "rise_transition", "fall_transition")),
                                 ("internal_power", ("rise_power", "fall_power"))):
                for tg in pg.get_groups(kind):
                    arc = _arc(c, tg, p, path, name)
                    if kind == "timing":
                        arc["sense"] = _text(tg["timing_sense"])
                    for t in tables:
                        if t in arc:
                            raise LibertyError(f"{path}: {name} {_arc_name(tg, p)}: two {t} tables")
                        arc[t] = _read_table(tg, t, path)
        cells[name] = c
    return cells


def _text(v) -> str:
    return str(v).strip().strip('"')


def _arc_name(group, pin: str) -> str:
    w = f' when "{_text(group["when"])}"' if "when" in group else ""
    return f"{_text(group['related_pin'])}->{pin}{w}"


def _arc(cell: dict, group, pin: str, path: Path, name: str) -> dict:
    """The arc dict a timing or internal_power group belongs to (unconditional or by its when)."""
    if "related_pin" not in group:
        raise LibertyError(f"{path}: {name} pin {pin}: a timing/internal_power group without related_pin")
    rp = _text(group["related_pin"])
    if "when" not in group:
        return cell["arcs"].setdefault((rp, pin), {})
    arc = cell["cond_arcs"].setdefault((rp, pin, _text(group["when"])), {})
    if "sdf_cond" in group:
        sdf = _text(group["sdf_cond"])
        if arc.setdefault("sdf_cond", sdf) != sdf:
            raise LibertyError(f"{path}: {name} {_arc_name(group, pin)}: sdf_cond '{sdf}' and "
                               f"'{arc['sdf_cond']}' in two groups of one arc")
    return arc


def library_attributes(path: Path) -> dict:
    """Library-level numeric attributes that judges need (default_max_transition)."""
    from liberty.parser import parse_liberty
    try:
        lib = parse_liberty(Path(path).read_text())
    except Exception as e:
        raise LibertyError(f"{path}: not valid Liberty: {e}") from None
    return {k: float(lib[k]) for k in ("default_max_transition",) if k in lib}


def _read_table(group, name: str, path: Path) -> dict:
    g = group.get_groups(name)
    if len(g) != 1:
        raise LibertyError(f"{path}: expected one {name} table, found {len(g)}")
    t = g[0]
    return dict(index_1=np.array(t.get_array("index_1")).ravel(),
                index_2=np.array(t.get_array("index_2")).ravel(),
                values=np.array(t.get_array("values")))


def lookup(table: dict, slew: float, load: float) -> float:
    """Bilinear interpolation in a table by its index values (as STA does inside the grid)."""
    i1, i2, v = table["index_1"], table["index_2"], table["values"]
    if v.shape != (len(i1), len(i2)):
        raise LibertyError(f"table shape {v.shape} does not match its indices")
    rows = [np.interp(load, i2, r) if np.all(np.diff(i2) > 0) else _bad_index() for r in v]
    if not np.all(np.diff(i1) > 0):
        _bad_index()
    return float(np.interp(slew, i1, rows))


def _bad_index():
    raise LibertyError("table index is not strictly increasing")
