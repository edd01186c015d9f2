# ---------------------------------------------------------------------------
# padding.tcl  one site of space on each side of the tie cells
# ---------------------------------------------------------------------------
# Flow hook before each legalisation (PRE_DETAIL_PLACE_TCL, PRE_GLOBAL_ROUTE_TCL,
# and through pre_cts.tcl for the session that also runs post_cts.tcl). A
# conb_1 beside some cells breaks the kit's npc.2 rule; the padding keeps its
# neighbours away.

set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
