# Calibration controller, 100 MHz

source /opt/signoff/sdc.tcl

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set inputs [get_ports {sa_out[*]}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 $outputs

# ports
set outside [at_mean_arrival clk]

# sa_out follows sae, which fires at most 2.5 ns after the edge at the slow corner
set_input_delay {*}$outside -max 3.0 $inputs
set_input_delay {*}$outside -min 0.5 $inputs

# trim, cal and ready settle within half a period, ahead of the next sae
set_output_delay {*}$outside -max 5.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# The reset is asynchronous and is released through the two-stage synchroniser, so it keeps only a bound
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
