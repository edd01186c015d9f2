# ---------------------------------------------------------------------------
# final_report.tcl  final timing of the routed sequencer, for the flow bench
# ---------------------------------------------------------------------------
# Flow hook at the end of the final report (POST_FINAL_REPORT_TCL), in the
# session that read the routed design, the final SDC and the parasitics that
# OpenRCX extracted. It writes REPORTS_DIR/6_pecsar_timing.rpt:
#   - check_setup, for the record
#   - at each corner, report_checks for max and for min paths: the worst path
#     of every path group (each clock, asynchronous, path delay)
#   - at each corner, the derate that the timer applies, measured: the worst
#     register-to-register path timed again with the derate unset, and the
#     ratio of the two delays, for its launch (clock network and clock to Q)
#     and for its data part. The max path gives the late derate, the min path
#     the early one. The global derate is then set again to the measured
#     factors, which replaces any finer derate that the SDC might have set;
#     nothing but images follows in this session.

set report $::env(REPORTS_DIR)/6_pecsar_timing.rpt
set digits 3

proc section {report title} {
    set file [open $report a]
    puts $file "\n=========================================================================="
    puts $file $title
    puts $file "--------------------------------------------------------------------------"
    close $file
}

# {delay_s launch_s from_args to_args}: the worst register-to-register path of
# scene and side, or the path between the pins and edges given
proc register_path {scene side {from {}} {to {}}} {
    if {$from eq {}} {
        set from [list -from [all_registers -clock_pins]]
        set to [list -to [all_registers -data_pins]]
    }
    set ends [find_timing_paths -path_delay $side -scenes $scene {*}$from {*}$to]
    if {![llength $ends]} {
        error "final_report.tcl: no $side register path at $scene"
    }
    set end [lindex $ends 0]
    set path [$end path]
    set start [$path start_path]
    set start_edge [expr {[$start edge] eq "^" ? "rise" : "fall"}]
    set end_edge [expr {[$end end_transition] eq "^" ? "rise" : "fall"}]
    return [list [expr {[$path arrival] - [$start arrival]}] [$start arrival] \
        [list -${start_edge}_from [$start pin]] [list -${end_edge}_to [$end pin]]]
}

file delete $report

section $report "check_setup -verbose"
check_setup -verbose >> $report

set scenes [get_scenes]
foreach scene $scenes {
    foreach side {max min} {
        section $report "$scene report_checks -path_delay $side"
        report_checks -path_delay $side -scenes $scene -format full_clock_expanded \
            -digits $digits >> $report
    }
}

# All paths are found with the derate, then timed again without it.
set derated {}
foreach scene $scenes {
    foreach side {max min} {
        lappend derated [list $scene $side {*}[register_path $scene $side]]
    }
}
unset_timing_derate
set measured {}
foreach row $derated {
    lassign $row scene side delay launch from to
    lassign [register_path $scene $side $from $to] plain_delay plain_launch
    if {$plain_delay <= 0 || $plain_launch <= 0} {
        error "final_report.tcl: no delay to measure the derate on at $scene $side"
    }
    lappend measured [list $scene [expr {$side eq "max" ? "late" : "early"}] \
        [format %.4f [expr {$launch / $plain_launch}]] \
        [format %.4f [expr {$delay / $plain_delay}]] \
        "[get_full_name [lindex $from 1]] -> [get_full_name [lindex $to 1]]"]
}
foreach row $measured {
    lassign $row scene name launch data
    set_timing_derate -$name $data
}

section $report "derate measured on the worst register paths"
set file [open $report a]
foreach row $measured {
    lassign $row scene name launch data pins
    puts $file "derate $scene $name launch $launch data $data path $pins"
}
close $file
puts "pecsar: final timing in $report"
