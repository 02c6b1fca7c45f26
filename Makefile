# Itera-Guard: two commands do all set-up on a fresh machine.
#   make lib    build the library: generate, sign off, write views (default configuration)
#   make test   run every test and gate (builds what it needs first)
SHELL := /bin/bash
PY_BOOT ?= python3
VENV := .venv
PY := $(VENV)/bin/python
# klayout-pex (the second extraction path) needs Python >= 3.12: a venv of its own on Debian's python3
PY_KPEX_BOOT ?= /usr/bin/python3
VENV_KPEX := .venv-kpex
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
export PYTHONHASHSEED := 0
export OMP_NUM_THREADS := 1
export PYTHONPATH := $(CURDIR)/src
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: lib test setup views sweep clean bench bench-ci bench-steps

$(VENV)/.done: requirements.txt
	$(PY_BOOT) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

$(VENV_KPEX)/.done: requirements-kpex.txt
	$(PY_KPEX_BOOT) -c 'import sys; sys.exit(sys.version_info < (3, 12))' || \
	  { echo "klayout-pex needs Python >= 3.12: set PY_KPEX_BOOT (now $(PY_KPEX_BOOT))"; exit 2; }
	$(PY_KPEX_BOOT) -m venv $(VENV_KPEX)
	$(VENV_KPEX)/bin/pip install -q --disable-pip-version-check -r requirements-kpex.txt
	touch $@

setup: $(VENV)/.done $(VENV_KPEX)/.done

lib: setup
	$(PY) -m itera_guard.build --jobs $(JOBS)

test: lib
	$(PY) -m pytest -n $(JOBS) -p xdist --dist loadgroup tests

# After a change to a cell: copy the regenerated views into lib/ (committed); the tests compare the two.
views: lib
	cp build/lib/ig13.lef build/lib/ig13_typ_1p20V_25C.lib build/lib/ig13.v build/lib/ig13.cdl lib/
	cp build/lib/ig13_ls_typ_1p20V_0p40V_25C.lib build/lib/ig13_ls_typ_1p20V_0p30V_25C.lib \
	   build/lib/ig13_ls_typ_1p20V_0p60V_25C.lib build/lib/ig13_ls.v lib/
	cp build/reports/cells_vs_kit.md build/reports/extraction.md build/reports/block.md build/reports/ls_diode.md \
	   build/reports/ls_diode.png reports/

# After a change to a shifter, its load (INV_X1), the bench or the kit's models: the full five-corner
# acceptance sweep on the rebuilt netlists, written with its digests to reports/ls_sweep.csv (committed).
# The build fails while the committed table's digests differ from the rebuilt cells (shifters/recheck.py).
sweep: setup
	$(PY) -m itera_guard.build --jobs $(JOBS) --stages layout,cdl,signoff
	$(PY) -m itera_guard.shifters.sweep --jobs $(JOBS)

# Benchmark (not a test): generation seconds per cell on one core, widths against the targets.
bench: setup
	$(PY) bench/gen_seconds.py

# Benchmark (not a test): CI's cost stage by stage from a fresh build/, the slowest tests, the cost per
# cell and the projection to full size (bench/budget.yaml). Under two cores: taskset -c 0,1 make bench-ci JOBS=2
bench-ci: setup
	$(PY) bench/ci_budget.py --jobs $(JOBS)

# Benchmark (not a test): the shifter bench's time steps against a 62.5 ps uniform-step reference
bench-steps: setup
	$(PY) bench/step_check.py --jobs $(JOBS)

clean:
	rm -rf build
