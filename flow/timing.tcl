foreach liberty $::env(CHECK_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(CHECK_ODB)
read_sdc $::env(CHECK_SDC)

# The SDC holds the ideal clock that the flow starts from, and the routed tree is timed here.
set_propagated_clock [all_clocks]
read_spef $::env(CHECK_SPEF)

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "check done"
