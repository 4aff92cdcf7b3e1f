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
# The worst register-to-register path of each kind is reported with the derate and again, through the same pins,
# without it. The derate is removed last, after every other report of this stage.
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
  set through {}
  foreach pin [lrange $pins [expr { $start + 1 }] end-1] {
    lappend through -through $pin
  }
  return [list -from [lindex $pins $start] {*}$through -to [lindex $pins end]]
}

set derate_report $::env(REPORTS_DIR)/6_derate.rpt
set late_path [register_path max slow]
set early_path [register_path min fast]
exec echo "== late derated" > $derate_report
report_checks -path_delay max -corner slow {*}$late_path -format full -digits 4 >> $derate_report
exec echo "== early derated" >> $derate_report
report_checks -path_delay min -corner fast {*}$early_path -format full -digits 4 >> $derate_report

unset_timing_derate
exec echo "== late plain" >> $derate_report
report_checks -path_delay max -corner slow {*}$late_path -format full -digits 4 >> $derate_report
exec echo "== early plain" >> $derate_report
report_checks -path_delay min -corner fast {*}$early_path -format full -digits 4 >> $derate_report
