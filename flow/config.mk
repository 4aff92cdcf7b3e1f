export DESIGN_NAME     = aargate_ctrl
export DESIGN_NICKNAME = aargate
export PLATFORM        = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)constraint.sdc

# TIMING VIEWS
# The kit has no 125 C view of sky130_fd_sc_hd, so ss_100C_1v60 is the slow corner (its 1.60 V is also below our
# 1.71 V low supply) and ff_n40C_1v95 the fast one. Every step that times or repairs reads both.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# SYNTHESIS
# abc maps against the slow view with a delay target that leaves the clk period its register and wire overheads.
# The kit's full-adder cells are left out, because their ripple chains set the slowest paths.
override export LIB_FILES = $(SLOW_LIB_FILES)
export ABC_CLOCK_PERIOD_IN_PS = 5500
export ADDER_MAP_FILE :=

# FLOORPLAN AND PLACEMENT
# abc's buffer chains are removed at the floorplan, and repair_design buffers the placed nets afresh. Timing- and
# routability-driven global placement and the detailed placement optimiser are off to save CPU time.
export CORE_UTILIZATION       = 55
export PLACE_DENSITY          = 0.65
export REMOVE_ABC_BUFFERS     = 1
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0
export ENABLE_DPO             = 0
export BUFFER_PORTS_ARGS      = -buffer_cell sky130_fd_sc_hd__buf_2

# REPAIR
# Timing is repaired once, after global routing, against both corners. After the clock tree the constraints are
# read again, for port budgets from the tree's mean arrival; SDC_FILE is not set by then.
export SKIP_CTS_REPAIR_TIMING = 1
export AARGATE_SDC            = $(SDC_FILE)
export POST_CTS_TCL           = $(FLOW_DIR)cts_budgets.tcl
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.0
export TNS_END_PERCENT        = 10
export SKIP_LAST_GASP         = 1

# REPORTS
# Metrics are reported at the final stage only, where the per-corner and derate reports are added. The IR drop
# analysis is not run.
export SKIP_REPORT_METRICS   = 1
export PRE_FINAL_REPORT_TCL  = $(FLOW_DIR)final_metrics.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)final_report.tcl
export PWR_NETS_VOLTAGES     =
export GND_NETS_VOLTAGES     =
