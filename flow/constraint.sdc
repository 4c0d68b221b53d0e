# ------------------------------------------------------------------------------
# constraint.sdc  CUNA frame sequencer, cuna_seq
# ------------------------------------------------------------------------------

set clk_period 1000.0
if {[info exists ::env(SEQ_PERIOD_NS)] && $::env(SEQ_PERIOD_NS) ne ""} {
    set clk_period $::env(SEQ_PERIOD_NS)
}

# Port budgets as a share of the period, so that the sweep keeps them in step
set io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Once the tree is built, time it as built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Outside world: inputs from a buf_4, outputs into the channel's switch drivers
set seq_inputs [get_ports {rst_n tint[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $seq_inputs
set_load 0.010 [all_outputs]

# Budgets count from the registers' mean clock arrival once the tree exists
# (plain -clock clk before it); see 'signoff help timing'.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# tint is written in the clock's domain; rst_n comes from a reset
# synchroniser outside the block, so recovery and removal are timed as well.
set_input_delay {*}$outside -max [expr {$io_pct * $clk_period}] $seq_inputs
set_input_delay {*}$outside -min 0.0 $seq_inputs
set_output_delay {*}$outside -max [expr {$io_pct * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
