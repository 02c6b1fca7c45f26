"""Kit DRC (KLayout, full deck: main + sg13g2_maximal), judged from its merged .lyrdb.

run_drc.py exits 0 or 1 for reasons unrelated to the layout, so the exit code is only logged.
A run is trusted when: the merged result file exists, both deck logs end with their
'completed' line, the driver log shows no error other than the violation summary, and the
merged database holds categories of both decks (M1.b from main, LU.a from maximal).
"""
from __future__ import annotations

import re
import shutil
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import cost
from ..kit import kit_root, python_exe

DECKS = ("main", "sg13g2_maximal")
# a category each deck always declares: proves the deck's results reached the merged file
DECK_MARKER_CATEGORY = {"main": "M1.b", "sg13g2_maximal": "LU.a"}
# driver log lines at ERROR level that only summarise violations
_SUMMARY_ERR = re.compile(r"(DRC Check Failed|Violated rules are|^=+$)")


class DrcRunError(RuntimeError):
    """The DRC run did not produce a trustworthy result (not the same as violations)."""


@dataclass
class DrcResult:
    gds: Path
    top: str
    lyrdb: Path
    per_rule: dict[str, int] = field(default_factory=dict)
    per_cell: dict[str, int] = field(default_factory=dict)
    items: list[tuple[str, str, str]] = field(default_factory=list)  # (rule, cell, geometry)
    seconds: float = 0.0

    @property
    def total(self) -> int:
        return sum(self.per_rule.values())

    @property
    def clean(self) -> bool:
        return self.total == 0

    def summary(self) -> str:
        if self.clean:
            return f"DRC {self.top}: clean"
        rules = ", ".join(f"{r}={n}" for r, n in sorted(self.per_rule.items()))
        return f"DRC {self.top}: {self.total} violations ({rules})"


def _rule_name(cat) -> str:
    return cat.name().strip("'")


def read_lyrdb(path: Path) -> tuple[dict, dict, list, set]:
    """Count items per rule and per cell in a KLayout report database."""
    import klayout.rdb as rdb

    if not Path(path).is_file():
        raise DrcRunError(f"{path}: DRC result database missing")
    db = rdb.ReportDatabase("drc")
    try:
        db.load(str(path))
    except RuntimeError as e:
        raise DrcRunError(f"{path}: unreadable DRC result database: {e}") from None
    per_rule, per_cell, items = Counter(), Counter(), []
    for it in db.each_item():
        rule = _rule_name(db.category_by_id(it.category_id()))
        cell = db.cell_by_id(it.cell_id()).name()
        per_rule[rule] += 1
        per_cell[cell] += 1
        geo = "; ".join(str(v) for v in it.each_value())
        items.append((rule, cell, geo))
    cats = {_rule_name(c) for c in db.each_category()}
    return dict(per_rule), dict(per_cell), items, cats


def _check_logs(run_dir: Path, gds: Path, top: str, out_text: str) -> None:
    for deck in DECKS:
        log = run_dir / f"{gds.stem}_{top}_{deck}.log"
        if not log.is_file():
            raise DrcRunError(f"{log}: deck '{deck}' wrote no log (run failed early)")
        text = log.read_text(errors="replace")
        if "completed in" not in text:
            raise DrcRunError(f"{log}: deck '{deck}' did not complete")
        for line in text.splitlines():
            if re.search(r"\bERROR\b|Exception|\(RuntimeError\)", line):
                raise DrcRunError(f"{log}: deck '{deck}' logged an error: {line.strip()[:200]}")
    drivers = sorted(run_dir.glob("drc_run_*.log"))
    if not drivers:
        raise DrcRunError(f"{run_dir}: run_drc.py wrote no driver log")
    for line in drivers[-1].read_text(errors="replace").splitlines() + out_text.splitlines():
        if "Traceback" in line:
            raise DrcRunError(f"{drivers[-1]}: run_drc.py crashed (see {run_dir}/run_drc.out)")
        if "| ERROR" in line:
            msg = line.split("| ERROR", 1)[1].strip(" |")
            if msg and not _SUMMARY_ERR.search(msg):
                raise DrcRunError(f"{drivers[-1]}: run_drc.py error: {msg[:200]}")


def run_drc(gds, top: str, run_dir, threads: int = 1) -> DrcResult:
    """Run the kit's full DRC deck on cell `top` of `gds`; return counts read from the .lyrdb.
    The density rules are not run (--no_density; `threads` is only the kit's density-thread count,
    unused then): cells and the block hold no fill, and the density rules judge a filled chip (the
    absence is a row of GAPS.md).

    Raises DrcRunError when the run wrote no trustworthy result (never reported as clean).
    """
    gds = Path(gds).resolve()
    run_dir = Path(run_dir).resolve()
    if not gds.is_file():
        raise DrcRunError(f"{gds}: layout file not found")
    kit = kit_root()
    if run_dir.exists():
        shutil.rmtree(run_dir)  # never judge a stale result
    run_dir.mkdir(parents=True)
    cmd = [
        python_exe(), str(kit / "libs.tech/klayout/tech/drc/run_drc.py"),
        f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}",
        "--no_density", "--run_mode=deep", "--mp=1", f"--density_thr={int(threads)}",
    ]
    t0 = time.monotonic()
    p = cost.run(cmd, cwd=run_dir, capture_output=True, text=True)
    secs = time.monotonic() - t0
    out = p.stdout + p.stderr
    (run_dir / "run_drc.out").write_text(" ".join(cmd) + f"\n# exit {p.returncode}\n" + out)
    res = judge_run(run_dir, gds, top)
    res.seconds = secs
    return res


def judge_run(run_dir, gds, top: str) -> DrcResult:
    """Read a finished run_drc.py folder; raise DrcRunError unless every sign of a complete
    full-deck run is there. Violations are counted, never raised."""
    run_dir, gds = Path(run_dir), Path(gds)
    out = run_dir / "run_drc.out"
    out_text = out.read_text(errors="replace") if out.is_file() else ""
    lyrdb = run_dir / f"{gds.stem}_{top}_full.lyrdb"
    if not lyrdb.is_file():
        raise DrcRunError(f"{lyrdb}: DRC wrote no merged result file (see {out})")
    stray = sorted(f.name for f in run_dir.glob("*.lyrdb") if f != lyrdb)
    if stray:  # run_drc.py deletes the per-deck files once merged
        raise DrcRunError(f"{run_dir}: per-deck results {stray} left unmerged")
    _check_logs(run_dir, gds, top, out_text)
    per_rule, per_cell, items, cats = read_lyrdb(lyrdb)
    for deck, cat in DECK_MARKER_CATEGORY.items():
        if cat not in cats:
            raise DrcRunError(f"{lyrdb}: no '{cat}' category: deck '{deck}' results are missing")
    return DrcResult(gds, top, lyrdb, per_rule, per_cell, items)
