# one corner a session, from the Liberty file in SEQ_LIB
read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_RESULTS)/6_final.odb
read_spef $::env(SEQ_RESULTS)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)

# slack with the derate of the SDC
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "figure setup_slack_ns [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "figure hold_slack_ns [sta::time_sta_ui [sta::worst_slack_cmd min]]"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "figure electrical_violations [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"

# power at 80 MHz
# sym changes on a quarter of the cycles, as in the standard burst's holds of four symbols,
# while pd and ready18 stay put.
set_power_activity -input -activity 0.25 -duty 0.5
set_power_activity -input_ports [get_ports pd] -activity 0 -duty 0
set_power_activity -input_ports [get_ports ready18] -activity 0 -duty 1
report_power -digits 4
puts "figure power_w [lindex [sta::design_power [sta::cmd_scene]] 3]"

# size
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [string match "*tapvpwrvgnd*" [$master getName]]} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
puts "figure cells $cells"
puts "figure cell_area_um2 $area"
set die [$block getDieArea]
puts "figure die_area_um2 [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]"
