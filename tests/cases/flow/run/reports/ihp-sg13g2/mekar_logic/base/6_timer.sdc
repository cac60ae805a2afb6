###############################################################################
# Created by write_sdc
###############################################################################
current_design mekar_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk_word -period 4.0000 [get_ports {clk_word}]
set_clock_uncertainty -setup 0.1000 clk_word
set_clock_uncertainty -hold 0.0500 clk_word
set_propagated_clock [get_clocks {clk_word}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
