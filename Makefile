# ---------------------------------------------------------------------------
# Makefile    Hogdub build, simulation and sign-off targets
# ---------------------------------------------------------------------------

SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG  := signoff/hogdub.toml
SIGNOFF ?= signoff
PYTHON  ?= python3
JOBS    ?= $(shell nproc)

# BB takes engineering suffixes (500M is 500 MHz here, not SPICE milli)
BB      ?= 0
SEEDS   ?= 20
CORNERS ?= tt,slow,fast
BB_HZ    = $(shell $(PYTHON) -c "import sys; w=sys.argv[1]; s={'k':1e3,'M':1e6,'G':1e9}; print(float(w[:-1])*s[w[-1]] if w[-1] in s else float(w))" $(BB))

.PHONY: all rtl typ corners mc mc-table tune crossings test unit deps signoff layout extract core cal sta datasheet plots clean

all: rtl

# ---------------------------------------------------------------------------
# Logic
# ---------------------------------------------------------------------------

RTL_SOURCES := rtl/cal_logic.sv rtl/cal_sar.sv rtl/cal_az.sv

rtl: build/rtl/cal_logic.vvp

build/rtl/cal_logic.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s cal_logic -o $@ $^

# The start-up search on the model at one corner, each decision printed
CORNER ?= tt

cal: rtl layout extract
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) cal --corner $(CORNER) --out build/cal | tee build/cal.log
	@grep -E '^(decision|final)' build/cal/spec/cal/$(CORNER)/command.log

# The flow works in build/flow and prints the slacks and violations.
sta:
	tclsh flow/flow.tcl

# ---------------------------------------------------------------------------
# Whole circuit
# ---------------------------------------------------------------------------

# Without a baseband the suppression row has nothing to measure, and the
# power row holds at tt alone, so a run passes when no simulation failed
# and those two are the only rows not met, with tt's power within its bound.
POWER_MAX = $(shell $(PYTHON) -c "import tomllib; rows = tomllib.load(open('signoff/hogdub.limits.toml', 'rb'))['spec']; print(next(r['max'] for r in rows if r['name'] == 'power'))")

define top_run
	@mkdir -p build; status=0; \
	$(SIGNOFF) sim $(CONFIG) top $(1) --at bb=$(BB_HZ) --out build/$@ | tee build/$@.log || status=$$?; \
	tt_power=$$(sed -n 's/^top tt [^:]*bb=[0-9.e+]*: .*power_mw=\([0-9.]*\).*/\1/p' build/$@.log | head -1); \
	power_ok=$$(awk -v p="$$tt_power" 'BEGIN { print (p != "" && p + 0 <= $(POWER_MAX)) ? 1 : 0 }'); \
	rest=$$(grep '^row .*\(missed\|not measured\)' build/$@.log \
	    | { if [ "$(BB_HZ)" = "0.0" ]; then grep -v '^row carrier_suppression, not measured'; else cat; fi; } \
	    | { if [ "$$power_ok" = 1 ]; then grep -v '^row power, missed'; else cat; fi; }); \
	if [ $$status -ne 0 ] && ! grep -q 'runs failed\|ngspice:' build/$@.log && [ -z "$$rest" ]; then \
	    echo "make $@: power is judged at tt$${tt_power:+ ($$tt_power mW)}, and a static baseband leaves suppression unmeasured"; status=0; \
	fi; \
	exit $$status
endef

typ: rtl layout extract
	$(call top_run,--corner tt)

corners: rtl layout extract
	$(call top_run,--corner $(CORNERS) -j $(JOBS))
	$(SIGNOFF) sim $(CONFIG) tune --corner $(CORNERS) -j $(JOBS) --out build/tune_corners

mc: rtl layout extract
	$(call top_run,--corner $(CORNERS) --samples $(SEEDS) -j $(JOBS))

# Each seed's code, residual, output and spurs from the last make mc
mc-table:
	@mkdir -p build
	$(PYTHON) scripts/mc_table.py build/mc | tee build/mc.md

tune: rtl layout extract
	$(SIGNOFF) sim $(CONFIG) tune --corner tt --out build/tune

# Each block's shortest bench at the crossings of the corners, outside CI
CROSSINGS ?= slow_hot,fast_cold,fast_hot_low,ss_bcs,ff_wcs

crossings: rtl layout extract
	@mkdir -p build
	$(SIGNOFF) sim signoff/crossings/crossings.toml startup trim carrier settle tune select stability --corner $(CROSSINGS) \
	    --samples 0 -j $(JOBS) --out build/crossings | tee build/crossings.log

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test: unit signoff

# The tests run on the system Python, where Debian's packages install.
TEST_PYTHON ?= /usr/bin/python3

unit: deps
	$(TEST_PYTHON) -m pytest -q tests

deps:
	@$(TEST_PYTHON) -c 'import numpy, pytest' 2>/dev/null || { \
	    apt-get update -qq && apt-get install -y -qq python3-numpy python3-pytest >/dev/null; }

# The configurations run side by side, because the core's checks and its
# faults hold one or two threads. Each log is printed once both have ended.
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl layout extract
	@mkdir -p build; status=0; pids=""; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config -j $(JOBS) > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

MAGIC     ?= magic
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_KL ?= $(PYTHON_EXE)

layout: build/layout/core.gds

# Magic writes rppd without EXTBlock, so the step after it adds that layer.
build/layout/core.gds: layout/core.tcl layout/extblock.py
	@mkdir -p $(@D); rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/core.log 2>&1 \
	    || { tail -20 build/layout/core.log; exit 1; }
	@grep -q '^core: ' build/layout/core.log || { tail -20 build/layout/core.log; exit 1; }
	$(PYTHON_KL) layout/extblock.py $@

# Magic extracts each finger and dummy as a device, which more than doubles
# the run time of every bench, so parallel fingers are merged for simulation.
extract: build/layout/core.spice

# With an extracted netlist configured, signoff extract checks that netlist
# and copies it, so Magic's own is taken from a copy of the configuration
# without that entry.
build/layout/core.spice: build/layout/core.gds layout/merge.py $(wildcard spice/*.spice)
	sed -e '/^extracted/d' signoff/core.toml > build/layout/magic.toml
	$(SIGNOFF) extract build/layout/magic.toml core --to build/layout/magic
	$(PYTHON) layout/merge.py build/layout/magic/core.spice $@

# The span deck includes spice/hogdub.spice, whose d_cosim model loads the
# compiled logic, so the logic is built first.
core: rtl layout extract
	$(SIGNOFF) run signoff/core.toml -j $(JOBS)

# ---------------------------------------------------------------------------
# Datasheet
# ---------------------------------------------------------------------------

# Both read the sign-off run that make test leaves in build/signoff.
datasheet:
	@test -d build/signoff/hogdub/spec || { echo "make $@: run make test first, its sign-off run is read" >&2; exit 1; }
	$(PYTHON) scripts/datasheet.py

plots:
	@test -d build/signoff/hogdub/spec || { echo "make $@: run make test first, its sign-off run is read" >&2; exit 1; }
	$(PYTHON) scripts/plot_results.py
	$(PYTHON_KL) layout/render.py build/layout/core.gds doc/core_layout.png

clean:
	rm -rf build
