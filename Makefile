# CHRYS build and checks
SHELL := /bin/bash
XSCHEM_RC := xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist sim test check clean

all: netlist

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(XSCHEM_RC)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEM_RC) -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

sim: netlist
	signoff sim signoff/chrys.toml top --corner tt

test:
	tclsh tests/all.tcl

check: netlist test
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending; exit $$status

clean:
	rm -rf build
