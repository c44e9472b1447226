# the synthesised netlist with ideal clocks and no wires, enough to read
# back the derate without placing or routing

source $::env(SCRIPTS_DIR)/load.tcl
load_design 1_synth.odb 1_synth.sdc
source [file join [file dirname [info script]] derate.tcl]

set report [open $::env(REPORTS_DIR)/navduo_derate.rpt w]
write_derate $report
close $report
