# ---------------------------------------------------------------------------
# cdl.tcl  gate netlist to CDL in kit pin order
# ---------------------------------------------------------------------------
# openroad -no_init -exit logic/cdl.tcl, from the project root, after synth.tcl

set kit     $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set netlist build/logic/pecsar_sequencer.v
set output  build/logic/pecsar_sequencer.cdl

# ---------------------------------------------------------------------------
# Read and link
# ---------------------------------------------------------------------------
read_lef     $kit/techlef/sky130_fd_sc_hd__nom.tlef
read_lef     $kit/lef/sky130_fd_sc_hd.lef
read_liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $netlist
link_design  pecsar_sequencer

# ---------------------------------------------------------------------------
# Supplies
# ---------------------------------------------------------------------------
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}  -power
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}  -ground
global_connect

# ---------------------------------------------------------------------------
# Write
# ---------------------------------------------------------------------------
# The masters are the kit's SPICE views, so every instance follows the pin
# order of the models that the simulations include.
write_cdl -masters $kit/spice/sky130_fd_sc_hd.spice $output
