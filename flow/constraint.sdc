current_design sar_ctrl

set clk_period 50.0
set clk_io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# pgood, standby, cmp and iref_ok are asynchronous, and each enters through its own synchroniser
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
