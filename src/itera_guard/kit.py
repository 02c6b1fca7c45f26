"""Where the kit and the tools are; a missing or unknown kit is reported as 'nokit'."""
from __future__ import annotations

import os
import shutil
import sys
from pathlib import Path


class NoKit(RuntimeError):
    """The IHP SG13G2 kit is not where PDK_ROOT says."""


KIT_MARKERS = (
    "libs.tech/klayout/tech/drc/run_drc.py",
    "libs.tech/klayout/tech/lvs/run_lvs.py",
    "libs.tech/ngspice/models/cornerMOSlv.lib",
    "libs.tech/magic/ihp-sg13g2.magicrc",
    "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
)


def kit_root() -> Path:
    """Return $PDK_ROOT/ihp-sg13g2, or raise NoKit with one clear message."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NoKit("nokit: PDK_ROOT is not set; point it at the folder holding ihp-sg13g2")
    kit = Path(pdk_root) / "ihp-sg13g2"
    missing = [m for m in KIT_MARKERS if not (kit / m).is_file()]
    if missing:
        raise NoKit(f"nokit: {kit} is not an IHP SG13G2 kit (missing {missing[0]})")
    return kit


def python_exe() -> str:
    """A Python with the klayout module, for the kit's run_drc.py/run_lvs.py."""
    exe = os.environ.get("PYTHON_EXE")
    if exe and Path(exe).exists():
        return exe
    return sys.executable


def tool(name: str) -> str:
    p = shutil.which(name)
    if not p:
        raise RuntimeError(f"required tool '{name}' is not on PATH")
    return p


def flow_home() -> Path:
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
