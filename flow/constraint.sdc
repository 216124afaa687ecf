# tm_decoder timing constraints

current_design tm_decoder

# The decoder is combinational and TM is static, set by the tester before it reads the bus, which settles
# in microseconds through the isolation resistor. We time it against a 10 ns virtual clock with 2 ns of
# pad and wire on each side, so 6 ns are left for the gates, far more than they need and far less than
# anything the bus could notice.
create_clock -name tm_clock -period 10.0
set_input_delay 2.0 -clock tm_clock [all_inputs]
set_output_delay 2.0 -clock tm_clock [all_outputs]

# TM comes from a pad. Each output drives one tmux gate, at most the 12 um by 0.4 um pMOS, and 0.1 pF
# covers that gate with its wire.
set_input_transition 0.5 [all_inputs]
set_load 0.1 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
