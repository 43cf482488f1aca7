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

.PHONY: all rtl typ corners mc tune test unit deps signoff core cal sta clean

all: rtl

# ---------------------------------------------------------------------------
# Logic
# ---------------------------------------------------------------------------

RTL_SOURCES := rtl/cal_logic.sv rtl/cal_sar.sv rtl/cal_az.sv

rtl: build/rtl/cal_logic.vvp

build/rtl/cal_logic.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s cal_logic -o $@ $^

# ---------------------------------------------------------------------------
# Whole circuit
# ---------------------------------------------------------------------------

# Without a baseband the suppression row has nothing to measure, so a
# static run passes when that row is the only one not met.
define top_run
	@mkdir -p build; status=0; \
	$(SIGNOFF) sim $(CONFIG) top $(1) --at bb=$(BB_HZ) --out build/$@ | tee build/$@.log || status=$$?; \
	if [ $$status -ne 0 ] && [ "$(BB_HZ)" = "0.0" ] && ! grep -q 'runs failed\|ngspice:' build/$@.log \
	   && ! grep '^row .*\(missed\|not measured\)' build/$@.log | grep -vq '^row carrier_suppression, not measured'; then \
	    echo "make $@: static baseband, so carrier suppression is not measured"; status=0; \
	fi; \
	exit $$status
endef

typ: rtl
	$(call top_run,--corner tt)

corners: rtl
	$(call top_run,--corner $(CORNERS) -j $(JOBS))
	$(SIGNOFF) sim $(CONFIG) tune --corner $(CORNERS) -j $(JOBS) --out build/tune_corners

mc: rtl
	$(call top_run,--corner $(CORNERS) --samples $(SEEDS) -j $(JOBS))

tune: rtl
	$(SIGNOFF) sim $(CONFIG) tune --corner tt --out build/tune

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

signoff: rtl
	@status=0; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; \
	exit $$status

# ---------------------------------------------------------------------------
# Not built yet
# ---------------------------------------------------------------------------

core cal sta:
	@echo "make $@: not built yet, see signoff/pending" >&2; exit 1

clean:
	rm -rf build
