# The flow's figures from the final design (6_final.odb and its OpenRCX SPEF), in one OpenROAD
# session with both of the flow's corners, the committed SDC and the clock propagated.
# Called by benches/flow.py with RESULTS_DIR, REPORTS_DIR, PLATFORM_DIR and FALRAN_SDC set.
set results $::env(RESULTS_DIR)
set lib $::env(PLATFORM_DIR)/lib

define_corners slow fast
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $::env(FALRAN_SDC)
set_propagated_clock [all_clocks]
# One extraction, read for each corner by name: read once without -corner, the fast corner's hold
# slack came out 3 ps apart from this (hand run on the flow bench's 6_final.odb).
foreach c {slow fast} {
  read_spef -corner $c $results/6_final.spef
}

# Constraints as read: ports without delays, unclocked registers, unconstrained endpoints, loops.
# It prints nothing when clean; benches/flow.py fails on any line between the two markers.
puts "check_setup: begin"
check_setup -verbose
puts "check_setup: end"
report_parasitic_annotation

# Slack in ns at each corner (setup and recovery; hold and removal), and the worst over both.
foreach c {slow fast} {
  set scene [sta::find_scene $c]
  foreach {name mm} {setup max hold min} {
    set slack($name,$c) [expr {[sta::worst_slack_scene $scene $mm] / 1e-9}]
    puts [format "%s_slack_%s_ns = %.4f" $name $c $slack($name,$c)]
  }
}
foreach name {setup hold} {
  puts [format "%s_slack_ns = %.4f" $name [expr {min($slack($name,slow), $slack($name,fast))}]]
}
report_checks -path_delay max -scenes slow -format full_clock_expanded
report_checks -path_delay min -scenes fast -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"

# Antenna rule on the routed design (its ANT-0001 and ANT-0002 lines are read by benches/flow.py).
check_antennas -report_file $::env(REPORTS_DIR)/falran_antennas.log

# Areas in um^2: die, core, and the logic's cells (fillers left out).
set block [ord::get_db_block]
set um [expr {double([$block getDbUnitsPerMicron])}]
set die [$block getDieArea]
set core [$block getCoreArea]
puts [format "die_area_um2 = %.1f" [expr {[$die dx] * [$die dy] / $um / $um}]]
puts [format "core_area_um2 = %.1f" [expr {[$core dx] * [$core dy] / $um / $um}]]
set area 0.0
set cells 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE_SPACER"} { continue }
  set area [expr {$area + [$master getWidth] * [$master getHeight] / $um / $um}]
  incr cells
}
puts [format "cell_area_um2 = %.1f" $area]
puts "cell_count = $cells"
puts [format "utilisation_pct = %.1f" [expr {100.0 * $area / ([$core dx] * [$core dy] / $um / $um)}]]
