read_liberty $env(FLOW_LIB)
read_db $env(FLOW_ODB)

# ONE CORNER
set libraries [get_libs *]
if {[llength $libraries] != 1 || [get_property [lindex $libraries 0] filename] ne $env(FLOW_LIB)} {
    error "the session must hold $env(FLOW_LIB) alone"
}
foreach instance [get_cells *] {
    if {[get_property $instance liberty_cell] eq ""} {
        error "[get_full_name $instance] has no cell in $env(FLOW_LIB)"
    }
}

set ::clock_tree_built 1
read_sdc $env(FLOW_SDC)
read_spef $env(FLOW_SPEF)

# PARASITICS
# Drivers of dangling nets (adder outputs that nothing reads, tie and dummy-load outputs) have no SPEF entry.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
foreach line [split $annotation "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} continue
    set pin [get_pins -quiet $name]
    if {$pin eq ""} { error "unannotated driver $name is not a pin" }
    set net [get_nets -quiet -of_objects $pin]
    if {$net ne "" && [llength [get_pins -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] > 1} {
        error "net [get_full_name $net] has loads but no parasitics"
    }
}

# REPORTS
set report [open $env(FLOW_REPORT) w]
puts $report "liberty $env(FLOW_LIB)\nspef $env(FLOW_SPEF)\n$annotation"
close $report
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3 >> $env(FLOW_REPORT)
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3 >> $env(FLOW_REPORT)
report_checks -from [get_ports cmp_q] -path_delay min -format full_clock_expanded >> $env(FLOW_REPORT)
report_clock_latency >> $env(FLOW_REPORT)
check_setup -verbose >> $env(FLOW_REPORT)

set report [open $env(FLOW_REPORT) a]
puts $report "worst_setup_slack [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts $report "worst_hold_slack [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
close $report
