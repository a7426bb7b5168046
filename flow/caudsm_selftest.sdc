# caudsm_selftest constraints

set clk_period 62.5
set port_budget [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

# dout changes 1.94 ns (ff_cold) to 4.27 ns (ss_cold) after the clk pin's 50 % rise. These come
# from a run of the timing bench of benches/review.toml at tt, ss_hot, ss_cold and ff_cold, its deck
# copied with measures over every change of dout in cycles 14 to 23 (schematic cells); the bench's
# own clk_to_dout, timed from the clock source, read 4.37 ns at ss_cold. The bounds are rounded
# outward. The controller takes dout on the falling edge, so setup is checked at the fall of the
# same cycle and hold at the fall before.
set_input_delay -max 4.4 -clock clk [get_ports dout]
set_input_delay -min 1.9 -clock clk [get_ports dout]
set_input_delay $port_budget -clock clk [get_ports {st_start rst_n}]

# The tester samples st_sdo at the falling edge, so it is timed over half a cycle to that edge.
# st_short leaves a falling-edge register and is timed over half a cycle to the next rise.
set_output_delay $port_budget -clock clk -clock_fall [get_ports st_sdo]
set_output_delay $port_budget -clock clk [get_ports {st_short st_busy st_done}]

# Derate early and late paths 5 % for on-chip variation. OpenSTA takes one of -early and -late
# in each call.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
