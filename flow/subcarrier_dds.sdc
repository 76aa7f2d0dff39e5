# Sub-carrier DDS at 40 MHz

source /opt/signoff/sdc.tcl

set period 25.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# 5% on-chip variation on cells and wires
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# surroundings
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set outside [at_mean_arrival clk]

# The increment comes from a register elsewhere on the chip, with its wiring across
set_input_delay {*}$outside -max 5.0 [get_ports {increment[*]}]
set_input_delay {*}$outside -min 0.1 [get_ports {increment[*]}]

# Reset is asserted at any time but released in the middle of a clock period, so its
# release is timed from the falling edge and keeps its recovery and removal checks.
set_input_delay {*}$outside -clock_fall -max 5.0 [get_ports rst_n]
set_input_delay {*}$outside -clock_fall -min 0.0 [get_ports rst_n]

# The code drives the DAC decoder through kit buffers, which get half a period
set_output_delay {*}$outside -max 12.5 [get_ports {code[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {code[*]}]
