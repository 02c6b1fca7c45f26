"""Running the tools on the block: the run-time platform copy, ORFS from Verilog to 6_final.gds,
openroad scripts (write_cdl for LVS, our STA), and the sign-off copy of the routed GDS."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from .. import ROOT, cost
from ..kit import flow_home
from .spec import BLOCK_CONFIG, DESIGN, OVERRIDES, PLATFORM, SDC_FILE

# stock platform files the run-time copy needs (small ones only; our overrides are laid on top)
STOCK = ("lef/sg13g2_tech.lef", "sg13g2.lyt", "sg13g2.lyp", "sg13g2.map", "fastroute.tcl",
         "cells_latch.v", "cells_clkgate.v", "fill.json", "rcx_patterns.rules")
NUM_CORES = 2
OR_SEED = 42


class FlowError(RuntimeError):
    """The flow or a sign-off tool wrote no trustworthy result."""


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
    flow_dir = Path(flow_dir).resolve()
    prepare_platform(flow_dir)
    work = flow_dir / "run"
    if work.exists():
        shutil.rmtree(work)  # never judge a stale result
    work.mkdir(parents=True)
    env = dict(os.environ, IG_ROOT=str(ROOT), IG_FLOW=str(flow_dir), NUM_CORES=str(cores),
               OR_SEED=str(seed), FLOW_HOME=str(flow_home()), TMPDIR="/tmp", **lib)
    cmd = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={BLOCK_CONFIG}"]
    with open(work / "make.out", "w") as out:
        p = cost.run(cmd, cwd=work, env=env, stdout=out, stderr=subprocess.STDOUT)
    final = result_dirs(work)["results"] / "6_final.gds"
    if p.returncode != 0 or not final.is_file():
        tail = (work / "make.out").read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"ORFS failed (exit {p.returncode}, see {work / 'make.out'}):\n" + "\n".join(tail))
    return work


def _openroad(script: str, cwd: Path, name: str) -> str:
    cwd.mkdir(parents=True, exist_ok=True)
    tcl = cwd / f"{name}.tcl"
    tcl.write_text(script)
    p = cost.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], cwd=cwd,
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
set f [open {out} w]
puts $f "outputs [llength [all_outputs]]"
foreach p [all_outputs] {{
  puts $f "endpoint [get_full_name $p] [get_property $p slack_max] [get_property $p slack_min]"
}}
puts $f "max_slew_slack [sta::max_slew_check_slack]"
puts $f "max_slew_limit [sta::max_slew_check_limit]"
puts $f "max_cap_slack [sta::max_capacitance_check_slack]"
puts $f "max_cap_limit [sta::max_capacitance_check_limit]"
puts $f "max_fanout_slack [sta::max_fanout_check_slack]"
puts $f "max_fanout_limit [sta::max_fanout_check_limit]"
puts $f "slew_violations [sta::max_slew_violation_count]"
puts $f "cap_violations [sta::max_capacitance_violation_count]"
puts $f "fanout_violations [sta::max_fanout_violation_count]"
close $f
foreach {{kind file}} {{max {path_max} min {path_min}}} {{
  sta::redirect_file_begin $file
  report_checks -path_delay $kind -fields {{cap slew input_pins}} -digits 4
  sta::redirect_file_end
}}
"""


def run_sta(work: Path, flow_dir: Path, lib: dict, sdc: Path = SDC_FILE) -> Path:
    """Our STA on the routed block (spec SDC, spec RC): flow_dir/sta.txt (each output's setup and hold
    slack as OpenSTA gives it, limits; judges.judge_limits takes the worst) and the
    worst max and min paths in flow_dir/sta_path_max.txt, sta_path_min.txt (read by pathsim)."""
    out = Path(flow_dir) / "sta.txt"
    paths = {k: Path(flow_dir) / f"sta_path_{k}.txt" for k in ("max", "min")}
    for f in (out, *paths.values()):
        if f.exists():
            f.unlink()
    odb = result_dirs(work)["results"] / "6_final.odb"
    script = STA_TCL.format(odb=odb, lib=lib["IG_LIB"], sdc=sdc, setrc=Path(flow_dir) / "platform" / "setRC.tcl",
                            out=out, path_max=paths["max"], path_min=paths["min"])
    _openroad(script, Path(flow_dir) / "sta", "sta")
    if not out.is_file():
        raise FlowError(f"{out}: STA wrote no result")
    return out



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

