# ---------------------------------------------------------------------------
# keep_cells.tcl  keep the RTL's own kit cells as they are
# ---------------------------------------------------------------------------
# Flow hook after synthesis and after the power grid (POST_SYNTH_TCL,
# POST_PDN_TCL). The clock mux and buffer, the CMPCLK gate and the drivers of
# the analog outputs are instantiated in the RTL and simulated as transistors
# with the blocks that they drive, so the flow may neither resize nor remove
# them. The power grid's global connection skips dont_touch instances, so
# release_cells.tcl lifts the mark for that step alone.

set kept [get_cells {clock_mux clock_buffer cmpclk_gate se_driver seb_driver short_driver
    trim_driver* dac_driver*}]
if {[llength $kept] != 33} {
    error "keep_cells.tcl: found [llength $kept] of the RTL's 33 kit cells"
}
set_dont_touch $kept
puts "pecsar: kept [llength $kept] kit cells of the RTL"
