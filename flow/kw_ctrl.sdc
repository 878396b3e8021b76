# ==============================================================================
# kw_ctrl.sdc  --  kw_ctrl timing at 1 MHz
# ==============================================================================

current_design kw_ctrl

set clk_period  1000.0
set io_fraction 0.2

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]

# Once the tree is built this file is read again before timing repair, and the
# clock must then stay propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# inputs come from level shifters, outputs drive them
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay  [expr {$clk_period * $io_fraction}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
