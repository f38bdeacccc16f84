# routing, antenna and area figures of the final database
read_db $::env(FLOW_RESULTS)/6_final.odb
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]

set antennas [check_antennas]
set unrouted 0
foreach net [$block getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] > 1 && [$net getWire] == "NULL" } {
    incr unrouted
  }
}

set cells 0
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getType] eq "CORE" } {
    incr cells
  }
}
set core [$block getCoreArea]
set die [$block getDieArea]

set out [open $::env(LAYOUT_REPORT) w]
puts $out "# sopxo_ctrl, 6_final"
puts $out "antenna_violations = $antennas"
puts $out "unrouted_nets = $unrouted"
puts $out "cells = $cells"
puts $out [format "core_area_um2 = %.2f" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
puts $out [format "die_area_um2 = %.2f" [expr {double([$die dx]) * [$die dy] / $micron / $micron}]]
close $out
