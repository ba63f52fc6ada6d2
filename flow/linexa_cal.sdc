# ==============================================================================
# linexa_cal.sdc -- calibration logic timing constraints
# ==============================================================================
source /opt/signoff/sdc.tcl

set period        1000
set output_budget 100

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]

# ------------------------------------------------------------------------------
# On-chip variation
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n gain_set[*]}]

# The comparator's output inverter (w=0.42 l=1) is weaker than any kit cell,
# so its edge is given instead of a driver.
set_input_transition 1.5 [get_ports comp]

# Switch gates of the VD string and the DAC, and about 100 um of wire
set_load 0.02 [all_outputs]

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------
# Every output must reach the analog switches within a tenth of the period.
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max [expr {$period - $output_budget}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# ------------------------------------------------------------------------------
# Asynchronous and static inputs
# ------------------------------------------------------------------------------
# comp is asynchronous and lands in comp_meta, which has a whole clock to
# settle before the decision reads it. The bound keeps the comparator's wire
# short against the period, and no hold check applies.
set_max_delay 50 -ignore_clock_latency -from [get_ports comp]
set_false_path -hold -from [get_ports comp]

# rst_n asserts at once and is released through the two-flop synchroniser.
set_max_delay 50 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# gain_set is static, and after done the clock is stopped while gain_code
# follows it through the mux, so this path has no clock. OpenSTA counts the
# output delay of gain_code against a max delay, so a bound of one period
# leaves gain_set the same 100 ns to the pin as a clocked output.
set_max_delay $period -from [get_ports {gain_set[*]}] -to [get_ports {gain_code[*]}]
