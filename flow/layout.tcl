read_db $::env(CHECK_ODB)
check_antennas

# CORE AND CELLS
# Fill, tap and decap cells have power pins alone and are not counted.
set block [ord::get_db_block]
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
puts [format "core_area_um2 %.2f" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]

set cells 0
foreach instance [$block getInsts] {
  foreach terminal [[$instance getMaster] getMTerms] {
    if {[$terminal getSigType] ni {POWER GROUND}} {
      incr cells
      break
    }
  }
}
puts "cells $cells"
puts "check done"
