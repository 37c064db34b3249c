# scout-iref build. Netlists are made from the xschem schematics (never committed).
SHELL := bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCH := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/spice/%.spice,$(SCH))

.PHONY: all netlists
all: netlists

netlists: $(NETLISTS)

# xschem needs $HOME/.xschem; 'set undo_type memory' keeps parallel runs apart.
build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/spice $< >build/spice/$*.log 2>&1
	@test -s $@ || { cat build/spice/$*.log; echo "xschem wrote no netlist for $<" >&2; exit 1; }
