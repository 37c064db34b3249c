# scout-iref build, tests, trim and sign-off.
# Netlists are made from the xschem schematics, and the core's layout from its
# Magic script (neither is committed).
SHELL := bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCH := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/spice/%.spice,$(SCH)) build/spice/core.spice build/spice/iref.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all setup netlists layout extract test trim model model-skew trim-target plots signoff crossings m1region integrator clean
all: netlists layout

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

# The core's schematic for LVS and simulation: the hand-written core over the
# three leaves that it holds.
build/spice/core.spice: spice/core.spice build/spice/ota.spice build/spice/mirror.spice build/spice/rcomp.spice
	cat $^ > $@

# The drawn blocks: layout/BLOCK.tcl in Magic, batch, each in a fresh folder
# of its own (build/layout/BLOCK.d: Magic would load a stale generated device
# cell of the same name from an earlier drawing instead of the one just made);
# its GDS is copied to build/layout/BLOCK.gds. A block's script may source
# parts of its own from layout/, so any script's change redraws them all.
LAYOUTS := core bias magdac tcdac iref
layout: $(patsubst %,build/layout/%.gds,$(LAYOUTS))
# tcdac's script reads its string's sizes from the schematic's generator.
build/layout/tcdac.gds: xschem/gen_dac.py
build/layout/%.gds: layout/%.tcl $(wildcard layout/*.tcl)
	@rm -rf build/layout/$*.d && mkdir -p build/layout/$*.d
	cd build/layout/$*.d && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl >../$*.log 2>&1 </dev/null
	@grep -q "^$*.tcl: done" build/layout/$*.log || { tail -n 30 build/layout/$*.log; echo "layout/$*.tcl did not finish" >&2; exit 1; }
	@test -s build/layout/$*.d/$*.gds || { echo "Magic wrote no $*.gds" >&2; exit 1; }
	cp build/layout/$*.d/$*.gds $@

# The macro's top reads the leaves' GDS; its abstract is Magic's LEF of it.
build/layout/iref.gds: build/layout/bias.gds build/layout/core.gds build/layout/magdac.gds build/layout/tcdac.gds
layout: build/lef/iref.lef
build/lef/iref.lef: build/layout/iref.gds
	@mkdir -p build/lef
	@test -s build/layout/iref.d/iref.lef || { echo "Magic wrote no iref.lef" >&2; exit 1; }
	cp build/layout/iref.d/iref.lef $@

# The whole macro's schematic, for the drawn top's LVS and its flat
# extraction (signoff/macro.toml): the leaves, then spice/iref.spice without
# its cw_ capacitors (the top's wiring as lumped ideal elements, which LVS
# refuses; the flat extraction has that wiring itself).
build/spice/iref.spice: build/spice/bias.spice build/spice/magdac.spice build/spice/tcdac.spice build/spice/core.spice spice/iref.spice
	{ cat $(filter-out spice/iref.spice,$^); grep -v '^cw_' spice/iref.spice; } > $@

# The core's extracted netlist, as every bench simulates it (the model's
# probe test reads it): signoff's own extraction, after its LVS match.
extract: build/extracted/core.spice
build/extracted/core.spice: build/layout/core.gds build/spice/core.spice
	signoff extract signoff/core.toml core

# The tests: the trim procedure, the figure code, the model, the generated
# schematics, the model's probes on the extracted core, and the macro's
# SystemVerilog view against its schematic and its LEF (Icarus reads it).
test: setup netlists extract build/lef/iref.lef
	$(PYTHON) -m pytest -q tests

# The production trim of a simulated typical die: prints its codes and record.
trim: setup netlists layout
	signoff sim signoff/iref.toml trim --corner tt
	@cat build/signoff/iref.sim.trim/spec/trim/tt/record.csv

# The model at typical: its fit and its check against a trimmed transistor
# die (model_check), then 1000 sampled dies through the production trim
# (model_yield); each prints its figures (minutes).
model: setup netlists layout
	signoff sim signoff/iref.toml model_check --corner tt
	signoff sim signoff/iref.toml model_yield --corner tt

# The model's yield at the skew corners, sf and fs with the resistors at both
# extremes (benches/blocks/model.toml; outside CI, tens of minutes): writes
# docs/runs/model-skew.md.
model-skew: setup netlists layout
	benches/blocks/model_skew.sh docs/runs/model-skew.md

# The trim's target-slope option (trim --target-slope) against the
# specification's procedure (outside CI, about half an hour): the design's
# target from the model's fit at tt, then one transistor die and the model's
# 1000 dies at each sign-off corner trimmed both ways; writes
# docs/runs/trim-target.md.
trim-target: setup netlists layout
	benches/blocks/trim_target.sh docs/runs/trim-target.md

# The datasheet's curves from the last whole sign-off run (build/signoff/iref);
# matplotlib is pinned for the docs alone.
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r docs/requirements.txt
	$(PYTHON) docs/plot_datasheet.py build/signoff/iref "$(RUN)" docs
	$(PYTHON) docs/plot_tcsweep.py build/signoff/iref "$(RUN)"

# The whole sign-off (minutes); only its last line SIGNOFF PASS is signed off.
CONFIGS := bias core iref macro magdac tcdac
signoff: setup netlists layout
	@for c in $(CONFIGS); do signoff run signoff/$$c.toml || exit 1; done

# Each block's shortest bench at the corners and crossings (outside CI, minutes).
crossings: netlists layout
	benches/blocks/crossings.sh docs/runs/crossings.md

# What an integrator reads (no row reads these benches, so CI does not run
# them): PSRR, noise, EN-low currents, supply current at every corner, output
# resistance, code-step settling and pin capacitance, every leaf extracted
# (tens of minutes): writes docs/runs/integrator.md, docs/psrr.png and
# docs/noise.png.
integrator: setup netlists layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r docs/requirements.txt
	benches/blocks/integrator.sh docs/runs/integrator.md

# rcomp's nfet M1: Vds against vdsat at the corners (outside CI, a minute).
m1region: netlists
	benches/blocks/m1region.sh docs/runs/m1-region.md

clean:
	rm -rf build
