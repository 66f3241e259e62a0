# Sequencer at a 20 ns clock with a 5 % derate

current_design caber_sequencer

set period 20.0
create_clock -name clock -period $period [get_ports clock]

# The requests and reset are asynchronous and pass synchronisers, but they are still given
# a clocked budget so that every path into the first flops is bounded.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clock -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clock -min 0.0 $inputs

set_load 0.02 [all_outputs]
set_output_delay -clock clock -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clock -min 0.0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
