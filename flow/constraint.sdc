# ============================================================================
# constraint.sdc  Clock, port budgets and exceptions of the readout logic
# ============================================================================
source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set period 200.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
# Every output drives the input of a row driver or a column switch beside the
# block, taken as 20 fF with its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------
set outside [at_mean_arrival clk]
set asynchronous [get_ports {fast run rst_n}]

# The outputs stay on this die and are sampled by no register. The row
# drivers and column switches act on the edge itself, so each output must
# settle within 10 ns of it (2.5 % of the shortest phase, 400 ns) and needs
# no hold time.
set_output_delay {*}$outside -max [expr {$period - 10.0}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The three inputs change at any time, so their delay only gives the
# bounds below a start point.
set_input_delay {*}$outside 0.0 $asynchronous

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# fast and run enter two-flop synchronisers, and rst_n is released while
# run_sync holds the sequencer idle, so every register loads its own reset
# value on the first edge after release. Hold and removal are cut for all
# three. Setup and recovery keep a 20 ns bound, so that a release reaches
# every register within one edge.
set_max_delay -ignore_clock_latency -from $asynchronous 20.0
set_false_path -hold -from $asynchronous
