# scout-iref build, tests, trim and sign-off.
# Netlists are made from the xschem schematics (never committed).
SHELL := bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCH := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/spice/%.spice,$(SCH))

.PHONY: all setup netlists test trim signoff crossings clean
all: netlists

# Python packages the project imports, pinned.
setup: build/.setup
build/.setup: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

# xschem needs $HOME/.xschem; 'set undo_type memory' keeps parallel runs apart.
build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/spice $< >build/spice/$*.log 2>&1
	@test -s $@ || { cat build/spice/$*.log; echo "xschem wrote no netlist for $<" >&2; exit 1; }

# The tests: the trim procedure, the figure code, and the generated schematics.
test: setup netlists
	$(PYTHON) -m pytest -q tests

# The production trim of a simulated typical die: prints its codes and record.
trim: setup netlists
	signoff sim signoff/iref.toml trim --corner tt
	@cat build/signoff/iref.sim.trim/spec/trim/tt/record.csv

# The whole sign-off (minutes); only its last line SIGNOFF PASS is signed off.
signoff: setup netlists
	signoff run signoff/iref.toml

# Each block's shortest bench at the corners and crossings (outside CI, minutes).
crossings: netlists
	benches/blocks/crossings.sh docs/runs/crossings.md

clean:
	rm -rf build
