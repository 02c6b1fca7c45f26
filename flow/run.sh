#!/bin/sh
# Run the IG_SPINE block on ig13: ORFS from flow/block/ to a routed GDS in <build>/flow/run, then
# every gate (itera_guard.flow.run_block); verdict in <build>/flow/verdict.json, summary in
# reports/block.md. Usage: flow/run.sh [build dir, default build]
cd "$(dirname "$0")/.." || exit 2
PYTHONPATH=src PYTHONHASHSEED=0 exec .venv/bin/python -m itera_guard.flow run --build "${1:-build}"
