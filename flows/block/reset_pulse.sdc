# Minimum low-pulse width of the reset/set inputs of link-muller cells, for a
# separate OpenSTA run after the design's own SDC (see the README).  The
# reset input is made a clock whose low phase is the pulse the design gives
# (RESET_LOW ns); the cells' RESET_B -> Y and SET_B -> Y arcs are cut for this
# run, so that the clock ends at the control pins where min_pulse_width is.
if {![info exists RESET_PORT]} {set RESET_PORT rst_n}
if {![info exists RESET_LOW]}  {set RESET_LOW 10.0}
create_clock -name reset_pulse -period [expr {100.0 + $RESET_LOW}] \
  -waveform [list 0 100.0] [get_ports $RESET_PORT]
set_disable_timing -from RESET_B -to Y [get_lib_cells */lm_c2r_*]
set_disable_timing -from SET_B -to Y [get_lib_cells */lm_c2s_*]
