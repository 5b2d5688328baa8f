# One corner a session, as sign-off times it.
read_liberty $::env(CORNER_LIB)
read_db $::env(ROUTED_ODB)
read_sdc $::env(WAKRAM_SDC)

extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

proc worst_path { min_max args } {
  set paths [find_timing_paths -path_delay $min_max -group_path_count 1 {*}$args]
  if { [llength $paths] == 0 } {
    error "no path for $args"
  }
  return [lindex $paths 0]
}

# What a latch's D has left before the latch closes. OpenSTA times a latch's D against the
# opening edge and lets a later D borrow up to the closing one, so the margin to the closing
# edge is the slack plus the borrow that is left.
proc latch_slack { pin slack } {
  sta::redirect_string_begin
  report_checks -path_delay max -to [get_pins $pin] -format full -digits 4
  set text [sta::redirect_string_end]
  if { ![regexp {max time borrow\s+(-?[\d.]+)} $text -> most]
       || ![regexp {actual time borrow\s+(-?[\d.]+)} $text -> used] } {
    error "no time borrowing in the report of $pin"
  }
  return [expr {$slack + $most - $used}]
}

# SLACK
# A new path search frees the paths of the last one, so the ends are listed first.
set ends {}
foreach path [find_timing_paths -path_delay max -group_path_count 1000 -endpoint_path_count 1] {
  lappend ends [list [get_full_name [$path pin]] [$path is_latch_check] [get_property $path slack]]
}
set setup ""
foreach end $ends {
  lassign $end pin latch slack
  if { $latch } {
    set slack [latch_slack $pin $slack]
  }
  if { $setup == "" || $slack < $setup } {
    set setup $slack
  }
}
puts "setup_slack = [format %.4f $setup]"
puts "hold_slack = [format %.4f [sta::worst_slack -min]]"

# START LATCH RESET
set reset [get_pins start_latch/RESET_B]
puts "recovery_slack = [format %.4f [get_property [worst_path max -to $reset] slack]]"
puts "removal_slack = [format %.4f [get_property [worst_path min -to $reset] slack]]"

# DATASHEET FIGURES
# What the inputs need is their slack taken from the delay they were given.
set period [get_property [get_clocks clk] period]
set inputs [get_ports {addr* din* we nbl*}]
set path [worst_path max -from $inputs]
set given [get_property [lindex [get_property $path points] 0] arrival]
set pin [get_full_name [$path pin]]
set slack [get_property $path slack]
puts "input_setup = [format %.4f [expr {$period - $given - [latch_slack $pin $slack]}]]"
set path [worst_path min -from $inputs]
set given [get_property [lindex [get_property $path points] 0] arrival]
puts "input_hold = [format %.4f [expr {$given - [get_property $path slack]}]]"

# ready falls with the first of the terms that hold it low (d1), so its time from the edge
# is the shortest path, not the longest.
set path [worst_path min -rise_from [get_clocks clk] -fall_to [get_ports ready]]
set arrival [get_property [lindex [get_property $path points] end] arrival]
puts "clock_to_ready = [format %.4f $arrival]"

# KEPT CELLS
foreach inst [[ord::get_db_block] getInsts] {
  if { [$inst isDoNotTouch] } {
    puts "kept [$inst getName] [[$inst getMaster] getName]"
  }
}

report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded
report_check_types -violators
