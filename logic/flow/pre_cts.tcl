# ---------------------------------------------------------------------------
# pre_cts.tcl  let the clock tree take the CMPCLK gate as a sink
# ---------------------------------------------------------------------------
# Flow hook before clock tree synthesis (PRE_CTS_TCL). The tree builder moves
# the clock input of cmpclk_gate onto a branch of the tree, which it cannot do
# on a dont_touch instance; post_cts.tcl keeps the gate again afterwards.

source $::env(PECSAR_FLOW)/padding.tcl
unset_dont_touch [get_cells cmpclk_gate]
