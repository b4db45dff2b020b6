# Wake-up sequencer at 20 MHz, timed at the flow's slow and fast corners

create_clock -name clk_seq -period 50.0 [get_ports clk_seq]
set_clock_transition 0.2 [get_clocks clk_seq]

# Hold uncertainty is kept small, because the whole tree is two levels in a 30 um block. With
# 0.25 ns and a hold margin of 0.2 ns the flow put a delay cell after 8 of the 9 flops.
set_clock_uncertainty -setup 0.25 [get_clocks clk_seq]
set_clock_uncertainty -hold 0.05 [get_clocks clk_seq]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pd and rst_n are asynchronous to clk_seq and reach the flops only as resets or through
# combinational outputs. The counting flop samples the release on a falling edge, so no path
# from these two ports has a clock relation to keep.
set_input_delay 0.0 -clock clk_seq [get_ports {pd rst_n}]
set_input_transition 0.2 [get_ports {pd rst_n}]
set_false_path -from [get_ports {pd rst_n}]

# Outputs
# ready and latch_en feed the latch-type clock gate of the core, which takes its enable while
# clk_seq is low, so they must settle well before the next rising edge.
set_output_delay -max 10.0 -clock clk_seq [all_outputs]
set_output_delay -min 0.0 -clock clk_seq [all_outputs]
set_load 0.01 [all_outputs]
