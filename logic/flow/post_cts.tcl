# ---------------------------------------------------------------------------
# post_cts.tcl  port delays from the built tree, then timing repair
# ---------------------------------------------------------------------------
# Flow hook after clock tree synthesis (POST_CTS_TCL), with the flow's own
# repair skipped (SKIP_CTS_REPAIR_TIMING). Reading the SDC again with the tree
# built makes the clocks propagated and refers every port delay to the mean
# clock arrival at the registers. Repair and legalisation then follow, as the
# flow would do them.

set_dont_touch [get_cells cmpclk_gate]

set ::clock_tree_built 1
read_sdc $::env(PECSAR_SDC)
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if {$result != 0} {
    error "post_cts.tcl: detailed placement failed: $message"
}
check_placement -verbose
