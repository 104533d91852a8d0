# TEMVIS: builds every view from source into build/ (nothing here is committed).
#   make            netlists of the xschem leaf cells and the sequencer's views
#   make test       the project's tests (pytest), then signoff on each configuration in signoff/
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp

CELLS := sram6t blcond header mirror trackload iref strongarm
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist test
all: netlist

# xschem writes each leaf cell as a .subckt (top_is_subckt in xschem/xschemrc).
# With an empty HOME, xschem needs ~/.xschem to exist before it netlists.
netlist: $(NETLISTS)
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile xschem/xschemrc -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/xschem/$*.log)"; rm -f $@; exit 1; }

# Block fragments: each mk/*.mk adds the targets of one part (sequencer, benches, ...).
-include mk/*.mk
