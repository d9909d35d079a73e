# Routed nets and antennas

read_db $::env(FLOW_ODB)

# Count signal nets with pins but no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}

# Check antennas
set antenna_nets [check_antennas -report_file $::env(FLOW_ANTENNA_REPORT)]

set report [open $::env(FLOW_REPORT) w]
puts $report "unrouted_nets $unrouted"
puts $report "antenna_nets $antenna_nets"
close $report
