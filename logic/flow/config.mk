# ---------------------------------------------------------------------------
# config.mk  sequencer settings for the stock OpenROAD flow
# ---------------------------------------------------------------------------
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG; logic/flow.sh runs it.

# This folder and the project root, wherever the checkout lies
export PECSAR_FLOW := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))
PECSAR_ROOT := $(realpath $(PECSAR_FLOW)/../..)
KIT_LIB     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = pecsar_sequencer
export DESIGN_NICKNAME = pecsar_sequencer
export PLATFORM        = sky130hd

# ---------------------------------------------------------------------------
# Synthesis
# ---------------------------------------------------------------------------
# The flow's own Yosys script reads the SystemVerilog through read_slang.
export VERILOG_FILES      = $(PECSAR_ROOT)/rtl/pecsar_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PECSAR_FLOW)/pecsar_sequencer.sdc

# The flow would take the first number after -period in the SDC as ps.
# CLK_FAST's 100 ns is the binding period.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
# The slow and fast Liberty bound the supply range of 1.71 to 1.89 V from
# below and above. Placement, repair and the final timing use both.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# The RTL gives every analog output its kit driver (buf_4, inv_4, buf_2,
# inv_2, buf_1, and2b_4), whose loads the analog benches simulate. Port buffers
# would stand between those drivers and their loads.
export DONT_BUFFER_PORTS = 1

# ---------------------------------------------------------------------------
# Timing repair
# ---------------------------------------------------------------------------
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0

# The port delays count from the mean clock arrival at the registers, which
# exists once the tree is built. The flow's own repair after the tree runs
# with the SDC read before it, so the hook below reads the SDC again and
# repairs. The flow unsets SDC_FILE before that step, so the hook takes the
# path under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PECSAR_FLOW)/post_cts.tcl
export PECSAR_SDC             = $(SDC_FILE)

# Hooks that keep the RTL's kit cells as they are (but for the power grid's
# connection), pad the tie cells and write the final timing report that the
# flow bench reads
export POST_SYNTH_TCL         = $(PECSAR_FLOW)/keep_cells.tcl
export PRE_PDN_TCL            = $(PECSAR_FLOW)/release_cells.tcl
export POST_PDN_TCL           = $(PECSAR_FLOW)/keep_cells.tcl
export PRE_DETAIL_PLACE_TCL   = $(PECSAR_FLOW)/padding.tcl
export PRE_CTS_TCL            = $(PECSAR_FLOW)/pre_cts.tcl
export PRE_GLOBAL_ROUTE_TCL   = $(PECSAR_FLOW)/padding.tcl
export POST_FINAL_REPORT_TCL  = $(PECSAR_FLOW)/final_report.tcl

# SPD selects the clock ahead of the registers that the port delays refer
# to, and the flow's report_checks -from the inputs then never ends. The
# final timing is written by final_report.tcl instead.
export SKIP_REPORT_METRICS = 1

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
export NUM_CORES = 2
export OR_SEED   = 1
