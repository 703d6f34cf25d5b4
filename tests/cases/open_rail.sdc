# ----------------------------------------------------------------------------
# open_rail.sdc    Constraints of the open-rail test block
# ----------------------------------------------------------------------------

set_input_transition 0.5 [all_inputs]
set_load 0.020 [all_outputs]
