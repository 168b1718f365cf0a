# ============================================================================
#  post_cts.tcl    timing repair against the built clock tree
# ============================================================================

set ::clock_tree_built 1
source $::env(CAL_CTRL_SDC)

repair_timing_helper

set result [catch { detailed_placement } message]
if {$result != 0} {
    error "detailed placement after the tree failed: $message"
}
check_placement -verbose
