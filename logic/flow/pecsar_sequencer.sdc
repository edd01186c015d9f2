# ---------------------------------------------------------------------------
# pecsar_sequencer.sdc  sequencer timing for the OpenROAD flow
# ---------------------------------------------------------------------------
# Times in ns and loads in pF, the units of the kit's Liberty. The flow reads
# this file at synthesis, and post_cts.tcl reads it again once the clock tree
# is built (::clock_tree_built set), when the port delays move from the clock
# ports to the mean clock arrival at the registers.

source /opt/signoff/sdc.tcl

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------
# Port and period. The comparator decides in the low half of each clock
# (pecsar architecture, section 3 Conversion timing).
set clocks {
    clk_fast {port CLK_FAST period 100.0}
    clk_slow {port CLK_SLOW period 1000.0}
}

dict for {name clock} $clocks {
    set period [dict get $clock period]
    create_clock -name $name -period $period -waveform [list 0 [expr {$period / 2}]] \
        [get_ports [dict get $clock port]]
}

# The kit mux clock_mux passes one clock at a time. SPD is static and changes
# only while RST_N holds the sequencer in reset (pecsar architecture, section
# 2 Ports), so no register ever launches on one clock and captures on the
# other, and the two never share the mux output: they are physically
# exclusive. Groups rather than case analysis on SPD let one flow run place,
# repair and time both modes, each against its own period. The name makes the
# second reading replace the first reading's groups.
set_clock_groups -name spd_modes -physically_exclusive -group clk_fast -group clk_slow

# The clocks come from outside the converter: 0.5 ns of period jitter for
# setup, and 0.1 ns of hold margin on top of the derate
set_clock_uncertainty -setup 0.5 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------------------
# On-chip variation
# ---------------------------------------------------------------------------
# 5% on every cell and net delay, clock and data, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---------------------------------------------------------------------------
# Drivers and loads
# ---------------------------------------------------------------------------
# The adc bench drives the clocks, SPD and RST_N through kit buf_2 cells.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CLK_FAST CLK_SLOW SPD RST_N}]

# CMP is the comparator's NOR RS latch: two 0.65 um NMOS in parallel and a
# stack of two 1.5 um PMOS, close to and a little stronger than a nor2_1.
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_1 -pin Y [get_ports CMP]

# Gate loads of the blocks that each output drives, at about 1.5 fF per um
# of gate width at 0.15 um length, plus the wire estimates of the top cell
# pecsar_adc:
#   CMPCLK  comparator clock gates, 4.5 um, and 15 fF of wire
#   SE, SEB gates of both sampling switches, 1.8 and 3.7 um, and 15 fF each
#   DACP[k], DACN[k]  one bottom-plate inverter each; group 9's, 6 um, is the
#           largest, with 10 fF of wire
#   D, EOC  the reader's register input and about 100 um of wire
#   SHORT, TRIM[k]  the comparator's short switch and trim gates, taken as
#           20 fF with their wire until the trim is drawn
set_load 0.025 [get_ports {CMPCLK SE SEB}]
set_load 0.020 [get_ports {DACP[*] DACN[*]}]
set_load 0.020 [get_ports {D[*] EOC}]
set_load 0.020 [get_ports {SHORT TRIM[*]}]

# ---------------------------------------------------------------------------
# Port delays
# ---------------------------------------------------------------------------
# Budgets of each clock, in ns. The fast mode's follow the step budget of
# 100 ns (pecsar architecture, section 5 Budgets): 5 ns from the clock to the
# DAC controls and their array drivers, of which the sequencer takes 4 ns,
# and 20 ns + 3 ns for the decision at 1 mV, the RS output and the
# flip-flop setup, all of which CMP is given here while the timer adds the
# setup on top. The slow mode's decision is the 50 ns of its row, a tenth of
# its 500 ns window; the other budgets stay as in the fast mode.
#   cmpclk   CMPCLK rises within this time after the clock's falling edge at
#            the registers, and falls no earlier than this before its rising
#            edge
#   decision CMP settles within this time after CMPCLK rises
#   control  SE, SEB, DACP, DACN, SHORT and TRIM settle within this time
#            after the rising edge at the registers
#   reader   D and EOC leave this much of the period to the reader's wiring
#            and setup
set budgets {
    clk_fast {cmpclk 2.0 decision 23.0 control 4.0 reader 10.0}
    clk_slow {cmpclk 2.0 decision 53.0 control 4.0 reader 10.0}
}

set controls [get_ports {SE SEB DACP[*] DACN[*] SHORT TRIM[*]}]
set results  [get_ports {D[*] EOC}]

set first 1
foreach name [dict keys $clocks] {
    set period [dict get $clocks $name period]
    set budget [dict get $budgets $name]
    # '-clock NAME' before the tree; after it '-clock NAME -reference_pin PIN',
    # the register whose clock arrives nearest the mean at every corner
    set outside [at_mean_arrival $name]
    # The second clock's delays add to the first's.
    set add [expr {$first ? "" : "-add_delay"}]
    set first 0

    # CMP changes only after CMPCLK rises at the falling edge, and the NOR RS
    # latch holds it through the precharge that starts at the rising edge.
    set settled [expr {[dict get $budget cmpclk] + [dict get $budget decision]}]
    set_input_delay {*}$outside -clock_fall -max $settled {*}$add [get_ports CMP]
    set_input_delay {*}$outside -clock_fall -min 0.0 -add_delay [get_ports CMP]

    # CMPCLK is the inverted clock gated by a registered enable, so the clock
    # itself is the data of this port.
    set_output_delay {*}$outside -max [expr {$period / 2 - [dict get $budget cmpclk]}] {*}$add \
        [get_ports CMPCLK]
    set_output_delay {*}$outside -min [dict get $budget cmpclk] -add_delay [get_ports CMPCLK]

    # The controls must not change before the edge that the registers see.
    set_output_delay {*}$outside -max [expr {$period - [dict get $budget control]}] {*}$add $controls
    set_output_delay {*}$outside -min 0.0 -add_delay $controls

    set_output_delay {*}$outside -max [dict get $budget reader] {*}$add $results
    set_output_delay {*}$outside -min 0.0 -add_delay $results
}

# ---------------------------------------------------------------------------
# CMPCLK gate
# ---------------------------------------------------------------------------
# cmpclk_gate passes the inverted clock while the clock is low, so its enable
# decide may change only while the clock at A_N is high: after the rising
# edge reaches A_N (hold) and before the falling edge does (setup). OpenSTA
# infers no clock gating check on a gate whose clock input is inverted, so
# two data checks stand in for it.
set_data_check -fall_from [get_pins cmpclk_gate/A_N] -to [get_pins cmpclk_gate/B] -setup 0.0
set_data_check -rise_from [get_pins cmpclk_gate/A_N] -to [get_pins cmpclk_gate/B] -hold 0.0

# By default the timer compares the enable launched at a rising edge with the
# falling edge half a period before it (setup) and with the rising edge a
# period before it (hold). These two move the checks to the falling edge
# after the launch and to the launching edge itself, where a glitch would
# come from. OpenSTA warns that cmpclk_gate/B is no endpoint, and applies
# them to the data checks all the same: on the routed design the setup check
# takes the falling edge 50 ns after the launch, and the hold check the
# launching edge.
set_multicycle_path 1 -setup -to [get_pins cmpclk_gate/B]
set_multicycle_path -1 -hold -to [get_pins cmpclk_gate/B]

# ---------------------------------------------------------------------------
# Reset and mode
# ---------------------------------------------------------------------------
# RST_N is asynchronous to both clocks and its release is synchronised by
# reset_sync. Its recovery and removal at the two synchroniser stages and at
# the calibration flag are no timing requirement; the bound keeps the port's
# wire to them short, and the release time is then timed from reset_sync to
# every other register.
set_max_delay -ignore_clock_latency 5.0 -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# SPD gets no input delay: it is static, changes only during reset, and its
# one load is the select of clock_mux.

# CAL is static and changes only during reset. The calibration flag loads it
# on the edges that reset_sync still holds in reset, so no path from it is
# timed.
set_false_path -from [get_ports CAL]
