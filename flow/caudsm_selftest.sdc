# caudsm_selftest constraints

set clk_period 62.5
set port_budget [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

# dout is the comparator's decision, which settles 8 ns after the rise
set_input_delay 8.0 -clock clk [get_ports dout]
set_input_delay $port_budget -clock clk [get_ports {st_start rst_n}]

# st_short leaves a falling-edge register, so it is timed over half a cycle to the next rise
set_output_delay $port_budget -clock clk [all_outputs]

# Derate early and late paths 5 % for on-chip variation. OpenSTA takes one of -early and -late
# in each call.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
