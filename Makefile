# demi-droop build

SHELL := /bin/bash
export TMPDIR := /tmp

CELLS := ddr_divider_pair ddr_vi_pair ddr_vco_pair ddr_dff ddr_array ddr_cout
SCHEMATICS := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)

.PHONY: all netlists measure-test figures-test netlist-test senselag-test check clean droop-sweep

all: netlists cosim ctrl-cells

include mk/ctrl.mk

# Netlist leaf cells
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -q -x -n -s --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@

# Test the measurement scripts on known waveforms
measure-test:
	tclsh tests/measure/run.tcl

# Test the figure reader of the command benches
figures-test:
	tclsh tests/model/figures_test.tcl

# Test the gate netlist converter
netlist-test:
	tclsh tests/netlist/cells_test.tcl

# Test the sense lag measurement on an ideal ring pair
senselag-test:
	tclsh tests/senselag/known_answer.tcl

# Sweep the droop over the eight rest phases at three corners, two runs at a time
# A run that fails stays in the table as a failure, so the target goes on past it.
DROOP_SWEEP := build/droop_sweep
droop-sweep: all
	@mkdir -p $(DROOP_SWEEP)
	-signoff sim signoff/demi_droop.toml loadstep --corner tt,ss,ff \
	  --at phase_index=0,1,2,3,4,5,6,7 -j 2 --out $(DROOP_SWEEP)/runs > $(DROOP_SWEEP)/sim.log 2>&1
	tclsh benches/measure/droop_sweep.tcl $(DROOP_SWEEP)/runs doc/notes/loop-droop-sweep.rst \
	  "make droop-sweep on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- benches spice xschem rtl || echo ' with local changes'), schematic netlists"

# Run own tests, then sign off every configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: all ctrl-selftest measure-test figures-test netlist-test senselag-test
	@for config in $(CONFIGS); do \
	    echo "check: signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
