# demi-droop build

SHELL := /bin/bash
export TMPDIR := /tmp

CELLS := ddr_divider_pair ddr_vi_pair ddr_vco_pair ddr_dff ddr_array ddr_cout
SCHEMATICS := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)

.PHONY: all netlists sim crossings measure-test figures-test netlist-test senselag-test check clean

all: netlists cosim ctrl-cells

include mk/ctrl.mk

# Netlist leaf cells
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -q -x -n -s --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@

# Run the main job, the load step at typical
sim: all
	signoff sim signoff/demi_droop.toml loadstep --corner tt

# Run the block benches once at the crossings of the ranges, outside CI
CROSSING_CORNERS := slow_cold_high fast_hot_low slow_low_passives fast_high_passives
CROSSING_BENCHES := ccorange senselag dff unitres

crossings: all
	@mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	    for corner in $(CROSSING_CORNERS); do \
	        echo "crossings: $$bench at $$corner"; \
	        signoff sim benches/crossings.toml $$bench --corner $$corner \
	            > build/crossings/$$bench.$$corner.log 2>&1 || echo "crossings: $$bench at $$corner failed"; \
	        grep -E "^[a-z_0-9]+ = " build/signoff/crossings.sim.$$bench/spec/$$bench/$$corner/run.log \
	            > build/crossings/$$bench.$$corner.figures || echo "crossings: $$bench at $$corner printed no figures"; \
	    done; \
	done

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

# Run own tests, then sign off every configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: all ctrl-selftest measure-test figures-test netlist-test senselag-test
	@for config in $(CONFIGS); do \
	    echo "check: signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
