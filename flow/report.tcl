# One corner of the routed rk_ctrl alone, then its antenna and open-net counts.
foreach name {RK_ODB RK_SDC RK_SPEF RK_LIB RK_CORNER} {
  if { ![info exists ::env($name)] || ($name != "RK_CORNER" && ![file exists $::env($name)]) } {
    puts stderr "report.tcl: $name missing"
    exit 1
  }
}

read_db $::env(RK_ODB)
read_liberty $::env(RK_LIB)
read_sdc $::env(RK_SDC)
read_spef $::env(RK_SPEF)
set_propagated_clock [all_clocks]

# TIMING
set corner $::env(RK_CORNER)
report_checks -path_delay min_max -group_path_count 5 -digits 3
report_check_types -violators -max_slew -max_capacitance -max_fanout
# An unconstrained design has an infinite slack: that is no result
foreach {check kind} {setup max hold min} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $kind]]
  if { abs($slack) > 1e3 } {
    puts stderr "report.tcl: no constrained $check path at $corner"
    exit 1
  }
  puts "rk ${check}_slack_$corner = [format %.3f $slack]"
}

# ROUTING
# A net with two terminals or more and no wire is open
set open 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} } { continue }
  set terms [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if { $terms >= 2 && [$net getWire] == "NULL" } { incr open }
}
if { ![design_is_routed] && $open == 0 } { set open 1 }
puts "rk open_nets = $open"
puts "rk antenna_nets = [check_antennas]"
exit 0
