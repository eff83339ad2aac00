# kimo_sequencer: 10 MHz test clock
current_design kimo_sequencer

create_clock -name clk -period 100 [get_ports clk]

# ports
# The timing controller and the tester launch on the rising clock edge and
# reach the pins within 20 ns (a fifth of the period) and no sooner than 1 ns.
# test and rst_n also clear registers directly, so their release is timed as
# recovery and removal within the same window. The outputs leave 20 ns for the
# level shifters and drive 50 fF each (about 20 fF of shifter gate and its
# route). Edges are 0.2 ns, as in the channel benches.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max 20 $inputs
set_input_delay -clock clk -min 1 $inputs
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.05 [all_outputs]
set_input_transition 0.2 [all_inputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
