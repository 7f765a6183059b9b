# Worst slack at each corner and the nets left without a wire, for the flow bench
set report [open $::env(REPORTS_DIR)/6_bench.rpt w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set worst ""
    foreach path [find_timing_paths -path_delay $delay -scenes $corner] {
      set slack [$path slack]
      if { $worst == "" || $slack < $worst } { set worst $slack }
    }
    if { $worst == "" } { error "no $check path at the $corner corner" }
    puts $report "slack $corner $check [sta::format_time $worst 4]"
  }
}

# supply nets and nets with a single pin need no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} } { continue }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } { continue }
  if { [$net getWire] == "NULL" } { incr unrouted }
}
puts $report "unrouted nets $unrouted"

close $report
