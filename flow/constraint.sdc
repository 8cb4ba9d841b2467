# ============================================================================
# constraint.sdc   40 MHz clock, port budgets and 5% derate
# ============================================================================
current_design calibration

set clock_period 25.0
set port_delay   [expr {$clock_period * 0.2}]

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ports
set_input_delay  $port_delay -clock clk [get_ports {start osc rst_n pd}]
set_output_delay $port_delay -clock clk [all_outputs]

# pd sets pd_seen asynchronously and is synchronised behind it, so no clock
# relation to it is timed.
set_false_path -from [get_ports pd]

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
