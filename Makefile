# Rivduo lane
SHELL := /bin/bash
CONFIG := signoff/rivduo.toml
CORNER ?= tt_0p70_25c
XSCHEM := xschem --rcfile xschemrc -n -s -q -x --tcl "set lvs_netlist 1"

CELLS := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all deps netlists lane test check clean crossed-corners skew-sweep wire-study

.DEFAULT_GOAL := all

# Logic, model and flow targets
include $(wildcard rtl/rtl.mk model/model.mk flow/flow.mk)

all: deps netlists

# Python packages and the tools that the benches call
deps:
	@python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy matplotlib pytest 2>&1 | grep -v 'as the .root. user' || true
	@for tool in ngspice xschem verilator iverilog yosys openroad signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

# Leaf-cell netlists from xschem
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschemrc
	@mkdir -p build/xschem
	$(XSCHEM) --netlist_path build/xschem -o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem did not write subcircuit $*"; cat build/xschem/$*.log; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@: missing symbols"; grep 'IS MISSING' $@; exit 1; }

# Main job: the whole lane at the typical corner
lane: all model-build
	signoff sim $(CONFIG) lane --corner $(CORNER)

test: deps
	python3 -m pytest -q tests

# Everything CI runs: unit tests, then the whole sign-off
check: all model-build test
	signoff run $(CONFIG)
	@echo "== Open items (signoff/pending)"
	@grep -v '^#' signoff/pending || true

# Block benches at the crossed corners, outside CI
crossed-corners: all
	python3 benches/crossed_corners.py

# Every bench with the wire loads doubled, outside CI
wire-study: all model-build
	python3 benches/wire_study.py

# Model trained over forwarded-clock skews at every corner, outside CI
skew-sweep: all model-build
	python3 model/skew_sweep.py --jobs 2
	python3 model/skew_sweep.py --table
	python3 tools/plot_skew_sweep.py

clean:
	rm -rf build
