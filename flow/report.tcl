# Timing of the final layout at one corner: BF_CORNER, BF_LIB, BF_RESULTS, BF_REPORT.
read_liberty $::env(BF_LIB)
read_db $::env(BF_RESULTS)/6_final.odb
read_sdc $::env(BF_RESULTS)/6_final.sdc
read_spef $::env(BF_RESULTS)/6_final.spef

# worst path end over every path group (clk, asynchronous)
proc worst_end {min_max args} {
    set worst ""
    foreach end [find_timing_paths -path_delay $min_max -group_path_count 1 {*}$args] {
        if {$worst eq "" || [get_property $end slack] < [get_property $worst slack]} {
            set worst $end
        }
    }
    if {$worst eq ""} {
        error "no $min_max path at $::env(BF_CORNER)"
    }
    return $worst
}

# data delay of a path in ns, at the timer's own precision: last point's arrival less the first's
proc data_delay {end} {
    set first [[lindex [get_property $end points] 0] arrival]
    return [format %.9f [expr {([$end data_arrival_time] - $first) * 1e9}]]
}

# REPORTS
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 4
# every port and endpoint constrained, no loop
if {![check_setup -verbose]} {
    error "check_setup found gaps in the constraints at $::env(BF_CORNER)"
}

# path ends go stale once the timing is updated: each is read at once
set setup [worst_end max]
set setup_slack [get_property $setup slack]
set late [data_delay $setup]
set late_ends [list [get_property $setup startpoint] [get_property $setup endpoint]]
set hold [worst_end min]
set hold_slack [get_property $hold slack]
set early [data_delay $hold]
set early_ends [list [get_property $hold startpoint] [get_property $hold endpoint]]
set clocks [all_clocks]
if {[llength $clocks] == 0} {
    error "no clock in 6_final.sdc"
}
set period [get_property [lindex $clocks 0] period]

# DERATE: the same paths with the derates taken out; the ratio of their data delays
# is the derate that the timing applied
unset_timing_derate
set late_plain [data_delay [worst_end max -from [lindex $late_ends 0] -to [lindex $late_ends 1]]]
set early_plain [data_delay [worst_end min -from [lindex $early_ends 0] -to [lindex $early_ends 1]]]

set antennas [check_antennas]

set out [open $::env(BF_REPORT) w]
puts $out "corner = $::env(BF_CORNER)"
puts $out "period_ns = $period"
puts $out "setup_slack_ns = $setup_slack"
puts $out "hold_slack_ns = $hold_slack"
puts $out "late_delay_ns = $late"
puts $out "late_delay_plain_ns = $late_plain"
puts $out "early_delay_ns = $early"
puts $out "early_delay_plain_ns = $early_plain"
puts $out "antenna_violations = $antennas"
close $out
