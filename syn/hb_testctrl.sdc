# ============================================================================
# hb_testctrl.sdc : tester clock, port budgets and derates
# ============================================================================

source /opt/signoff/sdc.tcl

# Clock
# tclk runs at most at 20 MHz, the pin table's maximum.
create_clock -name tclk -period 50.0 [get_ports tclk]
set_clock_uncertainty -setup 0.2  [get_clocks tclk]
set_clock_uncertainty -hold  0.05 [get_clocks tclk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks tclk]
}

# Drive and load
set inputs  [get_ports {trst_n tmode tsel[*]}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

# Port budgets
set outside [at_mean_arrival tclk]
set_input_delay  {*}$outside -max 10.0 $inputs
set_input_delay  {*}$outside -min 0.0  $inputs
set_output_delay {*}$outside -max 10.0 $outputs
set_output_delay {*}$outside -min 0.0  $outputs

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
