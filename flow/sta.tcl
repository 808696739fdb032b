# Sign-off timing of the routed block at one corner: flow/run.sh names the
# database, the parasitics, the corner's Liberty and the SDC
foreach name {LNA_CTRL_ODB LNA_CTRL_SPEF LNA_CTRL_LIB LNA_CTRL_SDC LNA_CTRL_CORNER} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
}
foreach name {LNA_CTRL_ODB LNA_CTRL_SPEF LNA_CTRL_LIB LNA_CTRL_SDC} {
  if {![file readable $::env($name)]} { error "$::env($name) is missing" }
}

# LOAD
read_db $::env(LNA_CTRL_ODB)
read_liberty $::env(LNA_CTRL_LIB)
read_spef $::env(LNA_CTRL_SPEF)
set ::clock_tree_built 1
source $::env(LNA_CTRL_SDC)
# set_load in the SDC is timed only once the parasitics are read again
read_spef $::env(LNA_CTRL_SPEF)

# CELLS
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} continue
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set die [$block getDieArea]
set die_area [expr {double([$die dx]) * [$die dy] / $micron / $micron}]

# CHECKS
sta::set_recovery_removal_checks_enabled 1
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
puts "corner $::env(LNA_CTRL_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "cells $cells"
puts [format "cell area %.3f" $area]
puts [format "die area %.3f" $die_area]
