# Controller targets

SHELL := /bin/bash
export TMPDIR := /tmp

CTRL_RTL := rtl/ddr_ctrl.sv
CTRL_BENCH := tests/ctrl/ddr_ctrl_tb.sv
CTRL_RESET_BENCH := tests/ctrl/ddr_ctrl_reset_tb.sv
CTRL_BUILD := build/ctrl
CTRL_LOG ?= build/ctrl/logs
CTRL_TIMEOUT ?= 300

# KP settings run besides the default, and one setting for a single run
# CTRL_FIRST_CUT=1 runs the first cut's law (G_MAX 64, KP 2048, plain p, code floor 4).
CTRL_SWEEP := 0 256 65535
CTRL_KP ?=
CTRL_FIRST_CUT ?=
CTRL_DEFINES := $(if $(CTRL_KP),-DCTRL_KP=$(CTRL_KP)) $(if $(CTRL_FIRST_CUT),-DCTRL_FIRST_CUT)
CTRL_OUT := $(CTRL_BUILD)$(if $(CTRL_KP),/kp$(CTRL_KP))$(if $(CTRL_FIRST_CUT),/kp_first_cut)

.PHONY: ctrl-cells ctrl-test ctrl-verilator ctrl-icarus ctrl-reset ctrl-sweep ctrl-selftest ctrl-synth cosim cosim-smoke \
        model-trials

ctrl-test: ctrl-verilator ctrl-icarus ctrl-reset ctrl-sweep

# Build the benches
$(CTRL_OUT)/verilator/ddr_ctrl_tb: $(CTRL_BENCH) $(CTRL_RTL)
	@mkdir -p $(@D)
	verilator --binary --timing -Wno-fatal -Wno-WIDTH $(CTRL_DEFINES) --top-module ddr_ctrl_tb --Mdir $(@D) \
	  -o ddr_ctrl_tb $^ > $(@D)/build.log 2>&1 || { tail -n 30 $(@D)/build.log; exit 1; }

$(CTRL_OUT)/icarus/ddr_ctrl_tb.vvp: $(CTRL_BENCH) $(CTRL_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 $(CTRL_DEFINES) -o $@ $^

$(CTRL_BUILD)/icarus/ddr_ctrl_reset_tb.vvp: $(CTRL_RESET_BENCH) $(CTRL_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Run the benches
ctrl-verilator: $(CTRL_OUT)/verilator/ddr_ctrl_tb
	@mkdir -p $(CTRL_LOG)
	set -o pipefail; timeout $(CTRL_TIMEOUT) $< 2>&1 | tee $(CTRL_LOG)/verilator.log

ctrl-icarus: $(CTRL_OUT)/icarus/ddr_ctrl_tb.vvp
	@mkdir -p $(CTRL_LOG)
	set -o pipefail; timeout $(CTRL_TIMEOUT) vvp -n $< 2>&1 | tee $(CTRL_LOG)/icarus.log

ctrl-reset: $(CTRL_BUILD)/icarus/ddr_ctrl_reset_tb.vvp
	@mkdir -p $(CTRL_LOG)
	set -o pipefail; timeout $(CTRL_TIMEOUT) vvp -n $< 2>&1 | tee $(CTRL_LOG)/reset.log

# Run both benches at each KP of the sweep and with the first cut's law
ctrl-sweep:
	for kp in $(CTRL_SWEEP); do \
	  $(MAKE) --no-print-directory -f mk/ctrl.mk ctrl-verilator ctrl-icarus CTRL_KP=$$kp \
	    CTRL_LOG=$(CTRL_LOG)/kp$$kp || exit 1; \
	done
	$(MAKE) --no-print-directory -f mk/ctrl.mk ctrl-verilator ctrl-icarus CTRL_FIRST_CUT=1 \
	  CTRL_LOG=$(CTRL_LOG)/kp_first_cut

# Test the summary parser, the loop model's figures and its rest phases
ctrl-selftest:
	tclsh tests/ctrl/summary_test.tcl
	tclsh tests/model/loop_figures_test.tcl
	tclsh tests/model/placement_test.tcl

# Run the loop model trials, all or those named in MODEL_TRIALS, on the blocks in MODEL_BLOCKS
MODEL_TRIALS ?=
MODEL_BLOCKS ?= narrow_clamp
model-trials:
	MODEL_BLOCKS=$(MODEL_BLOCKS) tclsh model/trials.tcl $(MODEL_TRIALS)

# Synthesise once for a cell count
ctrl-synth: $(CTRL_RTL)
	@mkdir -p $(CTRL_BUILD)
	yosys -q -p "read_slang $<; synth -top ddr_ctrl; tee -o $(CTRL_BUILD)/synth_stat.txt stat" \
	  > $(CTRL_BUILD)/synth.log 2>&1
	@grep -E "cells$$" $(CTRL_BUILD)/synth_stat.txt

# Verilator library for d_cosim
# vlnggen names the library after the first .v file and builds in the current folder.
build/cosim/ddr_ctrl_cosim.so: rtl/ddr_ctrl_cosim.v $(CTRL_RTL)
	@mkdir -p $(@D)
	rm -rf $(@D)/ddr_ctrl_cosim_obj_dir $@
	cd $(@D) && ngspice vlnggen -- --top-module ddr_ctrl_cosim $(abspath $^) > vlnggen.log 2>&1
	@test -s $@ || { tail -n 30 $(@D)/vlnggen.log; exit 1; }

cosim: build/cosim/ddr_ctrl_cosim.so

# Run the smoke deck with $ROOT filled in
cosim-smoke: build/cosim/ddr_ctrl_cosim.so
	@mkdir -p $(CTRL_BUILD)/smoke
	sed 's|\$$ROOT|$(CURDIR)|g' spice/ddr_ctrl.spice > $(CTRL_BUILD)/smoke/ddr_ctrl.spice
	cp tests/ctrl/cosim_smoke.sp $(CTRL_BUILD)/smoke/
	cd $(CTRL_BUILD)/smoke && timeout $(CTRL_TIMEOUT) ngspice -b cosim_smoke.sp > cosim_smoke.log 2>&1
	@grep -E "^(code|ck_to_enable_ns|cosim_smoke) = " $(CTRL_BUILD)/smoke/cosim_smoke.log
	@grep -q "^cosim_smoke = pass" $(CTRL_BUILD)/smoke/cosim_smoke.log

# Synthesise with the flow's configuration for the power-down bench
# The folder is cleared first, since the flow's make does not track the RTL.
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CTRL_SYNTH := $(CTRL_BUILD)/synth
CTRL_SYNTH_NETLIST := $(CTRL_SYNTH)/results/sky130hd/ddr_ctrl/base/1_2_yosys.v

$(CTRL_SYNTH_NETLIST): $(CTRL_RTL) flow/config.mk flow/ddr_ctrl.sdc
	rm -rf $(CTRL_SYNTH)
	@mkdir -p $(CTRL_SYNTH)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(CTRL_SYNTH) \
	  NUM_CORES=2 synth > $(CTRL_SYNTH)/synth.log 2>&1 || { tail -n 30 $(CTRL_SYNTH)/synth.log; exit 1; }
	@test -s $@

build/ctrl/ddr_ctrl_kit.spice: $(CTRL_SYNTH_NETLIST) scripts/ctrl_kit_spice.tcl
	yosys -q -c scripts/ctrl_kit_spice.tcl -- $< $(KIT_SPICE) $@ > $(CTRL_BUILD)/kit_spice.log 2>&1 \
	  || { tail -n 30 $(CTRL_BUILD)/kit_spice.log; exit 1; }
	@echo "ctrl-cells: $$(grep -c '^X' $@) kit cells in $@"

ctrl-cells: build/ctrl/ddr_ctrl_kit.spice
