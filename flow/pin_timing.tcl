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

proc worst_path {from to delay} {
    set paths [find_timing_paths -from $from -to $to -path_delay $delay -group_path_count 1 -endpoint_path_count 1]
    if {[llength $paths] != 1} {
        puts "error: no $delay path from [get_full_name [lindex $from 0]] and the rest"
        exit 1
    }
    return [lindex $paths 0]
}

proc arrival {path} {
    return [get_property [lindex [get_property $path points] end] arrival]
}

# A data change at the port t after the edge leaves slack(0) - t of setup to
# the next edge, and slack(0) + t of hold, so setup = period - slack(0) and
# hold = -slack(0).
set flops [all_registers -data_pins]
foreach {label pattern} {reg_addr {reg_addr[*]} reg_wdata {reg_wdata[*]} reg_we {reg_we}} {
    set ports [get_ports $pattern]
    set setup_path [worst_path $ports $flops max]
    set hold_path [worst_path $ports $flops min]
    puts "figure ${label}_setup_ns [expr {$period - [get_property $setup_path slack]}]"
    puts "figure ${label}_hold_ns [expr {-[get_property $hold_path slack]}]"
}

# read access through the address decode, and clock to output from ref_in
puts "figure rdata_access_ns [arrival [worst_path [get_ports {reg_addr[*]}] [get_ports {reg_rdata[*]}] max]]"
foreach {label pattern} {reg_rdata {reg_rdata[*]} lock {lock} cal_fail {cal_fail}} {
    set ports [get_ports $pattern]
    puts "figure ${label}_clock_to_out_max_ns [arrival [worst_path [get_clocks ref] $ports max]]"
    puts "figure ${label}_clock_to_out_min_ns [arrival [worst_path [get_clocks ref] $ports min]]"
}

# load on ref_in: pin capacitance of its loads and the extracted wire
report_net -digits 5 [get_nets ref_in]

# rst_n to the synchronisers' reset pins, each edge with the slew at the pin,
# for the shortest pulse that the pins' minimum pulse width allows
foreach edge {fall rise} {
    puts "rst_n $edge to the reset pins"
    report_checks -${edge}_from [get_ports rst_n] -path_delay max -group_path_count 20 -endpoint_path_count 1 \
        -fields {slew} -digits 3
}
