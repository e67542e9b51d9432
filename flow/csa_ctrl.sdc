# ============================================================================
# csa_ctrl.sdc   Timing constraints of the control logic
# ============================================================================

set period 20.0

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition  0.15 [get_clocks clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Inputs from the converter's controller
# csa_ctrl has no reset synchroniser, so it relies on the controller to
# release rst_n on clk. The release is therefore timed like cycle_start, and
# must meet recovery and removal at every flip-flop.
set timed_inputs [get_ports {cycle_start rst_n}]
set_input_delay -max [expr {0.3 * $period}] -clock clk $timed_inputs
set_input_delay -min 0.5                    -clock clk $timed_inputs

# Asynchronous and static inputs
# range_req may change at any time and the two-flop synchroniser takes up its
# phase, so it has no input delay. A max delay of half a period still bounds
# its wire to the first stage. The trim codes are written once after power-up
# and held, so their paths through the trim multiplexer are not timed.
set_max_delay  [expr {0.5 * $period}] -from [get_ports range_req]
set_false_path -from [get_ports {trim20[*] trim5[*]}]

# Outputs to the converter's controller and the analog blocks
set_output_delay -max [expr {0.3 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0                    -clock clk [all_outputs]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.05 [all_outputs]
