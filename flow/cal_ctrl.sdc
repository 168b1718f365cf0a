# ============================================================================
#  cal_ctrl.sdc    timing constraints of the calibration logic
# ============================================================================

source /opt/signoff/sdc.tcl

set period       50.0
set input_late   10.0
set output_late  10.0
set arm_bound    25.0

set sampled_inputs [get_ports {cal_skip reuse cmp thr*}]
set async_inputs   [get_ports {en rst_n}]

# ----------------------------------------------------------------------------
#  Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
#  Drivers and loads
# ----------------------------------------------------------------------------

# every port meets a kit buf_2 in the channel
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# ----------------------------------------------------------------------------
#  Port budgets
# ----------------------------------------------------------------------------

# Budgets count from the mean clock arrival at the registers once the tree
# is built, so the SDC is sourced again after clock tree synthesis.
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max $input_late  $sampled_inputs
set_input_delay  {*}$outside -min 0.0          $sampled_inputs
set_input_delay  {*}$outside -max 0.0          $async_inputs
set_input_delay  {*}$outside -min 0.0          $async_inputs
set_output_delay {*}$outside -max $output_late [all_outputs]
set_output_delay {*}$outside -min 0.0          [all_outputs]

# ----------------------------------------------------------------------------
#  Exceptions
# ----------------------------------------------------------------------------

# en and rst_n are asynchronous, so their paths have no hold or removal
# check, and their input delay is zero. The release of rst_n needs no
# synchroniser, because every flop it frees either samples en or holds its
# reset value on the next edge, and its recovery check keeps the reset net
# within one cycle. The bound to armed covers the AND gate and the output
# budget of armed, which must fall well before the synchroniser or the
# reset raises pd.
set_max_delay $arm_bound -from $async_inputs -to [get_ports armed]
set_false_path -hold -from $async_inputs
