# ------------------------------------------------------------------------------
# constraint.sdc       Window counter clocks, ports and crossing
# ------------------------------------------------------------------------------
current_design window_counter

set clk_period        30500.0
set pulse_period      60.0
set pulse_high        30.0
set output_max_delay  10.0
set output_min_delay  0.0
set reset_max_delay   10.0
set clk_transition    2.0
set input_transition  0.5
set output_load       0.01

# ------------------------------------------------------------------------------
# clocks
# ------------------------------------------------------------------------------
create_clock -name clk   -period $clk_period   [get_ports clk]
create_clock -name pulse -period $pulse_period -waveform [list 0.0 $pulse_high] [get_ports pulse]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# PULSE comes from the one-shot and clk from the 32.768 kHz oscillator, with no
# phase relation. The only data between them is the Gray count, which changes
# one bit per PULSE edge and is taken through two clk flops.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks pulse]

# ------------------------------------------------------------------------------
# ports
# ------------------------------------------------------------------------------
set_input_transition $clk_transition   [get_ports clk]
set_input_transition $input_transition [get_ports {pulse rst_n}]
set_load $output_load [all_outputs]

set_output_delay -max $output_max_delay -clock clk [all_outputs]
set_output_delay -min $output_min_delay -clock clk [all_outputs]

# ------------------------------------------------------------------------------
# asynchronous reset
# ------------------------------------------------------------------------------
# rst_n has no clock. Its release reaches the clk registers through the two-flop
# reset synchroniser, and a release that meets a PULSE edge can only leave bit 0
# of the Gray count undecided. Its arrival at every register is bounded instead
# of timed against either clock, and it has no hold check.
set_max_delay $reset_max_delay -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
