# ORFS design configuration of the logic (kapwake_logic) on sky130hd.
# flow/flow.tcl runs it: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file>
# with WORK_HOME under build/flow or $SIGNOFF_DIR.

KAPWAKE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = kapwake_logic
export DESIGN_NICKNAME = kapwake_logic
export PLATFORM        = sky130hd

# whatever rtl/ holds
export VERILOG_FILES = $(sort $(wildcard $(KAPWAKE_ROOT)/rtl/*.sv))
export SDC_FILE      = $(KAPWAKE_ROOT)/flow/kapwake_logic.sdc

# Yosys's read_verilog (the stock front end) keeps kapwake_select as its own
# module through its keep_hierarchy attribute (rtl/README.md, Timing).
# SYNTH_KEEP_MODULES can't name it: the module is parameterised, and Yosys
# renames it before that list is read. Kept alone, the module still went to
# ABC whole, which merged early's multiplexer with the count's into two gate
# levels, so flow/early_mux.tcl makes early's multiplexer kit cells first.
export SYNTH_CANONICALIZE_TCL = $(KAPWAKE_ROOT)/flow/early_mux.tcl

# The logic runs from VDD = 1.8 V +-5 % (1.71 to 1.89 V) at -40 to 105 C.
# The kit has no ss view at 1.71 V, so the slow one stands at 1.60 V, below
# the supply's low end. At 1.60 V the cells are slower cold than hot, so ss at
# -40 C bounds both ends of the temperature range: on this design's layout it
# gave 0.33 ns less setup slack than ss at 100 C (flow/README.md). Fast: ff at
# 1.95 V and -40 C, above the supply's high end and cold; ff at 100 C timed
# 3 ps better than it on hold. flow/flow.tcl times the layout with
# these two files (make print-SLOW_LIB_FILES print-FAST_LIB_FILES).
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ABC reads the SDC's period as picoseconds (40); give it early's 4 ns window,
# the tightest that the logic has
export ABC_CLOCK_PERIOD_IN_PS = 4000

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Repair past zero so that routing keeps some of the margin. The stock repair
# after the clock tree stays (SKIP_CTS_REPAIR_TIMING = 0, no POST_CTS_TCL):
# the SDC counts from the clk port, not from the tree's mean arrival, so it
# needs no second reading once the tree is built.
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1
