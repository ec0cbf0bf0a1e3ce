# Controller in the stock flow, sky130hd

export DESIGN_NAME = ddr_ctrl
export DESIGN_NICKNAME = ddr_ctrl
export PLATFORM = sky130hd

export PROJECT_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ddr_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/ddr_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Map the step registers' clock gate to the kit's integrated clock gate
export VERILOG_DEFINES += -D OPENROAD_CLKGATE

# Keep the platform's ripple adders out, since they are slower than abc's own logic
export ADDER_MAP_FILE :=

# Time and repair at both ends of the 1.60 to 1.95 V range
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
export TNS_END_PERCENT = 100
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# Report slack and power per corner once the design is routed
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corners.tcl

# Keep out the stacked OR, NOR and majority gates, which are the slowest cells at ss_n40C_1v60
export DONT_USE_CELLS += sky130_fd_sc_hd__or3* sky130_fd_sc_hd__or4* sky130_fd_sc_hd__nor3* \
    sky130_fd_sc_hd__nor4* sky130_fd_sc_hd__maj3* sky130_fd_sc_hd__a2111o* sky130_fd_sc_hd__o2111a* \
    sky130_fd_sc_hd__a211o* sky130_fd_sc_hd__o211a*
