# One corner a session, as sign-off times it.
read_liberty $::env(CORNER_LIB)
read_db $::env(ROUTED_ODB)
read_sdc $::env(WAKRAM_SDC)

extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

proc worst_path_slack { min_max args } {
  set paths [find_timing_paths -path_delay $min_max -group_path_count 1 {*}$args]
  if { [llength $paths] == 0 } {
    error "no path for $args"
  }
  return [get_property [lindex $paths 0] slack]
}

# SLACK
set period [get_property [get_clocks clk] period]
puts "setup_slack = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack = [format %.4f [sta::worst_slack -min]]"

# DATASHEET FIGURES
# The inputs carry no delay in the constraints, so the slack gives what they need.
set inputs [get_ports {addr* din* we nbl*}]
puts "input_setup = [format %.4f [expr {$period - [worst_path_slack max -from $inputs]}]]"
puts "input_hold = [format %.4f [expr {-[worst_path_slack min -from $inputs]}]]"
set ready_path [worst_path_slack max -from [get_cells busy_flop] -to [get_ports ready]]
puts "clock_to_ready = [format %.4f [expr {$period - $ready_path}]]"

# KEPT CELLS
foreach inst [[ord::get_db_block] getInsts] {
  if { [$inst isDoNotTouch] } {
    puts "kept [$inst getName] [[$inst getMaster] getName]"
  }
}

report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded
report_check_types -violators
