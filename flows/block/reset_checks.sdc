# Reset and set timing of link-muller cells in a clockless design, for a
# separate OpenSTA run after the design's own SDC (see the README, "Reset and
# set timing in OpenSTA").
#
# OpenSTA checks a recovery/removal group only against a clock at its related
# pin; in a handshake design A and B carry data.  So this file makes the data
# pins of the lm_c2r_*/lm_c2s_* cells the sources of an ideal clock `hs`
# whose edges stand for the handshake's:
#   the reset is released at 0 (plus RST_DLY, plus the reset net's delay),
#   the first data edge that races the release comes T_SEP after it,
#   the last one before it came PERIOD - T_SEP before it.
# recovery slack = T_SEP - recovery - (RST_DLY + reset path delay)
# removal  slack = PERIOD - T_SEP + RST_DLY + reset path delay - removal
# lm_c2r_* race falling A/B (the fall of hs), lm_c2s_* rising A/B (hs_s).
#
# Set before sourcing (defaults below): RESET_PORT (the reset/set input of
# the design), T_SEP, PERIOD, RST_DLY (ns).
if {![info exists RESET_PORT]} {set RESET_PORT rst_n}
if {![info exists T_SEP]}      {set T_SEP 5.0}
if {![info exists PERIOD]}     {set PERIOD 10.0}
if {![info exists RST_DLY]}    {set RST_DLY 0.0}

set lm_reset_cells [get_cells -hierarchical -filter "ref_name =~ lm_c2r_*"]
set lm_set_cells   [get_cells -hierarchical -filter "ref_name =~ lm_c2s_*"]
set lm_races [list]
if {[llength $lm_reset_cells]} {
  create_clock -name hs -period $PERIOD -waveform [list 0 $T_SEP] \
    [get_pins -of_objects $lm_reset_cells -filter "name == A || name == B"]
  lappend lm_races hs
}
if {[llength $lm_set_cells]} {
  create_clock -name hs_s -period $PERIOD -waveform [list $T_SEP $PERIOD] \
    [get_pins -of_objects $lm_set_cells -filter "name == A || name == B"]
  lappend lm_races hs_s
}
# the checks read the real slew at A and B (an ideal clock would give them 0)
set_propagated_clock [get_clocks $lm_races]
# the clocks stand for the handshake at these pins only: not beyond the cells
set_sense -type clock -stop_propagation \
  [get_pins -of_objects [concat $lm_reset_cells $lm_set_cells] -filter "name == Y"]
set_input_delay $RST_DLY -clock [lindex $lm_races 0] [get_ports $RESET_PORT]
