# ----------------------------------------------------------------------------
# commutation.sdc    Constraints of the registered commutation decoder
# ----------------------------------------------------------------------------

# clock
create_clock -name CLK -period 50.0 [get_ports CLK]

# inputs
# H1 to H3, DIR and EN are asynchronous to CLK and are sampled by the input
# registers. The maximum leaves 10 ns of the period to their source, and the
# minimum of 0 ns checks hold for an input that changes at the clock edge.
set_input_delay -clock CLK -max 10.0 [all_inputs -no_clocks]
set_input_delay -clock CLK -min 0.0  [all_inputs -no_clocks]
set_input_transition 0.5 [all_inputs]

# outputs
# No output delay is set. The gate driver does not sample the enables on CLK,
# and its dead time is far longer than the few nanoseconds from the clock edge
# to the six pins.
set_load 0.020 [all_outputs]
