# demi-droop build

SHELL := /bin/bash
export TMPDIR := /tmp

CELLS := ddr_divider_pair ddr_vi_pair ddr_vco_pair ddr_dff ddr_array ddr_cout
SCHEMATICS := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)

.PHONY: all netlists layout layout-png sim crossings measure-test block-measure-test figures-test flow-test senselag-test check clean droop-sweep datasheet datasheet-test

all: netlists layout cosim ctrl-cells

include mk/ctrl.mk

# Netlist leaf cells
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -q -x -n -s --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@

# Draw the layouts from their Magic scripts
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.mag,$(wildcard layout/*.tcl))

layout: $(LAYOUTS)

build/layout/%.mag: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && $(MAGIC) ../../$< < /dev/null > $*.log 2>&1
	@test -s $@ || { tail -n 20 $(@D)/$*.log; exit 1; }
	@grep '^$*:' $(@D)/$*.log

# Picture each layout for the documentation
layout-png: $(LAYOUTS:build/layout/%.mag=doc/%_layout.png)

build/layout/%.gds: build/layout/%.mag
	cd $(@D) && printf 'load $*\ngds write $*.gds\nquit -noprompt\n' | $(MAGIC) > $*.gds.log 2>&1
	@test -s $@ || { tail -n 20 $(@D)/$*.gds.log; exit 1; }

doc/%_layout.png: build/layout/%.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@

# Run the main job, the load step at typical
sim: all
	signoff sim signoff/demi_droop.toml loadstep --corner tt

# Run the block benches once at the crossings of the ranges, outside CI
CROSSING_CORNERS := slow_cold_high fast_hot_low slow_low_passives fast_high_passives
CROSSING_BENCHES := ccorange senselag dff unitres vipair vcopair

# Each run keeps its own folder, since signoff empties its output folder on every call.
crossings: all
	@mkdir -p build/crossings
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
	    for corner in $(CROSSING_CORNERS); do \
	        echo "crossings: $$bench at $$corner"; \
	        run=build/crossings/$$bench.$$corner; \
	        signoff sim benches/crossings.toml $$bench --corner $$corner --out $$run \
	            > $$run.log 2>&1 || { echo "crossings: $$bench at $$corner failed"; status=1; }; \
	        grep -E "^[a-z_0-9]+ = " $$run/spec/$$bench/$$corner/run.log > $$run.figures \
	            || { echo "crossings: $$bench at $$corner printed no figures"; status=1; }; \
	        sed 's/^/crossings:   /' $$run.figures; \
	    done; \
	done; \
	exit $$status

# Test the measurement scripts on known waveforms
measure-test:
	tclsh tests/measure/run.tcl

# Test the block bench measurements on ideal sources
block-measure-test:
	tclsh tests/measure/blocks.tcl

# Test the figure reader of the command benches and the unit measurement at low VOUT
figures-test:
	tclsh tests/model/figures_test.tcl
	tclsh tests/model/unit_low_test.tcl

# Test the flow report reader
flow-test:
	tclsh tests/flow/reports_test.tcl

# Test the sense lag measurement on an ideal ring pair
senselag-test:
	tclsh tests/senselag/known_answer.tcl

# Sweep the droop over the eight rest phases at three corners, three runs at a time
# A run that fails stays in the table as a failure, so the target goes on past it.
DROOP_SWEEP := build/droop_sweep
comma := ,
space := $(empty) $(empty)
DRAWN := $(shell sed -n '/^\[\[cell\]\]/,/^layout/s/^name = "\(.*\)"/\1/p' signoff/demi_droop.toml)

droop-sweep: all
	@mkdir -p $(DROOP_SWEEP)
	-signoff sim signoff/demi_droop.toml loadstep --corner tt,ss,ff \
	  --at phase_index=0,1,2,3,4,5,6,7 -j 3 --out $(DROOP_SWEEP)/runs > $(DROOP_SWEEP)/sim.log 2>&1
	tclsh benches/measure/droop_sweep.tcl $(DROOP_SWEEP)/runs doc/notes/loop-droop-sweep.rst \
	  "make droop-sweep on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- benches spice xschem rtl layout || echo ' with local changes'), extracted layout of $(subst $(space),$(comma) ,$(DRAWN)), schematics of the other leaf cells"

# Run own tests, then sign off every configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: all ctrl-selftest measure-test block-measure-test figures-test flow-test senselag-test datasheet-test
	@for config in $(CONFIGS); do \
	    echo "check: signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

# Draw the datasheet's curves and table, and the README's results table, from a whole signoff run
# DATASHEET_RUN names that run in the tables, for example ".ci/run on a clean clone of commit abc1234".
DATASHEET_BUILD ?= build/signoff/demi_droop
DATASHEET_RUN ?= signoff run signoff/demi_droop.toml on commit $(shell git rev-parse --short HEAD)

datasheet: all
	signoff sim benches/datasheet.toml fratio --corner tt,ss,ff -j 3 --out build/datasheet/fratio
	tclsh scripts/datasheet_plots.tcl $(DATASHEET_BUILD) build/datasheet/fratio doc/plots
	tclsh scripts/datasheet_table.tcl $(DATASHEET_BUILD)/report.json "$(DATASHEET_RUN)" doc/datasheet_rows.rst \
	  -readme README.md

# Test the datasheet scripts on known and broken inputs
datasheet-test:
	tclsh tests/datasheet/run.tcl
