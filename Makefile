# freqdual-sar build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RAMP_RUN := build/signoff/freqdual.sim.ramp_fast/spec/ramp_fast/tt_fsample_100000000.0
CROSSINGS_OUT ?= build/crossings

export TMPDIR ?= /tmp

.PHONY: all deps ramp ramp-slow crossings test check pending clean

all: netlist layout

# Python packages that the tools and tests import
deps: build/python-deps.stamp

build/python-deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

include mk/logic.mk
include mk/layout.mk

# converter on the ramp at typical, every code printed
ramp: deps netlist layout
	$(SIGNOFF) sim signoff/freqdual.toml ramp_fast --corner tt --at fsample=100e6
	$(PYTHON) tools/ramp_figures.py $(RAMP_RUN)/ramp.raw --codes

ramp-slow: deps netlist layout
	$(SIGNOFF) sim signoff/freqdual.toml ramp_slow --corner tt
	$(PYTHON) tools/ramp_figures.py build/signoff/freqdual.sim.ramp_slow/spec/ramp_slow/tt/ramp.raw --codes

# blocks at the crossed corners, outside CI
# The table is printed even on SIGNOFF FAIL, and signoff's exit status is kept.
crossings:
	@$(SIGNOFF) run mk/crossings.toml -j 2 --out $(CROSSINGS_OUT); status=$$?; \
	cat $(CROSSINGS_OUT)/spec/table.md; \
	exit $$status

test: deps netlist
	$(PYTHON) -m pytest -q tests

# build, tests, then every configuration in signoff/
check: netlist test layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
