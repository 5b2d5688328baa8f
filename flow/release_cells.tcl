set ::env(WAKRAM_KEEP) 0
source $::env(WAKRAM_ROOT)/flow/keep_cells.tcl
set ::env(WAKRAM_KEEP) 1
