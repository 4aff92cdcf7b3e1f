# Runs after the stock final report, on the routed design with its extracted parasitics.

# WORST PATHS AT EACH CORNER
set corner_file [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
close $corner_file
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set heading "== $check $corner"
    exec echo $heading >> $::env(REPORTS_DIR)/6_corner_slack.rpt
    report_checks -path_delay $delay -corner $corner -format full -digits 4 \
      >> $::env(REPORTS_DIR)/6_corner_slack.rpt
  }
}

# DERATE ON ONE PATH
# The worst register-to-register path of each kind is reported with the derate and again, through the same pins
# and edges, without it. The derate is removed last, after every other report of this stage.
proc register_path { delay corner } {
  set registers {}
  foreach pin [all_registers -clock_pins] {
    dict set registers [get_full_name $pin] 1
  }
  set worst [lindex [find_timing_paths -path_delay $delay -corner $corner -from [all_registers] \
                       -to [all_registers] -sort_by_slack] 0]
  set pins [lreverse [[$worst path] pins]]
  set start -1
  for { set index 0 } { $index < [llength $pins] } { incr index } {
    if { [dict exists $registers [get_full_name [lindex $pins $index]]] } {
      set start $index
    }
  }
  return [lrange $pins $start end]
}

# Arguments that name each pin of a reported path with the edge it has in that report
proc edge_arguments { pins text } {
  set objects {}
  foreach pin $pins {
    dict set objects [get_full_name $pin] $pin
  }
  set points {}
  foreach line [split $text "\n"] {
    if { [regexp {^\s*-?[0-9.]+\s+-?[0-9.]+\s+([\^v])\s+(\S+)\s+\(} $line -> edge name] } {
      lappend points [expr { $edge eq "^" ? "rise" : "fall" }] [dict get $objects $name]
    }
  }
  set arguments {}
  set last [expr { [llength $points] / 2 - 1 }]
  for { set index 0 } { $index <= $last } { incr index } {
    set kind [expr { $index == 0 ? "from" : $index == $last ? "to" : "through" }]
    lappend arguments -[lindex $points [expr { 2 * $index }]]_$kind [lindex $points [expr { 2 * $index + 1 }]]
  }
  return $arguments
}

proc report_path { delay corner arguments } {
  sta::redirect_string_begin
  report_checks -path_delay $delay -corner $corner {*}$arguments -format full -digits 6
  return [sta::redirect_string_end]
}

set derate_report [open $::env(REPORTS_DIR)/6_derate.rpt w]
set late_pins [register_path max slow]
set early_pins [register_path min fast]
set through {}
foreach pin [lrange $late_pins 1 end-1] {
  lappend through -through $pin
}
set late_text [report_path max slow [list -from [lindex $late_pins 0] {*}$through -to [lindex $late_pins end]]]
set through {}
foreach pin [lrange $early_pins 1 end-1] {
  lappend through -through $pin
}
set early_text [report_path min fast [list -from [lindex $early_pins 0] {*}$through -to [lindex $early_pins end]]]
puts $derate_report "== late derated\n$late_text"
puts $derate_report "== early derated\n$early_text"

unset_timing_derate
puts $derate_report "== late plain\n[report_path max slow [edge_arguments $late_pins $late_text]]"
puts $derate_report "== early plain\n[report_path min fast [edge_arguments $early_pins $early_text]]"
close $derate_report
