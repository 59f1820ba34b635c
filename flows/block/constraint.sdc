# lm_block has no clock: it is a 4-phase dual-rail pipeline.  A virtual clock
# only gives the ports a reference, so that OpenSTA reports port-to-port paths.
current_design lm_block
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]

# The handshake closes loops: a latch's output feeds the completion detector,
# whose acknowledge, inverted, enables the latches before it.  We break every
# such loop at one documented place, the enable input (B) of the pipeline
# latches, so that no loop is left for OpenSTA to break where it likes; the
# data paths run through A -> Y of every latch and the acknowledge paths end
# at the enables.
set_disable_timing -from B -to Y [get_lib_cells */lm_c2r_*]
set_disable_timing -from B -to Y [get_lib_cells */lm_c2s_*]
