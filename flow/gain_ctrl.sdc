# ==============================================================================
# gain_ctrl.sdc  -  constraints of the gain register
# ==============================================================================
current_design gain_ctrl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
# load is strobed by the host controller that also drives gain1:0, at 1 MHz at most: a gain
# change is a rare, slow event, and the front end has no faster clock of its own.
set period 1000.0
create_clock -name load -period $period [get_ports load]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# gain1:0 is set up a fifth of a period ahead of the load edge and held after it.
set_input_delay  -clock load -max [expr {0.8 * $period}] [get_ports {gain0 gain1}]
set_input_delay  -clock load -min [expr {0.2 * $period}] [get_ports {gain0 gain1}]
set_input_delay  -clock load [expr {0.2 * $period}] [get_ports {rst_n settle}]
set_output_delay -clock load [expr {0.2 * $period}] [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# the gates of the capacitor switches and settle switches, with their wiring
set_load 0.02 [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
