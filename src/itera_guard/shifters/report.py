"""reports/ls_diode.md and reports/ls_diode.png: the level shifters' sweep, checks and references.

Everything printed comes from the sweep rows (sweep.py), the acceptance verdict (accept.py), the
independent re-simulation (itera_guard.verify.ls_sweep) and the Monte Carlo check (mc.py); the paper's
figures are printed beside ours as references, not pass marks. The plot is drawn by matplotlib from the rows.
"""
from __future__ import annotations

from pathlib import Path

from itera_guard import ROOT

from . import sweep

PAPER = ("An Ultra-Low Voltage and Low-Energy Level Shifter in 28 nm UTBB-FDSOI (Sec. III-B, Table II; "
         "VddH 1 V, 27 C)")
REF = {  # the paper's figures (Table II, Sections III-IV): references only
    "floor": "39 mV (measured; 5 of 10 chips)",
    "e_200": "5.2 fJ (post-layout, 1 MHz)",
    "d_200": "10.1 ns (post-layout)",
    "p_200": "6.5 nW (post-layout)",
    "saved_200": "45 % (post-layout)",
    "area": "16.6 um2 (8.6 single-NWell)",
}
LABEL = {"tplh_ns": "tpLH ns", "tphl_ns": "tpHL ns", "e_ls_fj": "E shifter fJ", "e_total_fj": "E with load fJ",
         "pstat_nw": "Pstatic nW"}


def _f(v, digits=3) -> str:
    return "-" if v is None else f"{v:.{digits}g}"


def _low(rows, cell, corner) -> str:
    v = sweep.lowest(rows, cell, corner)
    return "none" if v is None else f"{v} mV"


def _row(rows, cell, corner, mv) -> list[str]:
    r = next(x for x in rows if (x["cell"], x["corner"], x["vddl_mv"]) == (cell, corner, mv))
    return ["yes" if r["works"] else "no"] + [_f(r[k]) for k in sweep.FIGURES]


def _paper_table(rows, areas) -> list[str]:
    cells = sorted(sweep.cells_of(rows), key=lambda c: (c != sweep.GOAL_CELL, c))
    L = [f"| figure | {PAPER} | " + " | ".join(f"{c} (tt)" for c in cells) + " |",
         "|---|---|" + "---|" * len(cells)]

    def at(c, k, mv=200):
        return sweep.figure(rows, c, "tt", mv, k)

    L.append("| lowest working VddL | " + REF["floor"] + " | " +
             " | ".join(_low(rows, c, "tt") for c in cells) + " |")
    L.append("| energy per transition at 0.2 V (shifter alone) | " + REF["e_200"] + " | " +
             " | ".join(_f(at(c, "e_ls_fj")) + " fJ" if at(c, "e_ls_fj") is not None else "does not work"
                        for c in cells) + " |")
    L.append("| delay at 0.2 V (tpLH / tpHL) | " + REF["d_200"] + " | " +
             " | ".join(f"{_f(at(c, 'tplh_ns'))} / {_f(at(c, 'tphl_ns'))} ns" if at(c, "works") else
                        "does not work" for c in cells) + " |")
    L.append("| static power at 0.2 V | " + REF["p_200"] + " | " +
             " | ".join(f"{_f(at(c, 'pstat_nw'))} nW" if at(c, "works") else "does not work" for c in cells) + " |")
    if {"LS_DIODE_X1", "LS_DIODE_NOTD_X1"} <= set(cells):
        both = [mv for mv in sweep.GRID_MV if at("LS_DIODE_X1", "works", mv) and at("LS_DIODE_NOTD_X1", "works", mv)]
        saved = []
        for mv in both:
            a, b = at("LS_DIODE_X1", "pstat_nw", mv), at("LS_DIODE_NOTD_X1", "pstat_nw", mv)
            saved.append(f"{(1 - a / b) * 100:.0f} % at {mv} mV")
        saved = saved or ["no VddL of the sweep where both work"]
        L.append("| static power saved by the top diodes (LS_DIODE_X1 against LS_DIODE_NOTD_X1) | " +
                 REF["saved_200"] + " at 0.2 V | " + " | ".join({"LS_DIODE_X1": "; ".join(saved),
                                                                 "LS_DIODE_NOTD_X1": "(the reference)"}.get(c, "-")
                                                                for c in cells) + " |")
    L.append("| area | " + REF["area"] + " | " +
             " | ".join(f"{w * h:.1f} um2 ({w:g} x {h:g})" for w, h in (areas[c] for c in cells)) + " |")
    return L


def extraction_words(cells, build_dir=ROOT / "build") -> str:
    """What the shifters' netlists hold, from their claim lines (one description, or an error)."""
    from itera_guard.signoff.pex import describe
    said = {describe(Path(build_dir) / "pex" / c / f"{c}.pex.spice") for c in [*cells, "INV_X1"]}
    if len(said) != 1:
        raise ValueError(f"the shifters' and the load's netlists hold different extractions: {sorted(said)}")
    return said.pop()


def markdown(rows, areas, accept_v=None, indep_lines=None, mc_lines=None, extraction=None,
             recheck_lines=None) -> str:
    cells = sweep.cells_of(rows)
    extraction = extraction or extraction_words(cells)
    corners = [k for k in sweep.CORNERS if any(r["corner"] == k for r in rows)]
    L = ["# Level shifters: acceptance sweep after extraction", "",
         f"Extracted netlists ({extraction}; `itera_guard.signoff.pex`), ngspice; VddH 1.20 V, 27 C; A: 1 MHz 50 % square wave from 0 to VddL",
         "with 10 ns edges, after a 10 us hold in each input state; load: our extracted INV_X1 on a VddH supply",
         "of its own. Machine-readable: reports/ls_sweep.csv (one row per cell, corner and VddL), written by",
         "`make sweep` with digests of what it ran on; every build checks them and re-simulates a fixed list of",
         "its rows (below).", "",
         "**Works**: Y within 10 % of the right rail (>= 0.9 VddH after A rises, <= 0.1 VddH after A falls), in",
         "the right sense, inside each half period (0.45 us after each edge and just before the next), on the",
         "first edge after a 10 us hold in each input state and on every edge of three 1 MHz cycles after them.",
         "Delays: 50 % of VddL at A to 50 % of VddH at Y, last cycle. Energy per transition: supply energy over",
         "the last two whole periods / 4, the shifter's VddL + VddH (E shifter) and with the load's supply",
         "(E with load). Static power: mean of the settled A=0 and A=1 states (last 2 us of each hold); not",
         "given where a point does not work (a latched or contending state that depends on the start-up).",
         "Lowest working VddL: the lowest point from which every higher point works.", ""]
    L += ["## Typical corner (mos_tt)", ""]
    for c in cells:
        L += [f"### {c}", "", "| VddL mV | works | " + " | ".join(LABEL[k] for k in sweep.FIGURES) + " |",
              "|---|---|" + "---|" * len(sweep.FIGURES)]
        for mv in sorted({r["vddl_mv"] for r in rows if r["cell"] == c and r["corner"] == "tt"}):
            L.append(f"| {mv} | " + " | ".join(_row(rows, c, "tt", mv)) + " |")
        L.append("")
    L += ["## Lowest working VddL per corner (VddH 1.20 V, 27 C)", "",
          "| corner | " + " | ".join(cells) + " |", "|---|" + "---|" * len(cells)]
    for k in corners:
        L.append(f"| {k} | " + " | ".join(_low(rows, c, k) for c in cells) + " |")
    L += ["", "## Every corner at 200 and 300 mV", "",
          "| cell | corner | VddL mV | works | " + " | ".join(LABEL[k] for k in sweep.FIGURES) + " |",
          "|---|---|---|---|" + "---|" * len(sweep.FIGURES)]
    for c in cells:
        for k in corners:
            for mv in (200, 300):
                L.append(f"| {c} | {k} | {mv} | " + " | ".join(_row(rows, c, k, mv)) + " |")
    L += ["", "## Beside the paper (references, not pass marks)", ""] + _paper_table(rows, areas)
    L += ["", "## Goals (GAPS.md holds a row for each one not met)", "",
          "| goal | target | measured | met |", "|---|---|---|---|"]
    L += [f"| {g['label']} | {g['target']} | {g['measured']} | {'yes' if g['met'] else 'NO'} |"
          for g in sweep.goals(rows)]
    if recheck_lines:
        L += ["", "## The committed sweep against this build", ""] + list(recheck_lines)
    if indep_lines:
        L += ["", "## Independent re-simulation (tt)", ""] + list(indep_lines)
    if accept_v:
        from .accept import report_lines
        L += ["", "## Acceptance points of the library's corners (cell.yaml claims; 25 C unless ss hot)", ""]
        L += report_lines(accept_v)
    if mc_lines:
        L += ["", "## Monte Carlo on-current spread of the input NMOS", ""] + list(mc_lines)
    L += ["", "Plot: reports/ls_diode.png (tt: delay, energy, static power against VddL)."]
    return "\n".join(L) + "\n"


def plot(rows, path: Path) -> Path:
    """Delay, energy per transition and static power against VddL at tt, one line per cell."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 3, figsize=(10, 3.2), dpi=90)
    for c in sweep.cells_of(rows):
        tt = sorted((r for r in rows if r["cell"] == c and r["corner"] == "tt"), key=lambda r: r["vddl_mv"])
        ok = [r for r in tt if r["works"]]
        x = [r["vddl_mv"] for r in ok]
        line = ax[0].plot(x, [r["tplh_ns"] for r in ok], "o-", label=f"{c} tpLH")[0]
        ax[0].plot(x, [r["tphl_ns"] for r in ok], "s--", color=line.get_color(), label=f"{c} tpHL")
        ax[1].plot(x, [r["e_ls_fj"] for r in ok], "o-", color=line.get_color(), label=f"{c} shifter")
        ax[1].plot(x, [r["e_total_fj"] for r in ok], "s--", color=line.get_color(), label=f"{c} with load")
        ax[2].plot(x, [r["pstat_nw"] for r in ok], "o-", color=line.get_color(), label=c)
    for a, t in zip(ax, ("delay (ns)", "energy per transition (fJ)", "static power (nW)")):
        a.set_yscale("log")
        a.set_xlabel("VddL (mV); only points that work")
        a.set_xlim(sweep.GRID_MV[0] - 25, sweep.GRID_MV[-1] + 25)
        a.set_title(t, fontsize=9)
        a.grid(True, which="both", alpha=0.3)
        a.legend(fontsize=6)
    fig.suptitle("Level shifters after extraction, tt, VddH 1.2 V, 27 C, 1 MHz, INV_X1 load", fontsize=9)
    fig.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)
    return path


def write(rows, areas, md: Path, png: Path, **parts) -> tuple[Path, Path]:
    md = Path(md)
    md.parent.mkdir(parents=True, exist_ok=True)
    md.write_text(markdown(rows, areas, **parts))
    return md, plot(rows, png)



def areas(gds_dir: Path, cells) -> dict:
    """{cell: (width, height) um} from each cell's prBoundary (views.liberty.cell_box, which also holds
    the height to the template's)."""
    from itera_guard.views.liberty import cell_box
    return {c: cell_box(c, gds_dir)[:2] for c in cells}
