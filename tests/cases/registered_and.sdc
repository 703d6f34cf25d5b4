# ----------------------------------------------------------------------------
# registered_and.sdc    Constraints of the registered AND test block
# ----------------------------------------------------------------------------

create_clock -name CLK -period 50.0 [get_ports CLK]
set_input_delay -clock CLK -max 10.0 [all_inputs -no_clocks]
set_input_delay -clock CLK -min 0.0  [all_inputs -no_clocks]
set_output_delay -clock CLK 10.0 [all_outputs]
set_input_transition 0.5 [all_inputs]
set_load 0.020 [all_outputs]
