current_design nestar_logic

# VIRTUAL CLOCK
# The decoder has no clock. The tester holds the test pins static while it measures,
# and the mux drivers that follow take about 100 ns to move a switch, so the 10 ns
# period only bounds the pin-to-output delay at 6 ns after 2 ns each of input and
# output budget.
set period 10.0
set io_delay 2.0
create_clock -name virtual_clock -period $period

set_input_delay $io_delay -clock virtual_clock [all_inputs]
set_output_delay $io_delay -clock virtual_clock [all_outputs]

# PIN LOADS
# Inputs come from the pads with slow edges. Outputs drive a few gates of the mux and
# buffer plus their wires.
set_input_transition 0.5 [all_inputs]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
