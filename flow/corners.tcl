# SLACK PER CORNER
# The stock metrics give one worst slack over both corners. This report keeps
# them apart, on the extracted parasitics that the final report has just read.
set report $::env(REPORTS_DIR)/6_corners.rpt
set out [open $report w]
foreach corner $::env(CORNERS) {
  foreach {delay check} {max setup min hold} {
    set slack [worst_slack -corner $corner -$delay]
    puts $out [format "corner %s %s worst_slack_ns %.4f" $corner $check $slack]
  }
}

# The derates as the timer holds them
set sdc $::env(OBJECTS_DIR)/6_corners.sdc
write_sdc -no_timestamp $sdc
set in [open $sdc]
foreach line [split [read $in] "\n"] {
  if {[regexp {^set_timing_derate\s+(.*)$} $line -> options]} {
    puts $out "derate $options"
  }
}
close $in
close $out

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -corner $corner -path_delay $delay -format full_clock_expanded \
      -fields {slew cap input net fanout} >> $report
  }
}

# NETLIST WITH PHYSICAL CELLS
# 6_final.v leaves out every physical-only master, and a decap cell is one of
# them. This copy keeps every instance, so that the SPICE netlist sees all the
# devices in the layout.
write_verilog $::env(RESULTS_DIR)/6_final_cells.v
