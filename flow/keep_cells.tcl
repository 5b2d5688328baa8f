# KEPT CELLS
# Every instance kept in the RTL (the delay chains and cell, the latches, the gates of the
# start loop and the output drivers) sets one of the macro's orderings, so repair may neither
# resize nor remove it. scripts/flow.py lists them from the synthesised netlist.
# repair_design cannot buffer a net with a kept load, so the flag is lifted for that one
# step (WAKRAM_KEEP = 0), and the flow script checks afterwards that every kept cell is
# still there, unchanged.
set keep [expr {[info exists ::env(WAKRAM_KEEP)] ? $::env(WAKRAM_KEEP) : 1}]
set list_file [open $::env(WAKRAM_ROOT)/build/flow/kept_cells.txt]
set kept [split [string trim [read $list_file]] "\n"]
close $list_file
foreach inst [[ord::get_db_block] getInsts] {
  if { [lsearch -exact $kept [string map {\\ {}} [$inst getName]]] >= 0 } {
    $inst setDoNotTouch $keep
  }
}
