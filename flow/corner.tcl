# One corner of the routed logic, with parasitics extracted here and scaled
# for the corner. Figures are printed as "figure NAME VALUE".
foreach name {CORNER_LIB ODB RCX_RULES RC_SCALE SPEF LOGIC_SDC REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "error: $name is not set"
        exit 1
    }
}

read_liberty $::env(CORNER_LIB)
read_db $::env(ODB)

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set scale $::env(RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(SPEF)
read_spef $::env(SPEF)

# The SDC's loads come after the first SPEF, so it is read again to time them.
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
read_spef $::env(SPEF)

# timing
set report $::env(REPORT)
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} \
    -digits 3 > $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} \
    -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
check_setup -verbose >> $report

puts "figure setup_slack_ns [worst_slack -max]"
puts "figure hold_slack_ns [worst_slack -min]"
puts "figure max_slew [sta::max_slew_violation_count]"
puts "figure max_capacitance [sta::max_capacitance_violation_count]"
puts "figure max_fanout [sta::max_fanout_violation_count]"
puts "figure antenna_nets [check_antennas]"

# the modulator word, from the falling edge at ref_in
proc word_arrivals {delay} {
    set times {}
    foreach end [find_timing_paths -to [get_ports {p[*]}] -path_delay $delay -group_path_count 4 -endpoint_path_count 1] {
        lappend times [get_property [lindex [get_property $end points] end] arrival]
    }
    return $times
}

set falling [expr {[get_property [get_clocks ref] period] / 2}]
puts "figure word_settled_ns [expr {[tcl::mathfunc::max {*}[word_arrivals max]] - $falling}]"
puts "figure word_first_change_ns [expr {[tcl::mathfunc::min {*}[word_arrivals min]] - $falling}]"

# vectorless power, when asked for
if {[info exists ::env(POWER_REPORT)]} {
    set_power_activity -input -activity 0.1
    report_power > $::env(POWER_REPORT)
    set file [open $::env(POWER_REPORT)]
    set text [read $file]
    close $file
    if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $text -> total]} {
        puts "error: no total in $::env(POWER_REPORT)"
        exit 1
    }
    puts "figure power_mw [expr {$total * 1e3}]"
}
