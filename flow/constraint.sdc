# =============================================================================
# constraint.sdc: glemira_ctrl timing, 32 MHz with a 5% derate
# =============================================================================

current_design glemira_ctrl

# ---------------------------------------------------------------- clock
create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---------------------------------------------------------------- inputs
# range_req is asynchronous and meets only the synchroniser's first stage.
# rst_n is asserted asynchronously and released through the reset
# synchroniser, so neither carries a timed path.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {rst_n range_req}]
set_false_path -from [get_ports {rst_n range_req}]

# ---------------------------------------------------------------- outputs
# ready is read by the baseband on the same clock; range_b drives the
# filter's bias, which has no clock, and is given the same budget.
set_output_delay 6.25 -clock clk [get_ports {range_b ready}]
set_load 0.05 [get_ports {range_b ready}]
