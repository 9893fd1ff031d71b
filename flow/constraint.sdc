# ============================================================================
# constraint.sdc -- timing constraints of bertrim_ctrl
# ============================================================================
source /opt/signoff/sdc.tcl

# clock
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# drivers and loads
set inputs [get_ports {cmp rst_n gain[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port budgets count from the mean clock arrival at the registers once the
# tree is built, and from the clock port before it. rst_n is asynchronous
# but keeps its budget, so that the release of the reset synchroniser is
# timed for recovery and removal. The GAIN pins are static settings without
# a clock, and they take the same budgets so that their decode to the tap
# outputs is timed between the input and output delays.
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 30.0 $inputs
set_input_delay  {*}$outside -min  2.0 $inputs
set_output_delay {*}$outside -max 30.0 [all_outputs]
set_output_delay {*}$outside -min  0.0 [all_outputs]
