# noaburst controller checks on the routed design

set ::report_file $::env(REPORTS_DIR)/6_noaburst.rpt
close [open $::report_file w]
proc section {name} {
  set report [open $::report_file a]
  puts $report "## $name"
  close $report
}
proc line {text} {
  set report [open $::report_file a]
  puts $report $text
  close $report
}

# worst slack of each path group at each corner
foreach corner {slow fast} {
  section "setup $corner"
  report_checks -scenes $corner -path_delay max -format slack_only -digits 4 >> $::report_file
  section "hold $corner"
  report_checks -scenes $corner -path_delay min -format slack_only -digits 4 >> $::report_file
}

# unconstrained or unclocked paths
section "timing checks"
check_setup -verbose >> $::report_file

# antennas and unrouted nets
section "antennas"
line "violating nets [check_antennas]"
section "routing"
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] ne "SIGNAL"} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} {
    incr unrouted
  }
}
line "unrouted nets $unrouted"
