# ----------------------------------------------------------------------------
# config.mk : ORFS settings for fanif_seq on sky130hd
# ----------------------------------------------------------------------------
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME   = fanif_seq
export PLATFORM      = sky130hd
export VERILOG_FILES = $(SEQ_ROOT)/rtl/fanif_seq.sv
export SDC_FILE      = $(SEQ_ROOT)/flow/fanif_seq.sdc
export SEQ_SDC       = $(SEQ_ROOT)/flow/fanif_seq.sdc
export SYNTH_ARGS    = -noabc

# Yosys's own reader rejects the return statements in the RTL's functions,
# so slang reads the RTL.
export SYNTH_HDL_FRONTEND = slang

# Corners
# The logic supply is 1.62 to 1.98 V over -40 to 85 C. On the routed design
# the -40 C views leave less setup slack (1.60 V) and less hold slack
# (1.95 V) than the 100 C ones, so the flow repairs at those two.
# seq_report.tcl judges all four.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.45

# Repair
# Liberty's limits are met with 20% to spare, which the routed parasitics
# at the maximum RC corner take up. Clusters of eight leave room for the
# tree's dummy loads under the SDC's fanout limit of 10.
export SLEW_MARGIN      = 20
export CAP_MARGIN       = 20
export CTS_CLUSTER_SIZE = 8

# Timing repair
export SETUP_SLACK_MARGIN     = 0.1
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQ_ROOT)/flow/post_cts.tcl

# Routing
# The global route stage has already searched pin access, so the router
# skips its own second search, which took 3 of the flow's 10 minutes on one
# thread. These arguments replace the flow's, so the seed and the iteration
# limit are repeated here.
export OR_SEED             = 42
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1 \
                             -drc_report_iter_step 5 -no_pin_access
