export DESIGN_NAME = davquad_logic
export DESIGN_NICKNAME = davquad_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(DAVQUAD_ROOT)/rtl/*.sv))
export SDC_FILE = $(DAVQUAD_ROOT)/flow/davquad_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# the platform's full-adder chains take over a nanosecond a bit at the slow corner, so abc builds the
# adders and subtractors instead
export ADDER_MAP_FILE :=

# timing corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# room for met1 around the pins, where detailed routing otherwise spends most of its iterations
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# a wider core margin keeps the met3 pins clear of the power via stacks at the ends of the rails,
# which otherwise leave spacing violations that only the slow stubborn-tile passes of routing clear
export CORE_MARGIN = 4

export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DAVQUAD_ROOT)/flow/post_cts.tcl
export PRE_DETAIL_PLACE_TCL = $(DAVQUAD_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(DAVQUAD_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DAVQUAD_ROOT)/flow/global_route.tcl
export POST_FINAL_REPORT_TCL = $(DAVQUAD_ROOT)/flow/report.tcl

# timing is repaired after clock tree synthesis only, and routing reuses the access points found for
# global routing
export SKIP_INCREMENTAL_REPAIR = 1
export PRE_DETAIL_ROUTE_TCL = $(DAVQUAD_ROOT)/flow/detail_route.tcl
