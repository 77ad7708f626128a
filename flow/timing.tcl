foreach name {FLOW_RESULTS CORNER_LIB FLOW_SDC} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}

read_db $::env(FLOW_RESULTS)/6_final.odb
foreach lib $::env(CORNER_LIB) {
  read_liberty $lib
}
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# area and count of placed cells, fill left out
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
puts [format "cell count %d" $cells]
puts [format "cell area %.2f" $area]
