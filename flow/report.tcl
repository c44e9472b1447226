# runs at the end of the flow's final report, with both corners, the
# extracted parasitics and propagated clocks loaded

source [file join [file dirname [info script]] derate.tcl]

set report [open $::env(REPORTS_DIR)/navduo_timing.rpt w]

foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    puts $report "${check}_slack_${corner}_s = [lindex [worst $corner $delay] 0]"
  }
}

write_derate $report
close $report
