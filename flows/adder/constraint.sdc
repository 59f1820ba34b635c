# The adders have no clock: dual-rail data and a spacer, 4-phase.  A virtual
# clock only gives the ports a reference, so that OpenSTA reports
# input-to-output paths.  Same constraints for both variants.
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
