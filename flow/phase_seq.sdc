# ------------------------------------------------------------------------------
# phase_seq.sdc  timing constraints of the phase sequencer
# ------------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

set period 66.667

# ------------------------------------------------------------------------------
# clock
# ------------------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# ports
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set outside [at_mean_arrival clk]

# q comes from the comparator latch, which is clocked by cmp_clk at start 9
# and is read at start 10.
set_input_delay  {*}$outside -max [expr {0.50 * $period}] [get_ports q]
set_input_delay  {*}$outside -min 0.0                     [get_ports q]
set_input_delay  {*}$outside 0.0                          [get_ports rst_n]
set_output_delay {*}$outside -max [expr {0.20 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0                     [all_outputs]

# ------------------------------------------------------------------------------
# exceptions
# ------------------------------------------------------------------------------
# rst_n is asynchronous and clears only the two-stage release synchroniser,
# whose stages retime its release. Its delay is bounded and not held.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
