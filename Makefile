# TEMVIS: builds every view from source into build/ (nothing here is committed).
#   make            netlists of the xschem leaf cells and the sequencer's views
#   make test       the project's tests (pytest), then signoff on each configuration in signoff/
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp

CELLS := sram6t blcond header mirror trackload iref strongarm
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist test signoff
all: netlist rtl cosim

# The project's tests, then the sign-off of every configuration in signoff/ (only SIGNOFF PASS is signed off),
# then the list of what is still open. A configuration that fails makes this target fail.
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
test: all
	python3 -m pytest
	$(MAKE) --no-print-directory signoff
# On 8 cores or more, two lanes share the cores without oversubscribing them, so that ngspice's analysis times stay
# those of one loaded core each: signoff/temvis.toml (the largest) on three quarters of them, the other configurations
# one after another on the rest. On fewer than 8 (the lanes' work is about 4.6 : 1) the configurations run one after
# another on every core. Each configuration's log goes to build/signoff-NAME.log and is printed whole afterwards.
NPROC := $(shell nproc)
J_REST := $(shell [ $(NPROC) -ge 8 ] && echo $$(( $(NPROC) / 4 )) || echo 0)
J_MAIN := $(shell echo $$(( $(NPROC) - $(J_REST) )))
SIGNOFF_MAIN := signoff/temvis.toml
SIGNOFF_REST := $(filter-out $(SIGNOFF_MAIN),$(SIGNOFF_CONFIGS))
signoff: all
	@mkdir -p build; status=0; \
	signoff run -j $(J_MAIN) $(SIGNOFF_MAIN) >build/signoff-$$(basename $(SIGNOFF_MAIN) .toml).log 2>&1 & main=$$!; \
	if [ $(J_REST) -eq 0 ]; then wait $$main || status=1; jr=$(NPROC); else jr=$(J_REST); fi; \
	for c in $(SIGNOFF_REST); do signoff run -j $$jr $$c >build/signoff-$$(basename $$c .toml).log 2>&1 || status=1; done; \
	if [ $(J_REST) -ne 0 ]; then wait $$main || status=1; fi; \
	for c in $(SIGNOFF_CONFIGS); do echo "== signoff run $$c"; cat build/signoff-$$(basename $$c .toml).log; done; \
	echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending; exit $$status

# xschem writes each leaf cell as a .subckt (top_is_subckt in xschem/xschemrc).
# With an empty HOME, xschem needs ~/.xschem to exist before it netlists.
netlist: $(NETLISTS)
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile xschem/xschemrc -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/xschem/$*.log)"; rm -f $@; exit 1; }

# Block fragments: each mk/*.mk adds the targets of one part (sequencer, benches, ...).
-include mk/*.mk
