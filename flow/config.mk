export DESIGN_NAME = davquad_logic
export DESIGN_NICKNAME = davquad_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(DAVQUAD_ROOT)/rtl/*.sv))
export SDC_FILE = $(DAVQUAD_ROOT)/flow/davquad_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# state registers keep the RTL's encoding, so that every flip-flop takes its locked activity from the
# register bit of the RTL bench that it is named after
export SYNTH_ARGS = -nofsm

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

# clock buffers of at most eight times drive, because clkbuf_16 everywhere made the trees of c600 and
# clk75 most of the logic's power in lock, and no delay buffers ahead of the ungated branches, which
# matched them to the clock gates' subtrees at the full clock rate and made the c600 gate's enable
# path 0.7 ns too long
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -delay_buffer_derate 0 -no_insertion_delay \
  -buf_list "sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8" \
  -root_buf sky130_fd_sc_hd__clkbuf_8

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
