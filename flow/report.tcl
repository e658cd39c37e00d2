# Sequencer flow figures

# Read every corner and the final database
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Count signal nets left without wires
set block [ord::get_db_block]
set open_nets 0
foreach net [$block getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
    continue
  }
  if {[$net getWire] eq "NULL"} {
    incr open_nets
    puts "open net [$net getName]"
  }
}
puts "report: open_nets $open_nets"

# Count the cells and their area
set micron [expr {double([$block getDbUnitsPerMicron])}]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller]} {
    continue
  }
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight] / $micron ** 2}]
}
set die [$block getDieArea]
puts "report: cells $cells"
puts "report: area_um2 [format %.1f $area]"
puts "report: die_width_um [format %.2f [expr {[$die dx] / $micron}]]"
puts "report: die_height_um [format %.2f [expr {[$die dy] / $micron}]]"

# Time every corner
foreach corner $::env(CORNERS) {
  puts "report: ${corner}_setup_ns [worst_slack -corner $corner -max]"
  puts "report: ${corner}_hold_ns [worst_slack -corner $corner -min]"
}

# Print the worst paths and any limit violation
report_checks -path_delay min_max -group_path_count 2 -format full_clock_expanded
report_tns
report_check_types -max_slew -max_capacitance -max_fanout -violators
