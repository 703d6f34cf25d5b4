# ----------------------------------------------------------------------------
# commutation.sdc    Constraints of the registered commutation decoder
# ----------------------------------------------------------------------------

# clock
create_clock -name CLK -period 50.0 [get_ports CLK]

# inputs
# H1 to H3, DIR and EN are asynchronous to CLK and are sampled by the input
# registers. Each is given 10 ns of the period for its source and 0 ns at the
# hold edge, so an input that changes with CLK is still held long enough.
set_input_delay -clock CLK -max 10.0 [all_inputs -no_clocks]
set_input_delay -clock CLK -min 0.0  [all_inputs -no_clocks]
set_input_transition 0.5 [all_inputs]

# outputs
# No output delay is set. The gate driver does not sample the enables on CLK,
# and its own dead time is far longer than the few nanoseconds between the
# registers' edge and the six pins.
set_load 0.020 [all_outputs]
