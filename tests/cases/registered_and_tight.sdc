# ----------------------------------------------------------------------------
# registered_and_tight.sdc    Registered AND constraints that no block meets
# ----------------------------------------------------------------------------

# A 1 ns period leaves no room for the input delay and the converter, and an
# input that changes 2 ns ahead of the clock edge breaks every hold check.
create_clock -name CLK -period 1.0 [get_ports CLK]
set_input_delay -clock CLK -max 0.9 [all_inputs -no_clocks]
set_input_delay -clock CLK -min -2.0 [all_inputs -no_clocks]
set_input_transition 0.5 [all_inputs]
set_load 0.020 [all_outputs]
