# ---------------------------------------------------------------------------
# release_cells.tcl  lift the dont_touch mark for the power grid
# ---------------------------------------------------------------------------
# Flow hook before the power grid (PRE_PDN_TCL). Its global connection skips
# dont_touch instances, which would leave the supplies of the RTL's kit cells
# open; keep_cells.tcl marks them again after the grid.

set kept [get_cells {clock_mux clock_buffer cmpclk_gate se_driver seb_driver short_driver
    trim_driver* dac_driver*}]
if {[llength $kept] != 33} {
    error "release_cells.tcl: found [llength $kept] of the RTL's 33 kit cells"
}
unset_dont_touch $kept
