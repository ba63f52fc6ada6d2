# ==============================================================================
# timing.tcl -- routed slack and derates at one library corner
# ==============================================================================
foreach name {FLOW_LIBERTY FLOW_RESULTS FLOW_SDC FLOW_REPORTS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
}
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
file mkdir $reports

# ------------------------------------------------------------------------------
# Routed design at this corner
# ------------------------------------------------------------------------------
foreach liberty $::env(FLOW_LIBERTY) { read_liberty $liberty }
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
report_worst_slack -max -digits 6 > $reports/slack.rpt
report_worst_slack -min -digits 6 >> $reports/slack.rpt
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 4 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 4 > $reports/hold.rpt

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
# The worst register-to-register path of each side is reported with the SDC's
# derates and again, through the same pins and edges, without them. Nine
# digits keep the short net delays well above the report's rounding.
proc pinned {side} {
    set ends [find_timing_paths -path_delay $side -group_path_count 1 -sort_by_slack \
                  -from [all_registers -clock_pins] -to [all_registers -data_pins]]
    if {![llength $ends]} { error "no register-to-register path for $side" }
    set points [get_property [lindex $ends 0] points]
    set through {}
    foreach point [lrange $points 0 end-1] {
        lappend through [expr {[$point edge] eq "^" ? "-rise_through" : "-fall_through"}] [get_property $point pin]
    }
    set last [lindex $points end]
    lappend through [expr {[$last edge] eq "^" ? "-rise_to" : "-fall_to"}] [get_property $last pin]
    return $through
}

proc report_pinned {side through file} {
    report_checks -path_delay $side {*}$through -format full_clock_expanded -fields {input_pin} -digits 9 > $file
}

set late  [pinned max]
set early [pinned min]
report_pinned max $late  $reports/late_derated.rpt
report_pinned min $early $reports/early_derated.rpt

unset_timing_derate
report_pinned max $late  $reports/late_plain.rpt
report_pinned min $early $reports/early_plain.rpt
