# CHRYS build and checks
SHELL := /bin/bash
XSCHEM_RC := xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
GDS := $(addprefix build/layout/,$(addsuffix .gds,$(LAYOUTS)))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all design netlist layout merged flow seq model images plots stages sim test check crossings ramp mismatch clean

all: netlist

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(XSCHEM_RC)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEM_RC) -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

layout: $(GDS)

# Magic saves its device cells in the working folder, so each layout runs in a folder of its own
build/layout/%.gds: layout/%.tcl
	@rm -rf $@ build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && LAYOUT_GDS=$(abspath $@) magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > ../$*.log 2>&1 < /dev/null
	@test -s $@ || { tail -n 20 build/layout/$*.log; exit 1; }

# Outside CI: a picture of each drawn block for the documents
images: $(patsubst build/layout/%.gds,doc/%_layout.png,$(GDS))

doc/%_layout.png: build/layout/%.gds layout/snapshot.py
	$(PYTHON_EXE) layout/snapshot.py $< $@

# Outside CI: the datasheet's curves from the run folders of a signoff run (model at every corner, top and pn at
# tt), drawn with Debian's matplotlib
PLOT_RUNS := build/signoff/chrys/spec

plots:
	@dpkg -s python3-matplotlib > /dev/null 2>&1 || { apt-get update -q && apt-get install -y -q python3-matplotlib; }
	/usr/bin/python3 doc/plots.py $(addprefix --runs ,$(PLOT_RUNS)) --out doc

# Magic's extraction through signoff, with each transistor's fingers merged into one device
MERGED := $(patsubst build/layout/%.gds,build/merged/%.spice,$(GDS))

merged: $(MERGED)

build/merged/%.spice: build/layout/%.gds pex/fingers.tcl $(NETLISTS)
	@mkdir -p $(@D)
	signoff extract signoff/$*.toml $* > build/merged/$*.log 2>&1 || { tail -n 20 build/merged/$*.log; exit 1; }
	tclsh pex/fingers.tcl build/extracted/$*.spice $@

# the sequencer through the stock OpenROAD flow, and its routed netlist as kit cells
SEQ_RESULTS := build/flow/results/sky130hd/chrys_seq/base
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

flow: $(SEQ_RESULTS)/6_final.v

$(SEQ_RESULTS)/6_final.v: rtl/chrys_seq.sv flow/config.mk flow/chrys_seq.sdc flow/run.tcl
	rm -rf build/flow
	tclsh flow/run.tcl

seq: build/seq/chrys_seq.spice

build/seq/chrys_seq.spice: $(SEQ_RESULTS)/6_final.v pex/routed.tcl
	@mkdir -p $(@D)
	tclsh pex/routed.tcl $< $(KIT_SPICE) $@ $(SEQ_RESULTS)/6_final.spef

# the Verilog-A model, for decks that stand it in for the transistors (the model bench compiles its own copy)
model: build/model/chrys.osdi

build/model/chrys.osdi: model/chrys.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# what every whole-circuit bench reads: the schematics, the drawn blocks' merged extraction and the routed sequencer
design: netlist layout merged seq

sim: design
	signoff sim signoff/chrys.toml top --corner tt

test:
	tclsh tests/all.tcl

check: design test
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending; exit $$status

# Runs outside CI: the shortest benches at the crossings of the ranges, and long mismatch runs.
# Each run keeps its log in build/crossings/ or build/mismatch/, and a failed run is listed at the end.
CROSSING_CORNERS := ss_cold_lowrc ff_hot_lowv ff_hot_highrc sf fs
CROSSING_BENCHES := span pm startup off
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench).$(corner).log))

crossings: design
	@rm -f build/crossings/failed
	@$(MAKE) --no-print-directory -k $(CROSSING_RUNS); \
	if [ -s build/crossings/failed ]; then echo "failed runs:"; cat build/crossings/failed; exit 1; fi

build/crossings/%.log: design
	@mkdir -p $(@D)
	@bench=$(firstword $(subst ., ,$*)); corner=$(lastword $(subst ., ,$*)); \
	signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 -j 1 --out build/crossings/$* > $@ 2>&1 \
	|| echo "$$bench at $$corner" >> build/crossings/failed; tail -n 4 $@

# a 100 us supply ramp with EN high, at tt; about five hours of ngspice (a 2 us ramp took 7 minutes)
ramp: design
	@mkdir -p build/ramp
	signoff sim benches/crossings.toml ramp --corner tt -j 1 --out build/ramp/run > build/ramp/log 2>&1; status=$$?; \
	tail -n 3 build/ramp/log; exit $$status

# Outside CI: the pn bench on rings of 3, 4 and 5 stages typed from the ring's schematic, at tt, for the ISF
# against N (about 6 minutes each)
STAGES := 3 4 5

stages: design
	tclsh isf/stages.tcl $(STAGES)
	@for count in $(STAGES); do \
	  signoff sim build/report/n$$count/pn.toml pn --corner tt --samples 0 -j 1 --out build/report/runs/n$$count \
	    > build/report/n$$count/pn.log 2>&1 || { tail -n 5 build/report/n$$count/pn.log; exit 1; }; \
	  echo "N = $$count:"; grep -h 'Phase-noise estimate\|pn_1mhz_dbc' build/report/n$$count/pn.log; \
	done

MISMATCH_SAMPLES := 200

mismatch: design
	@mkdir -p build/mismatch
	signoff sim signoff/chrys.toml duty span --corner tt --samples $(MISMATCH_SAMPLES) --out build/mismatch/runs \
	  > build/mismatch/log 2>&1; status=$$?; grep '^row' build/mismatch/log; exit $$status

clean:
	rm -rf build
