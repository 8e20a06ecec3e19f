current_design achillea_logic

# clocks
create_clock -name ref -period 6.667 [get_ports ref_in]
create_clock -name fdiv -period 5.0 [get_ports fdiv]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# drive, load and derate
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Register-port budgets count from the mean arrival of ref at the registers,
# so the tree's insertion delay is not charged to them. Before the tree is
# built this is the plain ref clock.
source /opt/signoff/sdc.tcl
set register_timing [at_mean_arrival ref]

# register port and status outputs
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set control_outputs [get_ports {reg_rdata[*] lock cal_fail band[*] pump_en bleed_en cal sel[*] trim[*] lean pd}]
set_input_delay {*}$register_timing -max 2.0 $register_inputs
set_input_delay {*}$register_timing -min 0.1 $register_inputs
set_output_delay {*}$register_timing -max 2.0 $control_outputs
set_output_delay {*}$register_timing -min 0.0 $control_outputs

# lead leaves the PFD's own flop, which is clocked by ref_in itself
set_input_delay -clock ref -max 1.0 [get_ports lead]
set_input_delay -clock ref -min 0.1 [get_ports lead]

# The modulator word leaves a falling-edge register and must settle within
# 2.5 ns of the falling edge at ref_in, which the next falling edge less
# 4.167 ns gives.
set_output_delay -clock ref -clock_fall -max [expr {6.667 - 2.5}] [get_ports {p[*]}]
set_output_delay -clock ref -clock_fall -min 0.0 [get_ports {p[*]}]

# cmp (the duty comparator) and rst_n have no clock. Each enters through a
# two-flop synchroniser, so only a bound on the wire to the first flop is kept.
set_input_delay -clock ref 0.0 [get_ports {cmp rst_n}]
set_max_delay 2.0 -from [get_ports {cmp rst_n}]
set_false_path -hold -from [get_ports {cmp rst_n}]

# ref and fdiv are asynchronous and every crossing has a two-flop
# synchroniser. The bound keeps the Gray bus skew far inside one fdiv period.
set_max_delay 2.0 -ignore_clock_latency -from [get_clocks fdiv] -to [get_clocks ref]
set_max_delay 2.0 -ignore_clock_latency -from [get_clocks ref] -to [get_clocks fdiv]
set_false_path -hold -from [get_clocks fdiv] -to [get_clocks ref]
set_false_path -hold -from [get_clocks ref] -to [get_clocks fdiv]

# The watchdog's flag gates lock, pump_en and bleed_en, and lock's status bit,
# straight from the fdiv domain. Those paths to the ports get one reference
# period, as every other control output.
set_max_delay 6.667 -ignore_clock_latency -from [get_clocks fdiv] -to $control_outputs
