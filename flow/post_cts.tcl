# ----------------------------------------------------------------------------
# post_cts.tcl : timing repair on the built clock tree
# ----------------------------------------------------------------------------
# The flow's own post-tree repair is skipped (SKIP_CTS_REPAIR_TIMING), and
# this hook repeats it with propagated clocks. SDC_FILE is unset in this
# stage, so the constraints come in under SEQ_SDC.
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
