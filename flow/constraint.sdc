source /opt/signoff/sdc.tcl

create_clock -name clk -period 25.0 [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets, a fifth of the period
set outside [at_mean_arrival clk]
set inputs [get_ports {EN BIAS_OK COUNT[*]}]
set outputs [get_ports {MUTE READY}]
set_input_delay {*}$outside -max 5.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 5.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# EN's release and BIAS_OK come at any phase and bring a new value only to the synchronisers' first stages
set_false_path -hold -from [get_ports {EN BIAS_OK}]

# COUNT is set on pins and held while EN is high
set_false_path -from [get_ports {COUNT[*]}]
