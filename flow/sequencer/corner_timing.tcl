proc fail {message} {
  puts stderr "corner_timing: $message"
  exit 1
}

# Inputs
foreach name {SEQUENCER_CORNER SEQUENCER_LIBERTY SEQUENCER_ODB SEQUENCER_SPEF SEQUENCER_SDC SEQUENCER_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
foreach name {SEQUENCER_LIBERTY SEQUENCER_ODB SEQUENCER_SPEF SEQUENCER_SDC} {
  if {![file readable $::env($name)]} { fail "cannot read $::env($name)" }
}
set corner $::env(SEQUENCER_CORNER)

# Design at one corner
read_liberty $::env(SEQUENCER_LIBERTY)
read_db $::env(SEQUENCER_ODB)
read_spef $::env(SEQUENCER_SPEF)
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# Falling-edge registers
# Each must capture on the falling edge and launch into a constrained path, or
# the half-cycle paths would drop out of the slack unseen.
set falling [all_registers -fall_clock clk -cells]
if {![llength $falling]} { fail "no falling-edge register found" }
set half_cycle 0
foreach cell $falling {
  set name [get_full_name $cell]
  set captured 0
  foreach pin [get_pins -of_objects $cell -filter "direction == input"] {
    foreach end [find_timing_paths -to $pin -path_delay max] {
      if {[$end is_unconstrained] || [$end check_role] ne "setup"} continue
      if {[[$end target_clk_edge] transition] ne "v"} { fail "$name captures on a rising edge" }
      set captured 1
    }
  }
  if {!$captured} { fail "$name has no setup check" }
  set launched 0
  foreach pin [get_pins -of_objects $cell -filter "direction == output"] {
    foreach end [find_timing_paths -from $pin -path_delay max] {
      if {![$end is_unconstrained]} { set launched 1 }
    }
  }
  if {!$launched} { fail "$name launches into no constrained path" }
  incr half_cycle
}

# Worst slack
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
foreach {kind value} [list setup $setup hold $hold] {
  if {![string is double -strict $value] || abs($value) > 1e-6} { fail "no finite $kind slack at $corner" }
}

# Reports
set report [open $::env(SEQUENCER_REPORT) w]
puts $report "Corner $corner, Liberty [file tail $::env(SEQUENCER_LIBERTY)]"
puts $report "Falling-edge registers timed: $half_cycle"
close $report
set falling_pins [get_pins -of_objects $falling -filter "direction == input"]
report_checks -path_delay max -group_path_count 3 -digits 3 >> $::env(SEQUENCER_REPORT)
report_checks -path_delay min -group_path_count 3 -digits 3 >> $::env(SEQUENCER_REPORT)
report_checks -path_delay max -to $falling_pins -digits 3 >> $::env(SEQUENCER_REPORT)
report_checks -path_delay max -from $falling -digits 3 >> $::env(SEQUENCER_REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(SEQUENCER_REPORT)
check_setup -verbose >> $::env(SEQUENCER_REPORT)

puts [format "corner %s falling %d setup %.4f hold %.4f" $corner $half_cycle \
  [sta::time_sta_ui $setup] [sta::time_sta_ui $hold]]
