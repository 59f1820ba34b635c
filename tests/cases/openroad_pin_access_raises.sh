#!/bin/bash
# A deliberate test bug, not part of the library: an OpenROAD whose pin_access
# raises a Tcl error ("simulated failure of pin_access").  tests/test_block.py
# copies it as `openroad` into a folder put first on PATH, with
# LM_REAL_OPENROAD naming the real tool; the script given last runs after
# pin_access is replaced by a procedure that raises.
args=("$@")
script=${args[-1]}
unset 'args[-1]'
fault=$script.fault.tcl
{ echo 'proc pin_access {args} {error "simulated failure of pin_access"}'; cat "$script"; } > "$fault"
exec "$LM_REAL_OPENROAD" "${args[@]}" "$fault"
