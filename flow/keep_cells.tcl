# KEPT CELLS
# The delay cells and the output drivers set the macro's orderings, so repair may neither
# resize nor remove them. The flops need no flag, since the kit's only other flop of their
# footprint is not used, and the clock tree builder must move their clock pins. repair_design cannot buffer a
# net with a kept load, so the flag is lifted for that one step (WAKRAM_KEEP = 0), and the
# flow script checks afterwards that every kept cell is still there, unchanged.
set keep [expr {[info exists ::env(WAKRAM_KEEP)] ? $::env(WAKRAM_KEEP) : 1}]
foreach inst [[ord::get_db_block] getInsts] {
  set master [[$inst getMaster] getName]
  set name [$inst getName]
  if { [string match sg13g2_dlygate* $master] || [string match *_driver* $name] } {
    $inst setDoNotTouch $keep
  }
}
