"""python -m itera_guard.flow run|sdc|setrc|check (see itera_guard.flow)."""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from .. import ROOT
from .block import run_block
from .run import FlowError
from .spec import SDC_FILE, SETRC_FILE, SpecError, check_sdc, check_settings, load_spec, sdc_text, setrc_text


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="IG_SPINE block flow and gates")
    ap.add_argument("cmd", choices=["run", "sdc", "setrc", "check"])
    ap.add_argument("--build", type=Path, default=ROOT / "build")
    a = ap.parse_args(argv)
    try:
        spec = load_spec()
        if a.cmd == "sdc":
            SDC_FILE.write_text(sdc_text(spec))
            print(SDC_FILE)
        elif a.cmd == "setrc":
            SETRC_FILE.write_text(setrc_text(spec))
            print(SETRC_FILE)
        elif a.cmd == "check":
            faults = check_sdc(spec) + check_settings(spec)
            print("\n".join(f"FAIL {f}" for f in faults) or "PASS flow settings agree with flow/spec.yaml")
            return 1 if faults else 0
        else:
            v = run_block(a.build)
            print(json.dumps({k: v[k] for k in ("ok", "route_violations", "pins_without_access",
                                                "drc_count", "lvs_match", "wns", "seconds")}, indent=1))
            return 0 if v["ok"] else 1
    except (SpecError, FlowError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
