# lm_activity.tcl: vectorless power through link-muller cells in OpenSTA.
#
# OpenSTA propagates switching activity only through output pins with a
# Liberty `function` (or an ff/latch group); a statetable cell's output
# (state_function) gets none, so `report_power` without simulation activity
# gives 0 for every C-element and for everything it drives.  This gives each
# such output the stationary activity of its statetable, driven by
# independent two-state inputs with the density and duty OpenSTA has at the
# cell's input pins (a 2-input C-element whose inputs toggle at densities dA,
# dB toggles at dA.dB/(dA+dB)), in passes until the values settle.
#
# Usage, after link_design, the SDC and set_power_activity on the inputs:
#   source $LM_ROOT/flows/power/lm_activity.tcl
#   celem_annotate_activity <our Liberty file> ?max_passes? ?verbose?
#   report_power
#
# Where C-elements close a loop (a handshake ring) the inputs are not
# independent and the passes decay towards 0; it then says so: take the
# activities from simulation there (read_vcd / read_saif).

namespace eval celem {
  variable tables   ;# cell -> {inputs node rows}; rows: list of {vals next}
  variable outputs  ;# cell -> list of {pin invert}
}

# Parse statetables of a Liberty file (light-weight, regexp based).
proc celem::parse_lib {file} {
  variable tables; variable outputs
  set fh [open $file]; set txt [read $fh]; close $fh
  regsub -all {\\\n} $txt " " txt
  set starts [regexp -all -indices -inline {\n\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $txt]
  set n [llength $starts]
  for {set i 0} {$i < $n} {incr i 2} {
    set s [lindex $starts $i 0]
    set e [expr {$i + 2 < $n ? [lindex $starts [expr {$i + 2}] 0] : [string length $txt]}]
    set name [string range $txt {*}[lindex $starts [expr {$i + 1}]]]
    set body [string range $txt $s $e]
    if {![regexp {statetable\s*\(\s*"([^"]*)"\s*,\s*"([^"]*)"\s*\)\s*\{\s*table\s*:\s*"([^"]*)"} \
            $body -> ins node tbl]} continue
    set rows {}
    foreach row [split $tbl ","] {
      set f [split $row ":"]
      if {[llength $f] != 3} continue
      lappend rows [list [string trim [lindex $f 0]] [string trim [lindex $f 1]] [string trim [lindex $f 2]]]
    }
    set tables($name) [list $ins $node $rows]
    set outs {}
    foreach {- pin sf} [regexp -all -inline {pin\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{[^\}]*?state_function\s*:\s*"([^"]*)"} $body] {
      set sf [string trim $sf]
      if {$sf eq $node} { lappend outs [list $pin 0] } \
      elseif {$sf eq "!$node" || $sf eq "${node}'"} { lappend outs [list $pin 1] }
    }
    set outputs($name) $outs
  }
}

# Does a statetable input spec (L H - R F ...) accept value v?
proc celem::match {spec v} {
  switch -- $spec { L { return [expr {$v == 0}] } H { return [expr {$v == 1}] } - { return 1 } default { return 0 } }
}

# Next internal state for input vector x (list of 0/1) and current state q.
proc celem::next_state {rows x q} {
  foreach r $rows {
    lassign $r ins cur nxt
    set ok 1; set k 0
    foreach spec $ins { if {![match $spec [lindex $x $k]]} { set ok 0; break }; incr k }
    if {!$ok || ![match $cur $q]} continue
    switch -- $nxt { L { return 0 } H { return 1 } N { return $q } default { return $q } }
  }
  return $q
}

# Exact stationary density (transitions per second) and duty of the node.
# acts: list of {density_per_s duty} per statetable input.
proc celem::solve {rows acts} {
  set n [llength $acts]
  set var {}; set fixed {}
  for {set k 0} {$k < $n} {incr k} {
    lassign [lindex $acts $k] d p
    if {$d <= 0 || $p <= 1e-6 || $p >= 1 - 1e-6} { lappend fixed $k [expr {$p >= 0.5}] } \
    else { lappend var $k }
  }
  set m [llength $var]
  set ns [expr {1 << ($m + 1)}]
  # state s: bits 0..m-1 = variable inputs, bit m = q
  for {set s 0} {$s < $ns} {incr s} { for {set t 0} {$t < $ns} {incr t} { set Q($s,$t) 0.0 } }
  for {set s 0} {$s < $ns} {incr s} {
    set q [expr {($s >> $m) & 1}]
    for {set j 0} {$j < $m} {incr j} {
      lassign [lindex $acts [lindex $var $j]] d p
      set b [expr {($s >> $j) & 1}]
      set rate [expr {$b == 0 ? $d / (2.0 * (1 - $p)) : $d / (2.0 * $p)}]
      set s2 [expr {$s ^ (1 << $j)}]
      set x [lrepeat $n 0]
      foreach {k v} $fixed { lset x $k $v }
      for {set jj 0} {$jj < $m} {incr jj} { lset x [lindex $var $jj] [expr {($s2 >> $jj) & 1}] }
      set q2 [next_state $rows $x $q]
      set t [expr {($s2 & ((1 << $m) - 1)) | ($q2 << $m)}]
      set Q($s,$t) [expr {$Q($s,$t) + $rate}]
      set Q($s,$s) [expr {$Q($s,$s) - $rate}]
    }
  }
  # solve pi Q = 0, sum pi = 1 (Gauss-Jordan on Q^T with last row replaced)
  for {set i 0} {$i < $ns} {incr i} {
    for {set j 0} {$j < $ns} {incr j} { set M($i,$j) [expr {$i == $ns - 1 ? 1.0 : $Q($j,$i)}] }
    set M($i,$ns) [expr {$i == $ns - 1 ? 1.0 : 0.0}]
  }
  for {set c 0} {$c < $ns} {incr c} {
    set piv $c
    for {set r $c} {$r < $ns} {incr r} { if {abs($M($r,$c)) > abs($M($piv,$c))} { set piv $r } }
    if {abs($M($piv,$c)) < 1e-30} continue
    for {set j 0} {$j <= $ns} {incr j} { set tmp $M($c,$j); set M($c,$j) $M($piv,$j); set M($piv,$j) $tmp }
    for {set r 0} {$r < $ns} {incr r} {
      if {$r == $c} continue
      set f [expr {$M($r,$c) / $M($c,$c)}]
      if {$f == 0} continue
      for {set j $c} {$j <= $ns} {incr j} { set M($r,$j) [expr {$M($r,$j) - $f * $M($c,$j)}] }
    }
  }
  set dens 0.0; set duty 0.0
  for {set s 0} {$s < $ns} {incr s} {
    set pi [expr {abs($M($s,$s)) < 1e-30 ? 0.0 : $M($s,$ns) / $M($s,$s)}]
    set q [expr {($s >> $m) & 1}]
    set duty [expr {$duty + $pi * $q}]
    for {set t 0} {$t < $ns} {incr t} {
      if {$t != $s && ((($t >> $m) & 1) != $q)} { set dens [expr {$dens + $pi * $Q($s,$t)}] }
    }
  }
  return [list $dens $duty]
}

proc celem_annotate_activity {libfile {max_passes 20} {verbose 0}} {
  celem::parse_lib $libfile
  set scale [sta::unit_scale time]   ;# seconds per user time unit
  set insts {}
  foreach inst [get_cells -hierarchical *] {
    set cname [get_property [get_property $inst cell] name]
    if {[info exists celem::tables($cname)]} { lappend insts $inst $cname }
  }
  # Seed: C-element outputs inside loops otherwise stay at the trivial fixed
  # point "no activity".  Start every output at half the mean density of its
  # annotated (non-zero) inputs, duty 0.5, then iterate.
  set dens_sum 0.0; set dens_n 0
  foreach pin [get_pins -quiet -hierarchical *] {
    if {[get_property $pin direction] ne "input"} continue
    lassign [get_property $pin activity] d duty origin
    if {$d > 0} { set dens_sum [expr {$dens_sum + $d}]; incr dens_n }
  }
  set seed [expr {$dens_n ? 0.5 * $dens_sum / $dens_n : 0.0}]
  foreach {inst cname} $insts {
    foreach o $celem::outputs($cname) {
      set pin [get_pins -quiet "[get_full_name $inst]/[lindex $o 0]"]
      if {$pin ne "" && $seed > 0} { set_power_activity -pins $pin -density [expr {$seed * $scale}] -duty 0.5 }
    }
  }
  set prev {}
  for {set pass 1} {$pass <= $max_passes} {incr pass} {
    set todo {}
    foreach {inst cname} $insts {
      lassign $celem::tables($cname) ins node rows
      set acts {}
      foreach p [split [string trim $ins]] {
        set pin [get_pins -quiet "[get_full_name $inst]/$p"]
        if {$pin eq ""} { lappend acts {0 0}; continue }
        lassign [get_property $pin activity] d duty origin
        lappend acts [list $d $duty]
      }
      lassign [celem::solve $rows $acts] d duty
      foreach o $celem::outputs($cname) {
        lassign $o opin inv
        set pin [get_pins -quiet "[get_full_name $inst]/$opin"]
        if {$pin eq ""} continue
        lappend todo $pin $d [expr {$inv ? 1.0 - $duty : $duty}]
      }
    }
    set change 0.0
    set k 0
    foreach {pin d duty} $todo {
      set old [lindex $prev $k]; incr k
      if {$old ne ""} { set change [expr {max($change, abs($d - [lindex $old 0]) / max($d, 1.0), abs($duty - [lindex $old 1]))}] } \
      else { set change 1.0 }
      set_power_activity -pins $pin -density [expr {$d * $scale}] -duty $duty
      if {$verbose} { puts [format "celem pass %d %s density %.4e/s duty %.3f" $pass [get_full_name $pin] $d $duty] }
    }
    set prev {}
    foreach {pin d duty} $todo { lappend prev [list $d $duty] }
    if {$change < 1e-4} break
  }
  set n [expr {[llength $insts] / 2}]
  if {$pass > $max_passes} {
    puts "Warning: celem_annotate_activity did not converge in $max_passes passes (max rel. change $change)."
    puts "         C-elements in feedback loops (handshake rings) decay towards 0 under the"
    puts "         independent-input model; annotate those from simulation (read_vcd/read_saif)."
  } else {
    puts "celem_annotate_activity: $n statetable instances, converged in $pass passes"
  }
}
