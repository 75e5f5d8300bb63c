# Byte logic timing constraints, ns and pF

source /opt/signoff/sdc.tcl

# clocks
# clk_word and ck250 come from one source with coincident rising edges, so every path between
# them is timed as it stands (a clk_word launch is captured by the ck250 edge 4 ns later).
create_clock -name clk_word -period 8.0 [get_ports clk_word]
create_clock -name ck250 -period 4.0 [get_ports ck250]
create_clock -name rx_clk4 -period 4.0 [get_ports rx_clk4]

# The tree is measured once built, so the uncertainty holds only the jitter of the word clock
# source and of the received strobe.
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# derate
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# rx_clk4 to clk_word crossings
# rx_clk4 is the strobe divided by 4, with the word rate's frequency and no fixed phase to
# clk_word. It crosses only through the receive FIFO, whose Gray write pointer passes a two-flop
# synchroniser. The pointer changes once every two rx_clk4 periods, so a bound of one rx_clk4
# period on its bits keeps the skew between them below one pointer step.
set write_pointer [get_cells {u_rx_gearbox.write_gray_q*}]
set pointer_sync [get_cells {u_rx_gearbox.u_write_sync.meta_q*}]
set_max_delay 4.0 -ignore_clock_latency -from $write_pointer -to $pointer_sync
set_false_path -hold -from $write_pointer -to $pointer_sync

# A FIFO entry is read at least two word clocks after its pointer step reaches the synchroniser,
# and it is not written again before the read, so one word clock bounds the storage to read
# register paths with a word clock to spare.
set fifo_storage [get_cells {u_rx_gearbox.memory_q*}]
set fifo_read [get_cells {u_rx_gearbox.word* u_rx_gearbox.ones*}]
set_max_delay 8.0 -ignore_clock_latency -from $fifo_storage -to $fifo_read
set_false_path -hold -from $fifo_storage -to $fifo_read

# reset
# rst_n asserts every flip-flop asynchronously through the two reset synchronisers, and each
# domain's own synchroniser retimes its release. Only the spread of rst_n across the synchronisers
# is bounded, to one word clock, and the input delay is there only to give the port a launch.
set_input_delay 0.0 -clock clk_word [get_ports rst_n]
set_max_delay 8.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Port budgets count from the mean clock arrival at the logic's registers, so the serialisers,
# the deserialisers and the user logic must take their clocks at that point of the trees.
set word_clock [at_mean_arrival clk_word]
set tx_clock [at_mean_arrival ck250]
set rx_clock [at_mean_arrival rx_clk4]

# deserialiser side
# q_even and q_odd leave the eight deserialisers' flip-flops just after the rx_clk4 edge and
# cross the byte, so they are given a quarter of the period.
set deserialiser [get_ports {q_even[*] q_odd[*]}]
set_input_delay {*}$rx_clock -max 1.0 $deserialiser
set_input_delay {*}$rx_clock -min 0.0 $deserialiser

# serialiser side
# Each serialiser takes its frame on the next ck250 edge in flip-flops at the far end of the
# byte, which keep a quarter of the period for the route and their setup, and 0.1 ns of hold.
set serialiser [get_ports {tx_d[*]}]
set_output_delay {*}$tx_clock -max 1.0 $serialiser
set_output_delay {*}$tx_clock -min -0.1 $serialiser

# The receiver and delay line controls are static while they are used, and the delay line takes
# a step at any phase of the strobe, so they only need to settle within half a word clock.
set analog_controls [get_ports {dq_oe vddr_en cal[*] os_code[*] dly_sel[*]}]
set_output_delay {*}$word_clock -max 4.0 $analog_controls
set_output_delay {*}$word_clock -min 0.0 $analog_controls

# user side
# The user logic on clk_word launches and captures with 30 % of the word clock outside.
set user_inputs [get_ports {tx_word[*] reg_write reg_addr[*] reg_wdata[*]}]
set_input_delay {*}$word_clock -max 2.4 $user_inputs
set_input_delay {*}$word_clock -min 0.0 $user_inputs

set user_outputs [get_ports {rx_word[*] rx_valid reg_rdata[*]}]
set_output_delay {*}$word_clock -max 2.4 $user_outputs
set_output_delay {*}$word_clock -min 0.0 $user_outputs
