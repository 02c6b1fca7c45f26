# Itera-Guard: two commands do all set-up on a fresh machine.
#   make lib    build the library: generate, sign off, write views (default configuration)
#   make test   run every test and gate (builds what it needs first)
SHELL := /bin/bash
PY_BOOT ?= python3
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell getconf _NPROCESSORS_ONLN)
export PYTHONHASHSEED := 0
export OMP_NUM_THREADS := 1
export PYTHONPATH := $(CURDIR)/src
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: lib test setup views clean bench

$(VENV)/.done: requirements.txt
	$(PY_BOOT) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/.done

lib: setup
	$(PY) -m itera_guard.build --jobs $(JOBS)

test: lib
	$(PY) -m pytest -n $(JOBS) -p xdist --dist loadgroup tests

# After a change to a cell: copy the regenerated views into lib/ (committed); the tests compare the two.
views: lib
	cp build/lib/ig13.lef build/lib/ig13_typ_1p20V_25C.lib build/lib/ig13.v build/lib/ig13.cdl lib/
	cp build/lib/ig13_ls_typ_1p20V_0p40V_25C.lib build/lib/ig13_ls_typ_1p20V_0p30V_25C.lib \
	   build/lib/ig13_ls_typ_1p20V_0p60V_25C.lib build/lib/ig13_ls.v lib/
	cp build/reports/cells_vs_kit.md build/reports/block.md build/reports/ls_diode.md build/reports/ls_diode.png reports/
	cp build/shifters/ls_sweep.csv reports/

# Benchmark (not a test): generation seconds per cell on one core, widths against the targets.
bench: setup
	$(PY) bench/gen_seconds.py

clean:
	rm -rf build
