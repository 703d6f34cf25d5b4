# ----------------------------------------------------------------------------
# multiplier.sdc    Constraints of the 8 by 8 array multiplier
# ----------------------------------------------------------------------------

# The multiplier has no register and no clock, so only its pins are set.
set_input_transition 0.5 [all_inputs]
set_load 0.020 [all_outputs]
