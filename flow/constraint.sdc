# Constraints of the training logic, one clock (clk_word, 250 MHz from the demux)
current_design mekar_logic

create_clock -name clk_word -period 4.0 [get_ports clk_word]
set_clock_uncertainty -setup 0.10 [get_clocks clk_word]
set_clock_uncertainty -hold 0.05 [get_clocks clk_word]

# The flow re-reads this file once the clock tree is built (post_cts.tcl) and times from then on with
# the tree's own latency.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk_word]
}

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set data_inputs [get_ports {dout[*] eout[*] host_address[*] host_write host_write_data[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.010 [all_outputs]

# Slice samples. The demux changes dout and eout after the falling edge of clk_word, 69.72 to
# 137.21 ps later at slow and 34.3 to 71.37 ps at fast (backend bench, schematic, at slow and fast,
# with 20 fF on clk_word and 5 fF on each output), so the latest figure at slow is the max and the
# earliest at fast the min.
set slice_inputs [get_ports {dout[*] eout[*]}]
set_input_delay -clock clk_word -clock_fall -max 0.13721 $slice_inputs
set_input_delay -clock clk_word -clock_fall -min 0.0343 $slice_inputs

# Port budgets of the host port and the codes count from the mean clock arrival at the registers
# (a reference pin once the tree is built), because the host's registers and the slice's code
# latches sit on their own branches of clk_word. Before the tree this is plain -clock clk_word.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_word]

# host port, on clk_word: a quarter of the period outside
set host_inputs [get_ports {host_address[*] host_write host_write_data[*]}]
set_input_delay {*}$outside -max 1.0 $host_inputs
set_input_delay {*}$outside -min 0.0 $host_inputs

# Codes to the slice (tap_*, spacing, thr_*, amp_e, amp_o, cal_short) feed DACs and switches that settle over many
# words, and word, word_valid, status, locked, prbs_pattern and host_read_data go to the host on
# clk_word. Both get a quarter of the period outside.
set_output_delay {*}$outside -max 1.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The rst pin sets the reset synchronisers asynchronously while the demux divider holds clk_word
# stopped, and the logic leaves reset through the synchronisers once the clock runs, so no timed path
# starts at rst.
set_false_path -from [get_ports rst]
