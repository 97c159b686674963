# Rivduo lane
SHELL := /bin/bash
CONFIG := signoff/rivduo.toml
CORNER ?= tt_0p70_25c
XSCHEM := xschem --rcfile xschemrc -n -s -q -x --tcl "set lvs_netlist 1"

CELLS := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists lane test signoff clean

all: netlists

# Leaf-cell netlists from xschem
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschemrc
	@mkdir -p build/xschem
	$(XSCHEM) --netlist_path build/xschem -o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem did not write subcircuit $*"; cat build/xschem/$*.log; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@: missing symbols"; grep 'IS MISSING' $@; exit 1; }

# Main job: the whole lane at the typical corner
lane: all
	signoff sim $(CONFIG) lane --corner $(CORNER)

test:
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
