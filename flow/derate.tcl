# find_timing_paths frees its paths on the next call, so each one is read
# at once
proc worst { corner delay args } {
  set path [lindex [find_timing_paths -corner $corner -path_delay $delay -sort_by_slack {*}$args] 0]
  if { $path == "" } {
    error "no $delay path at the $corner corner"
  }
  return [list [$path slack] [$path data_arrival_time] [get_full_name [$path pin]]]
}

proc endpoint { name } {
  set found [get_pins -quiet $name]
  if { $found == "" } {
    set found [get_ports -quiet $name]
  }
  if { $found == "" } {
    error "endpoint $name not found"
  }
  return $found
}

# The derate is read back from the timing itself: the slow corner's worst
# setup and hold paths between the word clock's registers are timed again
# with the derate removed, and the ratio of the arrivals is the derate that
# was applied. Only paths launched at time zero qualify, because a launch
# edge's time and a port's external delay take no derate. The derate stays
# removed afterwards.
proc write_derate { report } {
  set word_registers [all_registers -rise_clock clk_word]
  foreach {edge delay} {late max early min} {
    lassign [worst slow $delay -from $word_registers -to $word_registers] slack arrival($edge) name($edge)
  }
  unset_timing_derate
  foreach {edge delay} {late max early min} {
    set plain($edge) [lindex [worst slow $delay -from $word_registers -to [endpoint $name($edge)]] 1]
    puts $report "arrival_${edge}_derated_s = $arrival($edge)"
    puts $report "arrival_${edge}_plain_s = $plain($edge)"
  }
}
