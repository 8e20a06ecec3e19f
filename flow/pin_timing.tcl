# Register-port setup and hold at ref_in, clock to output and the load on
# ref_in, at one corner on the flow bench's parasitics. Figures are printed as
# "figure NAME VALUE".
foreach name {CORNER_LIB ODB SPEF LOGIC_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "error: $name is not set"
        exit 1
    }
}

read_liberty $::env(CORNER_LIB)
read_db $::env(ODB)
read_spef $::env(SPEF)
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
read_spef $::env(SPEF)

# The SDC's register-port budgets count from the mean clock arrival at the
# registers. Here every port is timed from the edge at ref_in itself, with the
# SDC's derate and uncertainty kept.
set period [get_property [get_clocks ref] period]
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock ref 0.0 $register_inputs
set_output_delay -clock ref 0.0 [get_ports {reg_rdata[*] lock cal_fail}]

# The path ends are freed with the list that holds them, so each figure is
# read inside the procedure that finds its path.
proc worst_paths {from to delay} {
    set paths [find_timing_paths -from $from -to $to -path_delay $delay -group_path_count 1 -endpoint_path_count 1]
    if {[llength $paths] != 1} {
        puts "error: [llength $paths] $delay paths where one was wanted"
        exit 1
    }
    return $paths
}

proc worst_slack_of {from to delay} {
    set paths [worst_paths $from $to $delay]
    return [get_property [lindex $paths 0] slack]
}

proc worst_arrival_of {from to delay} {
    set paths [worst_paths $from $to $delay]
    return [get_property [lindex [get_property [lindex $paths 0] points] end] arrival]
}

# A data change at the port t after the edge leaves slack(0) - t of setup to
# the next edge, and slack(0) + t of hold, so setup = period - slack(0) and
# hold = -slack(0).
set flops [all_registers -data_pins]
foreach {label pattern} {reg_addr {reg_addr[*]} reg_wdata {reg_wdata[*]} reg_we {reg_we}} {
    set ports [get_ports $pattern]
    puts "figure ${label}_setup_ns [expr {$period - [worst_slack_of $ports $flops max]}]"
    puts "figure ${label}_hold_ns [expr {-[worst_slack_of $ports $flops min]}]"
}

# read access through the address decode, and clock to output from ref_in
puts "figure rdata_access_ns [worst_arrival_of [get_ports {reg_addr[*]}] [get_ports {reg_rdata[*]}] max]"
foreach {label pattern} {reg_rdata {reg_rdata[*]} lock {lock} cal_fail {cal_fail}} {
    set ports [get_ports $pattern]
    puts "figure ${label}_clock_to_out_max_ns [worst_arrival_of [get_clocks ref] $ports max]"
    puts "figure ${label}_clock_to_out_min_ns [worst_arrival_of [get_clocks ref] $ports min]"
}

# load on ref_in: pin capacitance of its loads and the extracted wire
report_net -digits 5 ref_in

# rst_n to the synchronisers' reset pins: the delay of each edge from rst_n
# alone, and the slew at the pin. A low pulse reaches a pin lengthened by the
# rise delay less the fall delay.
proc reset_edge {edge pin} {
    set paths [find_timing_paths -${edge}_from [get_ports rst_n] -through $pin -unconstrained \
                   -path_delay max -group_path_count 1 -endpoint_path_count 1]
    if {[llength $paths] != 1} {
        puts "error: no $edge path from rst_n through [get_full_name $pin]"
        exit 1
    }
    foreach point [get_property [lindex $paths 0] points] {
        if {[get_full_name [get_property $point pin]] eq [get_full_name $pin]} {
            return [get_property $point arrival]
        }
    }
    puts "error: the path from rst_n misses [get_full_name $pin]"
    exit 1
}

foreach pin [get_pins -hierarchical *reset.stages*/RESET_B] {
    puts "reset pin [get_full_name $pin] fall [reset_edge fall $pin] slew [get_property $pin slew_max_fall]\
          rise [reset_edge rise $pin] slew [get_property $pin slew_max_rise]"
}
