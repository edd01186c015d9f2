# ---------------------------------------------------------------------------
# synth.tcl  sequencer synthesis to sky130_fd_sc_hd
# ---------------------------------------------------------------------------
# yosys -c logic/synth.tcl, from the project root

set kit     $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output  build/logic/pecsar_sequencer.v

# Cells that need supplies other than VPWR and VGND, or are not logic
set dont_use {-dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *dlygate*}

# ---------------------------------------------------------------------------
# Read
# ---------------------------------------------------------------------------
yosys read_liberty -lib $liberty
yosys read_slang rtl/pecsar_sequencer.sv --top pecsar_sequencer
yosys hierarchy -check -top pecsar_sequencer

# ---------------------------------------------------------------------------
# Map
# ---------------------------------------------------------------------------
yosys synth -top pecsar_sequencer -flatten
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge

# ---------------------------------------------------------------------------
# Clean up for the netlist readers
# ---------------------------------------------------------------------------
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys splitnets
yosys opt_clean -purge
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X
yosys check -assert
yosys stat -liberty $liberty

# ---------------------------------------------------------------------------
# Write
# ---------------------------------------------------------------------------
file mkdir [file dirname $output]
yosys write_verilog -noattr -noexpr -nohex -nodec $output
